# Run by make layout from the project's root. It writes deglitch.gds into build/layout and
# its device cells into build/layout/deglitch.

set top_cell deglitch
source layout/common.tcl
file mkdir build/layout/deglitch
cd build/layout/deglitch

# The transistors sit in two rows at the left and the filter stands beside them, on the
# channel under the lower row. Each source and drain strip rises on metal2 to a metal3
# track of its net in the channel above its row, each gate or passive end falls to one in
# the channel below, and a metal4 spine joins the tracks of a net. The ports have their
# spines at the left edge, FILT has the only inner one, which stays clear of the upper
# strip channel where VDD, RESET and NRST run.
set track_pitch 0.7
set spine_pitch 0.9
set device_gap 0.5
set ports {VDD VSS OK HOLD RESET NRST}

# ROWS
# Each device is {name type w l drain gate source}, one finger each. The devices that FILT
# drives come first and the NRST driver last.
set n_row {
    {mdis n 1 0.5 FILT HOLD VSS}
    {mn1 n 8 0.15 NMID FILT VSS}
    {mn2 n 8 0.15 RESET FILT NMID}
    {mnf n 1 0.15 NMID RESET VDD}
    {mno n 3 0.15 NRST RESET VSS}
}
set p_row {
    {mp1 p 0.6 0.15 PMID FILT VDD}
    {mp2 p 0.6 0.15 RESET FILT PMID}
    {mpf p 0.42 4 PMID RESET VSS}
    {mpo p 8 0.35 NRST RESET VDD}
}

# The filter resistor is a snake of 14 segments of 32.5 um, 455 um in all. The generator
# draws a MIM of 30 um sides at most, so the capacitor is two units of 15.95 x 30 um.
set passives {
    {rfilt res {w 0.35 l 32.5 nx 14 snake 1} OK FILT}
    {cfilt mim {w 15.95 l 30} FILT VSS}
    {cfilt mim {w 15.95 l 30} FILT VSS}
}

# Track order from the bottom of each channel, * standing for the other nets. FILT runs on
# the track next to its devices and beside VSS, with RESET and NRST on the far side of each
# channel. In the p row's gate channel it sits below the VDD tap track, over a stub of a
# few um only.
set track_order {
    n.gate {RESET HOLD OK VSS FILT}
    n.strip {NRST RESET VDD NMID * VSS FILT}
    p.gate {FILT *}
    p.strip {NRST RESET PMID VDD * VSS}
}

cellname create shovane_scratch
cellname create deglitch

# PLACEMENT
# Pins are {channel net x y pad}. The pad is strip, gate (also a tap or a resistor's end)
# or drop (a via2 on a capacitor's metal3).

set pins {}
proc add_pin {channel net x y pad} {
    global pins
    lappend pins [list $channel $net $x $y $pad]
}

set track_y [dict create]
proc lay_channel {channel nets y0} {
    global track_y track_pitch track_order
    set order [dict get $track_order $channel]
    set at [lsearch -exact $order *]
    if {$at < 0} {set at [llength $order]}
    set ordered {}
    foreach n [lrange $order 0 [expr {$at - 1}]] {if {$n in $nets} {lappend ordered $n}}
    foreach n $nets {if {$n ni $order} {lappend ordered $n}}
    foreach n [lrange $order [expr {$at + 1}] end] {if {$n in $nets} {lappend ordered $n}}
    set y [expr {$y0 + 0.6}]
    foreach n $ordered {
        dict set track_y $channel/$n $y
        set y [expr {$y + $track_pitch}]
    }
    expr {$y0 + 1.2 + ([llength $ordered] - 1) * $track_pitch}
}

proc place_row {name kind well devices y {more_nets {}}} {
    global device_gap right gate_top
    set gate_nets [concat [list $well] $more_nets]
    set strip_nets {}
    set height 0
    foreach d $devices {
        lassign $d dname type w l drain gate source
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach n [list $source $drain] {if {$n ni $strip_nets} {lappend strip_nets $n}}
        lassign [lindex [mos_cell $type $w $l 1] 3] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }

    # gate channel and tap
    set y [lay_channel $name.gate $gate_nets $y]
    set gate_top $y
    set tap_y [expr {$y + 0.3}]
    set dev_y [expr {$tap_y + 0.84}]

    # devices, bottom-aligned
    set x 1.2
    foreach d $devices {
        lassign $d dname type w l drain gate source
        lassign [mos_cell $type $w $l 1] def strips gates bbox
        lassign $bbox x0 y0 x1 y1
        set ox [on_grid [expr {$x - $x0}]]
        set oy [on_grid [expr {$dev_y - $y0}]]
        box 0 0 0 0
        getcell $def child 0 0 parent [um $ox] [um $oy]
        foreach s $strips net [list $source $drain] {
            lassign $s sx sy
            add_pin $name.strip $net [expr {$ox + $sx}] [expr {$oy + $sy}] strip
        }
        foreach gp $gates {
            lassign $gp gx gy
            add_pin $name.gate $gate [expr {$ox + $gx}] [expr {$oy + $gy}] gate
        }
        set x [expr {$x + ($x1 - $x0) + $device_gap}]
    }
    set row_right [expr {$x - $device_gap + 0.6}]
    set right [expr {max($right, $row_right)}]

    # tap along the row, joined to the well's net at the left end
    tap $kind 0.3 $tap_y $row_right [expr {$tap_y + 0.34}]
    add_pin $name.gate $well 0.7 [expr {$tap_y + 0.17}] gate
    set top_y [expr {$dev_y + $height}]
    if {$kind eq "p"} {
        rect nwell 0.0 [expr {$tap_y - 0.3}] [expr {$row_right + 0.3}] [expr {$top_y + 0.3}]
    }

    # strip channel
    lay_channel $name.strip $strip_nets [expr {$top_y + 0.7}]
}

# The passives stand 3 um above the channel that their ends fall to, well clear of the
# MIM layer.
proc place_passives {channel passives x base} {
    global right
    foreach p $passives {
        lassign $p pname kind params plus minus
        if {![info exists cell($kind)]} {
            if {$kind eq "res"} {
                set cell($kind) [generate sky130_fd_pr__res_high_po_0p35 "$params guard 0"]
            } else {
                set cell($kind) [generate sky130_fd_pr__cap_mim_m3_1 "$params nx 1 ny 1"]
            }
        }
        set def $cell($kind)
        set g [read_cell $def]
        lassign [bounds $g] x0 y0 x1 y1
        set ox [on_grid [expr {$x - $x0}]]
        set oy [on_grid [expr {$base - $y0}]]
        box 0 0 0 0
        getcell $def child 0 0 parent [um $ox] [um $oy]
        if {$kind eq "res"} {
            # both ends sit at the bottom, on local interconnect
            set ends [lsort -real -index 0 [dict get $g xpolycontact]]
            foreach e $ends n [list $plus $minus] {
                lassign $e ex0 ey0 ex1 ey1
                set cx [expr {$ox + ($ex0 + $ex1) / 2}]
                set cy [expr {$oy + $ey0 + 0.3}]
                rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
                add_pin $channel $n $cx $cy gate
            }
        } else {
            # The bottom plate leaves the cell on a metal4 strip at its edge and the top plate is
            # the metal4 over the MIM contact. Both are drawn down on metal4 and dropped to
            # metal2 well clear of the MIM layer.
            lassign [lindex [dict get $g mimcapcontact] 0] cx0 cy0 cx1 cy1
            set strip {0 1e9 0 0}
            foreach c [dict get $g metal4] {
                if {[lindex $c 1] < [lindex $strip 1]} {set strip $c}
            }
            lassign $strip sx0 sy0 sx1 sy1
            set low [expr {$oy + $sy0 - 1.7}]
            foreach n [list $plus $minus] \
                    cx [list [expr {($cx0 + $cx1) / 2}] [expr {($sx0 + $sx1) / 2}]] \
                    cy [list [expr {$cy0 + 0.4}] [expr {$sy0 + 0.1}]] {
                set cx [on_grid [expr {$ox + $cx}]]
                rect m4 [expr {$cx - 0.2}] $low [expr {$cx + 0.2}] [expr {$oy + $cy}]
                rect m3 [expr {$cx - 0.2}] [expr {$low - 0.5}] [expr {$cx + 0.2}] [expr {$low + 0.36}]
                rect via3 [expr {$cx - 0.16}] [expr {$low + 0.02}] [expr {$cx + 0.16}] [expr {$low + 0.34}]
                add_pin $channel $n $cx [expr {$low - 0.3}] drop
            }
        }
        set x [expr {$x + ($x1 - $x0) + 2.0}]
    }
    set right [expr {max($right, $x)}]
}

load deglitch
set right 0.0
set y [place_row n n VSS $n_row 0.0 {OK}]
set filter_base [expr {$gate_top + 3.0}]
place_row p p VDD $p_row $y
place_passives n.gate $passives [expr {$right + 2.5}] $filter_base

# ROUTING

# Pads: metal1 and via1 on each contact, or via2 on a capacitor's metal3 drop.
foreach p $pins {
    lassign $p channel net x y pad
    switch $pad {
        strip {rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]}
        gate {rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]}
        drop {
            rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            continue
        }
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Channels of each net and the span of its pins in each
set channels_of [dict create]
set span [dict create]
foreach p $pins {
    lassign $p channel net x
    if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
        dict lappend channels_of $net $channel
    }
    if {[dict exists $span $channel/$net]} {
        lassign [dict get $span $channel/$net] a b
        dict set span $channel/$net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $channel/$net [list $x $x]
    }
}

# Spines: the ports' at the left edge, FILT's at the pin that adds the least track to the
# channels it joins.
set spine_x [dict create]
set sx -1.0
foreach net $ports {
    dict set spine_x $net $sx
    set sx [expr {$sx - $spine_pitch}]
}
set best {}
foreach channel [dict get $channels_of FILT] {
    foreach candidate [dict get $span $channel/FILT] {
        set added 0
        foreach other [dict get $channels_of FILT] {
            lassign [dict get $span $other/FILT] a b
            set added [expr {$added + max(0, $a - $candidate, $candidate - $b)}]
        }
        if {$best eq "" || $added < [lindex $best 1]} {set best [list $candidate $added]}
    }
}
dict set spine_x FILT [on_grid [lindex $best 0]]

# metal3 tracks, each out to its spine
dict for {key s} $span {
    lassign [split $key /] channel net
    lassign $s a b
    if {[dict exists $spine_x $net]} {
        set a [expr {min($a, [dict get $spine_x $net])}]
        set b [expr {max($b, [dict get $spine_x $net])}]
    }
    set ty [dict get $track_y $key]
    rect m3 [expr {$a - 0.4}] [expr {$ty - 0.17}] [expr {$b + 0.4}] [expr {$ty + 0.17}]
}

# metal2 stubs and via2
foreach p $pins {
    lassign $p channel net x y pad
    set ty [dict get $track_y $channel/$net]
    if {$ty > $y} {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.185}]
    } else {
        rect m2 [expr {$x - 0.13}] [expr {$ty - 0.185}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
}

# metal4 spines, via3 on each track, the ports labelled at the top of theirs
dict for {net x} $spine_x {
    set lo 1e9; set hi -1e9
    foreach channel [dict get $channels_of $net] {
        set ty [dict get $track_y $channel/$net]
        rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
        set lo [expr {min($lo, $ty)}]
        set hi [expr {max($hi, $ty)}]
    }
    rect m4 [expr {$x - 0.2}] [expr {$lo - 0.4}] [expr {$x + 0.2}] [expr {$hi + 0.4}]
    if {$net in $ports} {
        box [um [expr {$x - 0.2}]] [um [expr {$hi - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$hi + 0.2}]]
        label $net c metal4
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# OUTPUT
cellname delete shovane_scratch
select top cell
puts "deglitch: [expr {[lindex [box size] 0] / 200.0}] x [expr {[lindex [box size] 1] / 200.0}] um"
writeall force deglitch
gds write ../deglitch.gds
puts "wrote build/layout/deglitch.gds"
quit -noprompt
