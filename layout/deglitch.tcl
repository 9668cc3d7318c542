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
# Each device is {name type w l nf drain gate source}, one finger each. The devices that FILT
# drives come first and the NRST driver last.
set n_row {
    {mdis n 1 0.5 1 FILT HOLD VSS}
    {mn1 n 8 0.15 1 NMID FILT VSS}
    {mn2 n 8 0.15 1 RESET FILT NMID}
    {mnf n 1 0.15 1 NMID RESET VDD}
    {mno n 3 0.15 1 NRST RESET VSS}
}
set p_row {
    {mp1 p 0.6 0.15 1 PMID FILT VDD}
    {mp2 p 0.6 0.15 1 RESET FILT PMID}
    {mpf p 0.42 4 1 PMID RESET VSS}
    {mpo p 8 0.35 1 NRST RESET VDD}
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

load deglitch
set right 0.0
set y [device_row n n n VSS $n_row 0.0 {OK}]
set filter_base [expr {$gate_top + 3.0}]
device_row p p p VDD $p_row $y

# The passives stand beside the rows, 3 um above the n row's gate channel that their ends
# fall to, well clear of the MIM layer.
set x [expr {$right + 2.5}]
foreach p $passives {
    lassign [place_passive $p $x $filter_base n.gate] x
}

# ROUTING

draw_pads
set channels_of [net_channels]
set span [pin_spans]

# Spines: the ports' at the left edge, FILT's at the pin that adds the least track to the
# channels it joins.
set spine_x [edge_spines $ports]
dict set spine_x FILT [on_grid [least_track_x $span $channels_of FILT]]

draw_tracks $span $spine_x
draw_stubs
draw_spines $channels_of $spine_x $ports

# OUTPUT
write_cell
quit -noprompt
