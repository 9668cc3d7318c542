# Run by make layout from the project's root. It writes divider.gds and refdiv.gds into
# build/layout, and their device cells into build/layout/taps.

set top_cell divider
source layout/common.tcl
file mkdir build/layout/taps
cd build/layout/taps

cellname create shovane_scratch
cellname create divider
cellname create refdiv

# Every unit of the strings sits in a slot of a row. Slots are 1.8 um apart, so that the
# first level of the tree takes its inputs straight from the ladder's joints, and rows
# are 33 um apart, which leaves 3 um between the ends of two rows for the wires.
set pitch 1.8
set row_pitch 33.0

# Left of the rows are the supply rail and the inverters, right of them the ground rail.
set vdd_x -20.0
set port_x -22.0
set vss_x 62.0

proc col_x {slot} {global pitch; expr {$slot * $pitch}}
proc gap_x {slot} {global pitch; expr {($slot + 0.5) * $pitch}}
proc row_y {row} {global row_pitch; expr {$row * $row_pitch}}
proc gap_y {row} {global row_pitch; expr {($row + 0.5) * $row_pitch}}
proc pad_y {row side} {expr {[row_y $row] + ($side eq "top" ? 13.95 : -13.95)}}
proc flip {side} {expr {$side eq "top" ? "bottom" : "top"}}

# VIAS AND WIRES
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.17}] [expr {$x + 0.4}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc m2v {x y0 y1} {rect m2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]}
proc m3h {y x0 x1} {rect m3 [expr {min($x0, $x1) - 0.4}] [expr {$y - 0.17}] [expr {max($x0, $x1) + 0.4}] [expr {$y + 0.17}]}
proc m4v {x y0 y1} {rect m4 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]}

proc port_label {net layer x y} {
    global ports
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.17}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.17}]]
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

proc place {def x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def $orient child 0 0 parent [um $x] [um $y]
    }
}

# STRINGS
# A unit's ends are metal1 pads, joined by bars along the row. A spare or a dummy has its
# two ends joined over its body on metal2, and one end on a neighbouring node.

proc unit_at {slot row} {
    global unit
    place $unit [col_x $slot] [row_y $row]
}

proc bar {row side slots {extra {}}} {
    global barred
    set xs {}
    foreach s $slots {
        lappend xs [expr {[col_x $s] - 0.295}] [expr {[col_x $s] + 0.295}]
        dict set barred $row/$side/$s 1
    }
    if {$extra ne ""} {lappend xs [expr {$extra - 0.16}] [expr {$extra + 0.16}]}
    set y [row_y $row]
    if {$side eq "top"} {
        rect m1 [tcl::mathfunc::min {*}$xs] [expr {$y + 12.895}] [tcl::mathfunc::max {*}$xs] [expr {$y + 15.0}]
    } else {
        rect m1 [tcl::mathfunc::min {*}$xs] [expr {$y - 15.0}] [tcl::mathfunc::max {*}$xs] [expr {$y - 12.895}]
    }
}

proc tie {slot row} {
    unit_at $slot $row
    set x [col_x $slot]
    via1 $x [pad_y $row top]
    via1 $x [pad_y $row bottom]
    m2v $x [pad_y $row bottom] [pad_y $row top]
}

# A string runs through spans {row first last} of slots, each from first to last. Items
# are unit counts (a group of that many units in parallel), names, which mark the node
# reached there as {row side slot}, or - for a spare on the open node. A group that does
# not fit in a span leaves spares on the open node. The open node reaches the next span
# over a short hop where it faces it, or else on a metal2 line past the span's end.
proc snake {spans items} {
    global marks
    set span 0
    lassign [lindex $spans 0] row from to
    set dir [expr {$to >= $from ? 1 : -1}]
    set slot $from
    set side bottom
    set node {}
    set extra {}
    foreach item [concat $items END] {
        if {$item eq "-"} {
            tie $slot $row
            lappend node $slot
            incr slot $dir
            continue
        }
        if {$item ne "END" && ![string is integer -strict $item]} {
            dict set marks $item [list $row $side [expr {[llength $node] ? [lindex $node end] : $slot}]]
            continue
        }
        set room [expr {($to - $slot) * $dir + 1}]
        if {$item eq "END" || $item > $room} {
            while {$room > 0} {
                tie $slot $row
                lappend node $slot
                incr slot $dir
                incr room -1
            }
            if {$item eq "END"} break
            incr span
            lassign [lindex $spans $span] next from to
            if {$side eq "top"} {
                bar $row top $node $extra
                set x [col_x [lindex $node end]]
                via1 $x [pad_y $row top]
                via1 $x [pad_y $next bottom]
                m2v $x [pad_y $row top] [pad_y $next bottom]
                set extra {}
            } else {
                set x [expr {[col_x [lindex $node end]] + $dir * 0.9}]
                bar $row bottom $node $x
                via1 $x [pad_y $row bottom]
                via1 $x [pad_y $next bottom]
                m2v $x [pad_y $row bottom] [pad_y $next bottom]
                set extra $x
            }
            set row $next
            set dir [expr {$to >= $from ? 1 : -1}]
            set slot $from
            set side bottom
            set node {}
        }
        set slots {}
        for {set n 0} {$n < $item} {incr n} {
            unit_at $slot $row
            lappend slots $slot
            incr slot $dir
        }
        bar $row $side [concat $node $slots] $extra
        set extra {}
        set node $slots
        set side [flip $side]
    }
    bar $row $side $node $extra
}

# Each end dummy joins the node on its neighbour's lower end, or else its upper end,
# unless sides names the end as {row/slot side}.
proc dummies {rows {sides {}}} {
    global barred
    foreach row $rows {
        foreach {dummy neighbour} {0 1 33 32} {
            set side bottom
            if {![dict exists $barred $row/bottom/$neighbour]} {set side top}
            if {[dict exists $sides $row/$dummy]} {set side [dict get $sides $row/$dummy]}
            tie $dummy $row
            bar $row $side [list $dummy $neighbour]
        }
    }
}

# LADDER AND TREE
# The ladder's joints alternate between its upper and lower ends, and each joint falls on
# metal2 straight to its first-level switch. Each level of the tree is a band: its gate
# channel, a tap, the switches, and a strip channel on the side of its inputs. A pair of
# switches shares its output, and a switch's input strip lies under the spine that brings
# it, so the tree needs one track for outputs and one for inputs in each strip channel.
# The last band is mirrored, with its gates up, so that the output leaves downwards and
# crosses no trim line.

set band_h 12.31
set tree_top -16.0
set dev_u 4.44
proc g_u {slot} {expr {0.6 + $slot * 0.7}}
proc c_u {slot} {expr {10.31 + $slot * 0.7}}
proc band_y {u} {global band_base band_sign; expr {$band_base + $band_sign * $u}}
proc brect {layer x0 u0 x1 u1} {
    set a [band_y $u0]
    set b [band_y $u1]
    rect $layer $x0 [expr {min($a, $b)}] $x1 [expr {max($a, $b)}]
}
proc bvia2 {x u} {via2 $x [band_y $u]}
proc bvia3 {x u} {via3 $x [band_y $u]}
proc bstub {x u0 u1} {m2v $x [band_y $u0] [band_y $u1]; bvia2 $x $u1}
proc btrack {slot x0 x1} {m3h [band_y [c_u $slot]] $x0 $x1}
proc gtrack {slot x0 x1} {m3h [band_y [g_u $slot]] $x0 $x1}

# A switch bottom-aligned in the band, as {strips gates}, each pin {x u}.
proc band_mos {type w l x} {
    global band_sign dev_u
    lassign [mos_cell $type $w $l 1] def strips gates bbox
    set ou [expr {$dev_u - [lindex $bbox 1]}]
    set ox [on_grid $x]
    place $def $ox [band_y $ou] [expr {$band_sign > 0 ? "" : "v"}]
    set pins {}
    foreach group [list $strips $gates] {
        set list {}
        foreach p $group {
            lassign $p px py
            lappend list [list [expr {$ox + $px}] [expr {$ou + $py}]]
        }
        lappend pins $list
    }
    return $pins
}
proc strip_pin {x u} {
    brect m1 [expr {$x - 0.13}] [expr {$u - 0.16}] [expr {$x + 0.13}] [expr {$u + 0.16}]
    brect via1 [expr {$x - 0.13}] [expr {$u - 0.13}] [expr {$x + 0.13}] [expr {$u + 0.13}]
    brect m2 [expr {$x - 0.13}] [expr {$u - 0.16}] [expr {$x + 0.13}] [expr {$u + 0.16}]
}
proc gate_pin {x u} {
    brect m1 [expr {$x - 0.16}] [expr {$u - 0.13}] [expr {$x + 0.16}] [expr {$u + 0.13}]
    brect via1 [expr {$x - 0.13}] [expr {$u - 0.13}] [expr {$x + 0.13}] [expr {$u + 0.13}]
    brect m2 [expr {$x - 0.13}] [expr {$u - 0.16}] [expr {$x + 0.13}] [expr {$u + 0.16}]
}

# Gate channel slots, from the far side: VDD, VSS, TRIM and trim_b. Strip channel slots,
# from the switches: outputs (the inverter's trim_b), inputs (its VDD), and its VSS.
set inverter_n -4.0
set inverter_p -7.5
set spine_b -2.4
set spine_s -1.6
set tap_end 58.4

proc taps_block {output} {
    global band_base band_sign band_h tree_top dev_u
    global inverter_n inverter_p spine_b spine_s tap_end vdd_x vss_x port_x

    # ladder row, with the end dummies on lad32 and lad0
    for {set s 1} {$s <= 32} {incr s} {unit_at $s 0}
    tie 0 0
    tie 33 0
    set inputs {}
    for {set i 0} {$i <= 32} {incr i} {
        set side [expr {$i % 2 ? "bottom" : "top"}]
        bar 0 $side [list $i [expr {$i + 1}]]
        if {$i < 32} {
            via1 [gap_x $i] [pad_y 0 $side]
            lappend inputs [list [gap_x $i] [pad_y 0 $side]]
        }
    }

    set spines {}
    for {set k 1} {$k <= 5} {incr k} {
        set bit [expr {$k - 1}]
        if {$k < 5} {
            set band_sign 1
            set band_base [expr {$tree_top - $k * $band_h}]
        } else {
            set band_sign -1
            set band_base [expr {$tree_top - 4 * $band_h}]
        }

        # switches
        set outs {}
        set last_a 0
        set last_b 0
        set i 0
        foreach input $inputs {
            set ix [lindex $input 0]
            set even [expr {$i % 2 == 0}]
            lassign [mos_cell n 4 0.3 1] def strips
            set left [lindex $strips 0 0]
            set right [lindex $strips 1 0]
            set dc [expr {$even ? $ix - $left : $ix - $right}]
            lassign [band_mos n 4 0.3 $dc] strips gates
            lassign [lindex $strips 0] lx lu
            lassign [lindex $strips 1] rx ru
            strip_pin $lx $lu
            strip_pin $rx $ru
            if {$even} {set out $rx} else {set out $lx}
            lappend outs $out
            if {$k == 1} {
                m2v $ix [band_y $lu] [lindex $input 1]
            } else {
                bstub $ix $lu [c_u 1]
                bvia3 $ix [c_u 1]
                m4v $ix [lindex $spines $i] [band_y [c_u 1]]
            }
            bstub $out $lu [c_u 0]
            lassign [lindex $gates 0] gx gu
            gate_pin $gx $gu
            if {$even} {
                bstub $gx $gu [g_u 3]
                set last_a $gx
            } else {
                bstub $gx $gu [g_u 2]
                set last_b $gx
            }
            incr i
        }

        # pair outputs and the spines to the next band
        set next {}
        set next_spines {}
        foreach {a b} $outs {
            set c [on_grid [expr {($a + $b) / 2}]]
            btrack 0 $a $b
            bvia3 $c [c_u 0]
            lappend next [list $c]
            lappend next_spines [band_y [c_u 0]]
        }
        set inputs $next
        set spines $next_spines

        # inverter, TRIM to trim_b
        lassign [band_mos n 2 0.15 $inverter_n] ns ng
        lassign [band_mos p 0.42 0.15 $inverter_p] ps pg
        foreach p [concat $ns $ps] {strip_pin {*}$p}
        foreach p [concat $ng $pg] {
            gate_pin {*}$p
            bstub [lindex $p 0] [lindex $p 1] [g_u 2]
        }
        lassign [lindex $ns 0] nsx nsu
        lassign [lindex $ns 1] ndx ndu
        lassign [lindex $ps 0] psx psu
        lassign [lindex $ps 1] pdx pdu
        bstub $nsx $nsu [c_u 2]
        bstub $ndx $ndu [c_u 0]
        bstub $psx $psu [c_u 1]
        bstub $pdx $pdu [c_u 0]
        btrack 0 $pdx $spine_b
        btrack 1 $vdd_x $psx
        btrack 2 $nsx $spine_s
        bvia3 $spine_b [c_u 0]
        bvia3 $spine_b [g_u 3]
        m4v $spine_b [band_y [c_u 0]] [band_y [g_u 3]]
        bvia3 $spine_s [c_u 2]
        bvia3 $spine_s [g_u 1]
        m4v $spine_s [band_y [c_u 2]] [band_y [g_u 1]]
        bvia3 $vdd_x [c_u 1]

        # taps: substrate along the band, the inverter's well at its left end
        set t0 [band_y 3.6]
        set t1 [band_y 3.94]
        tap n [expr {$inverter_n - 0.7}] [expr {min($t0, $t1)}] $tap_end [expr {max($t0, $t1)}]
        gate_pin 58.0 3.77
        bstub 58.0 3.77 [g_u 1]
        tap p [expr {$inverter_p - 1.1}] [expr {min($t0, $t1)}] [expr {$inverter_p + 0.4}] [expr {max($t0, $t1)}]
        set ntap [expr {$inverter_p - 0.75}]
        gate_pin $ntap 3.77
        bstub $ntap 3.77 [g_u 0]
        brect nwell [expr {$inverter_p - 1.4}] 3.3 [expr {$inverter_p + 0.6}] [expr {$dev_u + 1.23}]

        # gate channel
        gtrack 0 $vdd_x $ntap
        bvia3 $vdd_x [g_u 0]
        gtrack 1 $spine_s $vss_x
        bvia3 $vss_x [g_u 1]
        gtrack 2 $port_x $last_b
        gtrack 3 $spine_b $last_a
        port_label TRIM$bit metal3 $port_x [band_y [g_u 2]]
    }

    # the output leaves the last band downwards
    set x [lindex $inputs 0 0]
    set y [lindex $spines 0]
    m4v $x $y [expr {$y - 2.0}]
    port_label $output metal4 $x [expr {$y - 2.0}]
    list $x $y
}

# A named node of a string falls on metal2 from its end pad to y, onto metal3.
proc drop {name y} {
    global marks
    lassign [dict get $marks $name] row side slot
    set x [col_x $slot]
    via1 $x [pad_y $row $side]
    m2v $x [pad_y $row $side] $y
    via2 $x $y
    return $x
}

# DIVIDER
set ports {VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS SENSE}
load divider
set unit [generate sky130_fd_pr__res_high_po_0p69 "w 0.69 l 25.9 guard 0"]
set barred [dict create]
set marks [dict create]
lassign [taps_block SENSE] out_x out_y
set bottom [expr {$tree_top - 5 * $band_h - 1.5}]
m4v $out_x $out_y $bottom

# The shunt and the lower string start from lad32 in row 1, and wind up the right side
# to VSS. The upper string winds up the left side from lad32 to VDD.
snake {{1 1 32} {2 32 20} {3 20 32} {4 32 20} {5 20 32} {6 32 20}} \
    [concat lad32 [lrepeat 8 1] lad0 [lrepeat 59 1] 2 8 HYS 1 2 3 VSS]
snake {{2 1 19} {3 19 1} {4 1 19} {5 19 1} {6 1 19}} [concat [lrepeat 88 1] VDD]
dummies {1 2 3 4 5 6}

# lad32 runs up the left dummies, lad0 along the first gap to the ladder's right end
m2v [col_x 0] [pad_y 0 top] [pad_y 1 bottom]
m2v [col_x 0] [pad_y 1 top] [pad_y 2 bottom]
set x [drop lad0 [gap_y 0]]
m3h [gap_y 0] $x [gap_x 32]
via2 [gap_x 32] [gap_y 0]
m2v [gap_x 32] [gap_y 0] [pad_y 0 top]
via1 [gap_x 32] [pad_y 0 top]

# supplies and HYS
set vdd_top [gap_y 5]
m3h $vdd_top $vdd_x [drop VDD $vdd_top]
via3 $vdd_x $vdd_top
set vss_top [gap_y 6]
m3h $vss_top [drop VSS $vss_top] $vss_x
via3 $vss_x $vss_top
m3h [gap_y 5] [drop HYS [gap_y 5]] [expr {$vss_x + 2.0}]
port_label HYS metal3 [expr {$vss_x + 2.0}] [gap_y 5]

# SPEED-UP CAPACITOR
# Beside lad32's dummies. Its lower plate joins them on metal3, its upper plate the rail.
# Refdiv's REFLO capacitor is the same 16 um cell.
set mim [generate sky130_fd_pr__cap_mim_m3_1 "w 16 l 16 nx 1 ny 1"]
set g [read_cell $mim]
lassign [bounds $g] x0 y0 x1 y1
set cap_y [row_y 1]
set ox [on_grid [expr {-3.0 - $x1}]]
place $mim $ox $cap_y
lassign [lindex [dict get $g mimcapcontact] 0] cx0 cy0 cx1 cy1
rect m4 [expr {$vdd_x - 0.2}] [expr {$cap_y - 0.5}] [expr {$ox + ($cx0 + $cx1) / 2}] [expr {$cap_y + 0.5}]
rect m3 [expr {$ox + $x1 - 0.5}] [expr {$cap_y - 0.17}] 0.4 [expr {$cap_y + 0.17}]
via2 0 $cap_y

# rails
m4v $vdd_x $bottom $vdd_top
m4v $vss_x $bottom $vss_top
port_label VDD metal4 $vdd_x $vdd_top
port_label VSS metal4 $vss_x $vss_top


# REFDIV
set ports {REF VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFLO}
set top_cell refdiv
load refdiv
set barred [dict create]
set marks [dict create]
lassign [taps_block REFLO] out_x out_y

# Row 1 holds both replica arms, from lad32 and lad0 to the middle node, with spares on
# the middle node between them. Above it the string winds up the left side from the
# middle node to REF and on through the start-up divider, and up the right side from the
# middle node to VSS.
snake {{1 1 32}} [concat lad32 2 1 1 1 1 middle [lrepeat 15 -] 1 1 1 8 lad0]
snake {{2 11 1} {3 1 11} {4 11 1} {5 1 11} {6 11 1} {7 1 11} {8 11 1}} \
    [concat 5 [lrepeat 45 1] REF [lrepeat 5 1] 2 FASTTAP [lrepeat 18 1] 2 FASTFOOT]
snake {{2 12 32} {3 32 12} {4 12 32} {5 32 12} {6 12 32} {7 32 12} {8 12 32}} \
    [concat [lrepeat 135 1] 2 10 VSS]
dummies {1 2 3 4 5 6 7 8} {1/33 top}

# lad32 and lad0 rise on the end dummies, the middle node on both stacks' first units
m2v [col_x 0] [pad_y 0 top] [pad_y 1 bottom]
m2v [col_x 33] [pad_y 0 top] [pad_y 1 bottom]
foreach slot {11 12} {
    via1 [col_x $slot] [pad_y 1 top]
    via1 [col_x $slot] [pad_y 2 bottom]
    m2v [col_x $slot] [pad_y 1 top] [pad_y 2 bottom]
}

# REF leaves to the left, the ground to the right
m3h [gap_y 5] $port_x [drop REF [gap_y 5]]
port_label REF metal3 $port_x [gap_y 5]
set vss_top [gap_y 8]
m3h $vss_top [drop VSS $vss_top] $vss_x
via3 $vss_x $vss_top

# START-UP WINDOW
# Above row 8, mirrored like the last band of the tree: gate channel at the top, strip
# channel next to row 8, and the window resistor above it all with its ends down. WINDOW
# and FASTTAP run down the left side to the start-up switch under the tree.
set wire_window -14.0
set wire_fasttap -15.0
set top_channel [expr {[row_y 8] + 17.5}]
set window_devices {
    {windowp p 0.42 1 2.0 VDD WINDOW WINDOWRC}
    {windown n 0.42 1 5.0 VSS WINDOW WINDOWRC}
    {fastfoot n 2 0.5 8.0 VSS FASTFOOT WINDOW}
    {windowcap p 16 16 20.0 VSS VSS WINDOWRC}
}
set tallest 0
foreach d $window_devices {
    lassign $d name type w l
    lassign [lindex [mos_cell $type $w $l 1] 3] x0 y0 x1 y1
    set tallest [expr {max($tallest, $y1 - $y0)}]
}
set strip_u [expr {$dev_u + $tallest + 0.7}]
proc w_u {slot} {global strip_u; expr {$strip_u + 0.6 + $slot * 0.7}}
set window_h [expr {$strip_u + 1.2 + 3 * 0.7}]
set band_sign -1
set band_base [on_grid [expr {$top_channel + $window_h}]]
set strip_slot {WINDOW 0 VDD 1 VSS 2 FASTFOOT 3}
set gate_slot {VDD 0 VSS 1 WINDOWRC 2 WINDOW 3}
set spans [dict create]
proc span_add {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
foreach d $window_devices {
    lassign $d name type w l x left right gate
    lassign [band_mos $type $w $l $x] strips gates
    foreach p $strips net [list $left $right] {
        lassign $p px pu
        strip_pin $px $pu
        bstub $px $pu [w_u [dict get $strip_slot $net]]
        span_add s/$net $px
    }
    foreach p $gates {
        lassign $p px pu
        gate_pin $px $pu
        bstub $px $pu [g_u [dict get $gate_slot $gate]]
        span_add g/$gate $px
    }
}

# taps: substrate under the nfets, each pfet's well on its own net
set t0 [band_y 3.6]
set t1 [band_y 3.94]
tap n 4.0 [expr {min($t0, $t1)}] 9.5 [expr {max($t0, $t1)}]
tap p 0.3 [expr {min($t0, $t1)}] 1.2 [expr {max($t0, $t1)}]
tap p 12.0 [expr {min($t0, $t1)}] 28.0 [expr {max($t0, $t1)}]
foreach {x net} {9.2 VSS 0.75 VDD 14.0 VSS} {
    gate_pin $x 3.77
    bstub $x 3.77 [g_u [dict get $gate_slot $net]]
    span_add g/$net $x
}
brect nwell 0.0 3.3 2.6 [expr {$dev_u + 1.5}]
brect nwell 11.6 3.3 28.4 [expr {$dev_u + 1.0}]

# The capacitor's diffusion is 16 um long, so its well has a second tap on the far side.
set far [expr {$dev_u + $tallest + 0.15}]
set t0 [band_y $far]
set t1 [band_y [expr {$far + 0.34}]]
tap p 12.0 [expr {min($t0, $t1)}] 28.0 [expr {max($t0, $t1)}]
gate_pin 14.0 [expr {$far + 0.17}]
bstub 14.0 [expr {$far + 0.17}] [w_u 2]
span_add s/VSS 14.0
brect nwell 11.6 [expr {$dev_u + $tallest - 1.0}] 28.4 [expr {$far + 0.52}]

# window resistor, VDD to WINDOWRC
set snake_cell [generate sky130_fd_pr__res_high_po_0p35 "w 0.35 l 54 nx 40 snake 1 guard 0"]
set g [read_cell $snake_cell]
lassign [bounds $g] x0 y0 x1 y1
set ox [on_grid [expr {60.0 - $x1}]]
set oy [on_grid [expr {$band_base + 1.5 - $y0}]]
place $snake_cell $ox $oy
set ends [lsort -real -index 0 [dict get $g xpolycontact]]
foreach e $ends net {VDD WINDOWRC} {
    lassign $e ex0 ey0 ex1 ey1
    set cx [on_grid [expr {$ox + ($ex0 + $ex1) / 2}]]
    set cy [on_grid [expr {$oy + $ey0 + 0.3}]]
    rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    via1 $cx $cy
    set u [g_u [dict get $gate_slot $net]]
    m2v $cx $cy [band_y $u]
    bvia2 $cx $u
    span_add g/$net $cx
}

# channels, to the rails, the long wires and lad's row 8 dummy for FASTFOOT
span_add s/VDD $vdd_x
span_add g/VDD $vdd_x
span_add s/VSS $vss_x
span_add g/VSS $vss_x
span_add s/WINDOW $wire_window
span_add g/WINDOW $wire_window
span_add s/FASTFOOT 0
dict for {key span} $spans {
    lassign [split $key /] channel net
    lassign $span a b
    if {$channel eq "s"} {
        set y [band_y [w_u [dict get $strip_slot $net]]]
    } else {
        set y [band_y [g_u [dict get $gate_slot $net]]]
    }
    m3h $y $a $b
    dict set track_at $key $y
}
foreach key {s/VDD g/VDD} {via3 $vdd_x [dict get $track_at $key]}
foreach key {s/VSS g/VSS} {via3 $vss_x [dict get $track_at $key]}
foreach key {s/WINDOW g/WINDOW} {via3 $wire_window [dict get $track_at $key]}
set y [dict get $track_at s/FASTFOOT]
via2 0 $y
m2v 0 $y [pad_y 8 top]
via1 0 [pad_y 8 top]
set vdd_top [dict get $track_at g/VDD]
set vss_top [dict get $track_at g/VSS]
set window_top [dict get $track_at g/WINDOW]

set x [drop FASTTAP [gap_y 7]]
m3h [gap_y 7] $wire_fasttap $x
via3 $wire_fasttap [gap_y 7]

# START-UP SWITCH AND FILTER
# A band of its own under the tree, FASTTAP to REFLO, with the filter capacitor below.
set band_sign 1
set band_base [expr {$tree_top - 6 * $band_h}]
lassign [band_mos n 4 0.5 24.0] strips gates
lassign [lindex $strips 0] lx lu
lassign [lindex $strips 1] rx ru
strip_pin $lx $lu
strip_pin $rx $ru
bstub $lx $lu [c_u 1]
bstub $rx $ru [c_u 0]
btrack 1 $wire_fasttap $lx
bvia3 $wire_fasttap [c_u 1]
btrack 0 $rx $out_x
bvia3 $out_x [c_u 0]
lassign [lindex $gates 0] gx gu
gate_pin $gx $gu
bstub $gx $gu [g_u 2]
gtrack 2 $wire_window $gx
bvia3 $wire_window [g_u 2]
tap n 20.0 [band_y 3.6] $tap_end [band_y 3.94]
gate_pin 58.0 3.77
bstub 58.0 3.77 [g_u 1]
gtrack 1 58.0 $vss_x
bvia3 $vss_x [g_u 1]
m4v $wire_fasttap [band_y [c_u 1]] [gap_y 7]
m4v $wire_window [band_y [g_u 2]] $window_top

set g [read_cell $mim]
lassign [bounds $g] x0 y0 x1 y1
lassign [lindex [dict get $g mimcapcontact] 0] cx0 cy0 cx1 cy1
set ox [on_grid [expr {$out_x - ($cx0 + $cx1) / 2}]]
set oy [on_grid [expr {$band_base - 2.0 - $y1}]]
place $mim $ox $oy
set strip_x [expr {$ox + $x1 - 0.24}]
m4v $out_x $out_y $oy
rect m4 [expr {$strip_x - 0.2}] [expr {$oy - 0.5}] [expr {$vss_x + 0.2}] [expr {$oy + 0.5}]
set bottom [expr {$oy + $y0}]

# rails
m4v $vdd_x $bottom $vdd_top
m4v $vss_x $oy $vss_top
port_label VDD metal4 $vdd_x $vdd_top
port_label VSS metal4 $vss_x $vss_top

# OUTPUT
# Magic left the resistor implant out of the second GDS that held the unit cell, so each
# device cell is read back from its file before each write.
cellname delete shovane_scratch
foreach cell {divider refdiv} {
    foreach child [cellname list children $cell] {flush $child}
    load $cell
    select top cell
    puts "$cell: [expr {[lindex [box size] 0] / 200.0}] x [expr {[lindex [box size] 1] / 200.0}] um"
    writeall force $cell
    gds write ../$cell.gds
    puts "wrote build/layout/$cell.gds"
}
quit -noprompt
