# Procedures that every block script sources. A script sets top_cell and creates it and
# the scratch cell shovane_scratch before it generates a device.

# GRID AND PAINT
proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc um {v} {format %.3fum [on_grid $v]}
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# DEVICE CELLS
# Every device is drawn once by the kit's generator in a scratch cell, and its contacts
# are read back from the cell it wrote.

proc read_cell {def} {
    set layer ""
    set scale 1.0
    set rects {}
    set fp [open $def.mag]
    while {[gets $fp line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.5}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend rects $layer [list \
                [expr {$a * $scale / 100}] [expr {$b * $scale / 100}] \
                [expr {$c * $scale / 100}] [expr {$d * $scale / 100}]]
        }
    }
    close $fp
    return $rects
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rs} $rects {
        foreach c $rs {
            set x0 [expr {min($x0, [lindex $c 0])}]
            set y0 [expr {min($y0, [lindex $c 1])}]
            set x1 [expr {max($x1, [lindex $c 2])}]
            set y1 [expr {max($y1, [lindex $c 3])}]
        }
    }
    list $x0 $y0 $x1 $y1
}

set scratch_count 0
proc generate {device params} {
    global scratch_count top_cell
    load shovane_scratch
    box 0 0 0 0
    set inst g[incr scratch_count]
    eval magic::gencell sky130::$device $inst $params
    set def [instance list celldef $inst]
    writeall force $def
    load $top_cell
    return $def
}

# A transistor with its gate contacts below and its strip contacts above, as
# {cell strips gates bounds}.
proc mos_cell {type w l nf} {
    global mos
    set key $type/$w/$l/$nf
    if {![info exists mos($key)]} {
        set def [generate sky130_fd_pr__${type}fet_01v8 \
            "w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 100"]
        set g [read_cell $def]
        set contacts [dict get $g viali]
        set top -1e9
        foreach c $contacts {set top [expr {max($top, [lindex $c 3])}]}
        set strips {}
        set gates {}
        foreach c [lsort -real -index 0 $contacts] {
            lassign $c x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            if {abs($y1 - $top) < 1e-6} {
                lappend strips [list $x [expr {max(($y0 + $y1) / 2, $y1 - 0.13)}]]
            } else {
                lappend gates [list $x [expr {($y0 + $y1) / 2}]]
            }
        }
        set mos($key) [list $def $strips $gates [bounds $g]]
    }
    return $mos($key)
}

# A tap with its contacts along its long side, stopping short of its ends by end.
proc tap {kind x0 y0 x1 y1 {end 0.2}} {
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect $contact [expr {$x0 + 0.12}] $y0 [expr {$x1 - 0.12}] $y1
        rect viali [expr {$x0 + $end}] [expr {$y0 + 0.085}] [expr {$x1 - $end}] [expr {$y1 - 0.085}]
        rect m1 [expr {$x0 + $end - 0.06}] [expr {$y0 + 0.025}] [expr {$x1 - $end + 0.06}] [expr {$y1 - 0.025}]
    } else {
        rect $contact $x0 [expr {$y0 + 0.12}] $x1 [expr {$y1 - 0.12}]
        rect viali [expr {$x0 + 0.085}] [expr {$y0 + $end}] [expr {$x1 - 0.085}] [expr {$y1 - $end}]
        rect m1 [expr {$x0 + 0.025}] [expr {$y0 + $end - 0.06}] [expr {$x1 - 0.025}] [expr {$y1 - $end + 0.06}]
    }
}

# PLACEMENT
# Pins are {channel net x y pad}. The pad is strip, gate (also a tap or a resistor's end)
# or drop (a via2 on a capacitor's metal3). A channel holds a metal3 track for each of its
# nets, at track_y of channel/net.

set pins {}
set track_y [dict create]

proc add_pin {channel net x y pad} {
    global pins
    lappend pins [list $channel $net $x $y $pad]
}

# Devices {name type w l nf drain gate source}, bottom-aligned at dev_y from x on. The
# strips alternate between source and drain from the left. Returns the right edge.
proc place_mos {devices x dev_y strip_channel gate_channel} {
    global device_gap
    foreach d $devices {
        lassign $d dname type w l nf drain gate source
        lassign [mos_cell $type $w $l $nf] def strips gates bbox
        lassign $bbox x0 y0 x1 y1
        set ox [on_grid [expr {$x - $x0}]]
        set oy [on_grid [expr {$dev_y - $y0}]]
        box 0 0 0 0
        getcell $def child 0 0 parent [um $ox] [um $oy]
        set i 0
        foreach s $strips {
            lassign $s sx sy
            add_pin $strip_channel [expr {$i % 2 ? $drain : $source}] [expr {$ox + $sx}] [expr {$oy + $sy}] strip
            incr i
        }
        foreach gp $gates {
            lassign $gp gx gy
            add_pin $gate_channel $gate [expr {$ox + $gx}] [expr {$oy + $gy}] gate
        }
        set x [expr {$x + ($x1 - $x0) + $device_gap}]
    }
    expr {$x - $device_gap}
}

# A row of devices above the gate channel that ends at y, on a tap joined to the well's net
# at its left end. A row taller than 10 um has a second tap above its devices and one up its
# left end, to keep every diffusion within 15 um of a tap. Returns the top of the row.
proc mos_row {kind well devices y height strip_channel gate_channel} {
    global right
    set tap_y [expr {$y + 0.3}]
    set dev_y [expr {$tap_y + 0.84}]
    set row_right [expr {[place_mos $devices 1.2 $dev_y $strip_channel $gate_channel] + 0.6}]
    set right [expr {max($right, $row_right)}]
    tap $kind 0.3 $tap_y $row_right [expr {$tap_y + 0.34}]
    add_pin $gate_channel $well 0.7 [expr {$tap_y + 0.17}] gate
    set top_y [expr {$dev_y + $height}]
    if {$height > 10} {
        set top_y [expr {$top_y + 0.84}]
        tap $kind 0.3 [expr {$top_y - 0.34}] $row_right $top_y
        tap $kind 0.3 $tap_y 0.64 $top_y 0.6
        add_pin $strip_channel $well 0.7 [expr {$top_y - 0.17}] strip
    }
    if {$kind eq "p"} {
        rect nwell 0.0 [expr {$tap_y - 0.3}] [expr {$row_right + 0.3}] [expr {$top_y + 0.3}]
    }
    return $top_y
}

proc add_net {listname net} {
    upvar $listname nets
    if {$net ni $nets} {lappend nets $net}
}

# The track order of a channel, from the script's track_order dict if it names the channel:
# the nets listed before * from the bottom, then the channel's other nets in their own order,
# then those listed after *.
proc order_of {key} {
    global track_order
    if {[info exists track_order] && [dict exists $track_order $key]} {
        return [dict get $track_order $key]
    }
    return {}
}

# A channel's tracks, track_pitch apart from y0 + 0.6 in the given order. Returns its top.
proc lay_channel {channel nets y0 {order {}}} {
    global track_y track_pitch
    if {"*" ni $order} {lappend order *}
    set at [lsearch -exact $order *]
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

# A row of devices between its gate channel, channel.gate, and its strip channel,
# channel.strip, each in the track order that track_order gives for name.gate and
# name.strip. The gate channel holds the well's net, the gates and any extra nets, the
# strip channel the sources and drains, and the well's net too in a row taller than 10 um
# for its upper tap. Returns the top of the strip channel and leaves the top of the gate
# channel in gate_top.
proc device_row {channel name kind well devices y {extra_gate_nets {}}} {
    global gate_top
    set gate_nets [list $well]
    set strip_nets {}
    set height 0
    foreach d $devices {
        lassign $d dname type w l nf drain gate source
        add_net gate_nets $gate
        add_net strip_nets $source
        add_net strip_nets $drain
        lassign [lindex [mos_cell $type $w $l $nf] 3] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }
    foreach n $extra_gate_nets {add_net gate_nets $n}
    if {$height > 10} {add_net strip_nets $well}

    set y [lay_channel $channel.gate $gate_nets $y [order_of $name.gate]]
    set gate_top $y
    set top_y [mos_row $kind $well $devices $y $height $channel.strip $channel.gate]
    lay_channel $channel.strip $strip_nets [expr {$top_y + 0.7}] [order_of $name.strip]
}

# A resistor cell placed at (ox, oy) has both ends at its bottom, on local interconnect.
proc resistor_pins {g ox oy plus minus channel} {
    set ends [lsort -real -index 0 [dict get $g xpolycontact]]
    foreach e $ends n [list $plus $minus] {
        lassign $e ex0 ey0 ex1 ey1
        set cx [expr {$ox + ($ex0 + $ex1) / 2}]
        set cy [expr {$oy + $ey0 + 0.3}]
        rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        add_pin $channel $n $cx $cy gate
    }
}

# A MIM cell placed at (ox, oy): the bottom plate leaves it on a metal4 strip at its edge and
# the top plate is the metal4 over the MIM contact. Both are drawn down on metal4 and dropped
# to metal2 well clear of the MIM layer.
proc mim_pins {g ox oy plus minus channel} {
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

# A passive {name kind params plus minus}, kind res (res_high_po of 0.35 um) or mim, with
# its left edge at x and its bottom at base, and its ends on channel. Each kind and size is
# generated once. Returns the x of the next passive, 2 um on, and the passive's top.
proc place_passive {p x base channel} {
    global passive
    lassign $p pname kind params plus minus
    if {![info exists passive($kind/$params)]} {
        if {$kind eq "res"} {
            set passive($kind/$params) [generate sky130_fd_pr__res_high_po_0p35 "$params guard 0"]
        } else {
            set passive($kind/$params) [generate sky130_fd_pr__cap_mim_m3_1 "$params nx 1 ny 1"]
        }
    }
    set def $passive($kind/$params)
    set g [read_cell $def]
    lassign [bounds $g] x0 y0 x1 y1
    set ox [on_grid [expr {$x - $x0}]]
    set oy [on_grid [expr {$base - $y0}]]
    box 0 0 0 0
    getcell $def child 0 0 parent [um $ox] [um $oy]
    if {$kind eq "res"} {
        resistor_pins $g $ox $oy $plus $minus $channel
    } else {
        mim_pins $g $ox $oy $plus $minus $channel
    }
    list [expr {$x + ($x1 - $x0) + 2.0}] [expr {$oy + $y1}]
}

# A row of passives from x = 1.2 on a channel of its own, standing 3 um above it, well
# clear of the MIM layer. Returns the row's top.
proc passive_row {channel passives y} {
    global right
    set nets {}
    foreach p $passives {
        foreach n [lrange $p 3 4] {add_net nets $n}
    }
    set y [lay_channel $channel $nets $y]
    set base [expr {$y + 3.0}]
    set top $base
    set x 1.2
    foreach p $passives {
        lassign [place_passive $p $x $base $channel] x passive_top
        set top [expr {max($top, $passive_top)}]
    }
    set right [expr {max($right, $x)}]
    expr {$top + 1.6}
}

# ROUTING

# Pads: metal1 and via1 on each contact, or via2 on a capacitor's metal3 drop.
proc draw_pads {} {
    global pins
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
}

# The channels that each net has pins in
proc net_channels {} {
    global pins
    set channels_of [dict create]
    foreach p $pins {
        lassign $p channel net
        if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
            dict lappend channels_of $net $channel
        }
    }
    return $channels_of
}

# The lowest and highest track of a net
proc net_extent {channels_of net} {
    global track_y
    set lo 1e9; set hi -1e9
    foreach channel [dict get $channels_of $net] {
        set ty [dict get $track_y $channel/$net]
        set lo [expr {min($lo, $ty)}]
        set hi [expr {max($hi, $ty)}]
    }
    list $lo $hi
}

# Spines of the ports at the left edge, in order, spine_pitch apart from x = -1
proc edge_spines {ports} {
    global spine_pitch
    set spine_x [dict create]
    set sx -1.0
    foreach net $ports {
        dict set spine_x $net $sx
        set sx [expr {$sx - $spine_pitch}]
    }
    return $spine_x
}

# The end of a pin span of net where its spine adds the least metal3 to its channels
proc least_track_x {span channels_of net} {
    set ranges {}
    foreach channel [dict get $channels_of $net] {lappend ranges [dict get $span $channel/$net]}
    set best {}
    foreach candidate [concat {*}$ranges] {
        set added 0
        foreach range $ranges {
            lassign $range a b
            set added [expr {$added + max(0, $a - $candidate, $candidate - $b)}]
        }
        if {$best eq "" || $added < [lindex $best 1]} {set best [list $candidate $added]}
    }
    lindex $best 0
}

# The spine column nearest want that is free over lo to hi, taken in columns (a dict of
# column to its used spans)
proc free_column {columns_name want lo hi last_column} {
    upvar $columns_name columns
    for {set step 0} {$step <= 2 * $last_column} {incr step} {
        set k [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$k < 0 || $k > $last_column} continue
        set clear 1
        if {[dict exists $columns $k]} {
            foreach used [dict get $columns $k] {
                lassign $used a b
                if {$a < $hi + 1.0 && $b > $lo - 1.0} {set clear 0; break}
            }
        }
        if {$clear} {
            dict lappend columns $k [list $lo $hi]
            return $k
        }
    }
    error "no free column from $lo to $hi"
}

# The span of each channel/net's pins
proc pin_spans {} {
    global pins
    set span [dict create]
    foreach p $pins {
        lassign $p channel net x
        set key $channel/$net
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] a b
            dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $key [list $x $x]
        }
    }
    return $span
}

# metal3 tracks, each out to its net's spine
proc draw_tracks {span spine_x} {
    global track_y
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
}

# metal2 stubs from each pin to its track, and via2
proc draw_stubs {} {
    global pins track_y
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
}

# metal4 spines with via3 on each track, the ports labelled at the top of theirs
proc draw_spines {channels_of spine_x ports} {
    global track_y
    dict for {net x} $spine_x {
        lassign [net_extent $channels_of $net] lo hi
        foreach channel [dict get $channels_of $net] {
            set ty [dict get $track_y $channel/$net]
            rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
        }
        rect m4 [expr {$x - 0.2}] [expr {$lo - 0.4}] [expr {$x + 0.2}] [expr {$hi + 0.4}]
        if {$net in $ports} {
            box [um [expr {$x - 0.2}]] [um [expr {$hi - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$hi + 0.2}]]
            label $net c metal4
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# The cell's size, its .mag files and its GDS one folder up
proc write_cell {} {
    global top_cell
    cellname delete shovane_scratch
    select top cell
    puts "$top_cell: [expr {[lindex [box size] 0] / 200.0}] x [expr {[lindex [box size] 1] / 200.0}] um"
    writeall force $top_cell
    gds write ../$top_cell.gds
    puts "wrote build/layout/$top_cell.gds"
}
