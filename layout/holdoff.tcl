# Run by make layout from the project's root. It writes holdoff.gds into build/layout and
# its own cells into build/layout/holdoff.

set top_cell holdoff
source layout/common.tcl
file mkdir build/layout/holdoff
cd build/layout/holdoff

# Devices sit in rows, as in the comparator. Each source and drain strip and each
# resistor's end rises on metal2 to a metal3 track of its net in the channel above its row,
# each gate and each capacitor's plate falls to one in the channel below, and a metal4
# spine joins the tracks of a net.
set track_pitch 0.7
set spine_pitch 0.9
set device_gap 0.5

# ROWS
# Each device is {name type w l nf drain gate source}, each resistor {name params plus
# minus} and each capacitor {name mim params plus minus}, plus being the resistor's left
# end or the MIM's top plate. Dummies have every terminal on VSS.

# The long resistors are snakes of about 70 um segments, with both ends on one side. Magic
# extracts a snake a little shorter or longer than nx times the generator's l, so each l
# is set to extract within 0.03% of the schematic (109.97, 2090.01 and 1080.03 um). RS lies
# between the two detector resistors, where their ends meet.
set resistors {
    {rtop {w 0.35 l 57 nx 2 snake 1} DET RS}
    {rbot {w 0.35 l 69.68 nx 30 snake 1} RS VSS}
    {rres {w 0.35 l 67.64 nx 16 snake 1} RV VDD}
}

# The detector and both read gate nfets set the thresholds, so they stand side by side in
# one orientation between dummies. The inverters' nfets follow in the order of their nets.
set nfets {
    {dummy n 3 1 1 VSS VSS VSS}
    {md1 n 4 1 1 VDD VDD DET}
    {mr1 n 3 1 1 X DET MID}
    {mr2 n 3 1 1 MID DET VSS}
    {dummy n 3 1 1 VSS VSS VSS}
    {mi1n n 0.42 0.15 1 XB X VSS}
    {mi2n n 0.42 1 1 HOLD XB VSS}
    {mset n 1 0.5 1 RS HOLD VSS}
    {mpn n 2 0.15 1 NRST HOLD VSS}
}

set pfets {
    {mld p 0.42 0.15 1 X DET RV}
    {mi1p p 0.42 2 1 XB X VDD}
    {mi2p p 1 0.15 1 HOLD XB VDD}
}

# The X capacitor comes first, above the read gate, to keep X short.
set capacitors {
    {cx mim {w 3 l 3} VDD X}
    {cxb mim {w 4 l 4} XB VSS}
    {cdet mim {w 10 l 10} DET VSS}
    {cres mim {w 30 l 30} RV VSS}
}

set rows [list \
    [list resistors resistors - $resistors] \
    [list nfets n VSS $nfets] \
    [list pfets p VDD $pfets] \
    [list capacitors capacitors - $capacitors]]

# The ports have spines at the left edge, in the schematic's order.
set ports {VDD VSS HOLD NRST}

cellname create shovane_scratch
cellname create holdoff

# PLACEMENT

# The resistors stand upside down, with their ends on a channel above them, so that no
# spine crosses a resistor's body.
proc place_resistors {r resistors y} {
    global passive right
    set nets {}
    set height 0
    foreach p $resistors {
        lassign $p pname params plus minus
        foreach n [list $plus $minus] {add_net nets $n}
        if {![info exists passive($params)]} {
            set passive($params) [generate sky130_fd_pr__res_high_po_0p35 "$params guard 0"]
        }
        lassign [bounds [read_cell $passive($params)]] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
    }

    # top-aligned, so that every end lies just under the channel
    set top [expr {$y + 1.0 + $height}]
    set x 1.2
    foreach p $resistors {
        lassign $p pname params plus minus
        set def $passive($params)
        set g [read_cell $def]
        lassign [bounds $g] x0 y0 x1 y1

        # flipped about the x axis, so a point (u, v) of the cell lies at (ox + u, oy - v)
        set ox [on_grid [expr {$x - $x0}]]
        set oy [on_grid [expr {$top + $y0}]]
        box 0 0 0 0
        getcell $def child 0 0 parent [um $ox] [um $oy] v
        set ends [lsort -real -index 0 [dict get $g xpolycontact]]
        foreach e $ends n [list $plus $minus] {
            lassign $e ex0 ey0 ex1 ey1
            set cx [expr {$ox + ($ex0 + $ex1) / 2}]
            set cy [expr {$oy - $ey0 - 0.3}]
            rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
            add_pin $r.strip $n $cx $cy strip
        }
        set x [expr {$x + ($x1 - $x0) + 2.0}]
    }
    set right [expr {max($right, $x)}]
    lay_channel $r.strip $nets [expr {$top + 1.0}]
}

load holdoff
set y 0.0
set right 0.0
set r 0
foreach row $rows {
    lassign $row name kind well devices
    incr r
    switch $kind {
        resistors {set y [place_resistors $r $devices $y]}
        capacitors {set y [passive_row $r.gate $devices $y]}
        default {set y [device_row $r $name $kind $well $devices $y]}
    }
}

# ROUTING

draw_pads

# Spines: the ports' at the left edge, every other net's at the middle of its pins, moved
# to the nearest column that is free over its height.
set channels_of [net_channels]
set pin_x [dict create]
foreach p $pins {
    lassign $p channel net x
    dict lappend pin_x $net $x
}
set spine_x [edge_spines $ports]
set columns [dict create]
set last_column [expr {int(($right - 1.0) / $spine_pitch)}]
dict for {net chs} $channels_of {
    if {$net in $ports || [llength $chs] < 2} continue
    lassign [net_extent $channels_of $net] lo hi
    set xs [lsort -real [dict get $pin_x $net]]
    set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
    set want [expr {round(($middle - 1.0) / $spine_pitch)}]
    set k [free_column columns $want $lo $hi $last_column]
    dict set spine_x $net [expr {1.0 + $k * $spine_pitch}]
}

# metal3 tracks, metal2 stubs and metal4 spines
draw_tracks [pin_spans] $spine_x
draw_stubs
draw_spines $channels_of $spine_x $ports

# OUTPUT
write_cell
quit -noprompt
