# Run by make layout from the project's root. It writes comparator.gds, comparator.mag and
# the device cells into build/layout.

set top_cell comparator
source layout/common.tcl
file mkdir build/layout/comparator
cd build/layout/comparator

# Devices sit in rows. Each source and drain strip rises on metal2 to a metal3 track of its
# net in the channel above its row, each gate falls to one in the channel below, and a metal4
# spine joins the tracks of a net. Every channel has one track per net.
set track_pitch 0.7
set spine_pitch 0.9
set device_gap 0.5

# ROWS
# Each device is {name type w l nf drain gate source}. Names follow the schematic, and
# dummies have every terminal on the rail. A device of nf fingers takes its source on
# the outer strips.

set rows {}

# First gates of both buffers and the replica, split in two and common-centroid.
lappend rows {inputs n VSS {
    {dummy n 1.5 9.2 1 VSS VSS VSS}
    {inp n 1.5 9.2 1 AP SUMP VSS}
    {inn n 1.5 9.2 1 AN SUMN VSS}
    {replica n 1.5 9.2 1 PBIAS REPGATE VSS}
    {replica n 1.5 9.2 1 PBIAS REPGATE VSS}
    {inn n 1.5 9.2 1 AN SUMN VSS}
    {inp n 1.5 9.2 1 AP SUMP VSS}
    {dummy n 1.5 9.2 1 VSS VSS VSS}
}}

# Summer arms, interleaved so that the two arms share one centroid.
lappend rows {summer n VSS {
    {dummy n 0.42 16 1 VSS VSS VSS}
    {sump1a n 0.42 16 1 INP VGATE SP1}
    {sumn1a n 0.42 16 1 INN VGATE SN1}
    {sumn1b n 0.42 16 1 SN1 VGATE SN2}
    {sump1b n 0.42 16 1 SP1 VGATE SP2}
    {sump1c n 0.42 16 1 SP2 VGATE SUMP}
    {sumn1c n 0.42 16 1 SN2 VGATE SUMN}
    {sumn2c n 0.42 16 1 SN4 VGATE VCMPIN}
    {sump2c n 0.42 16 1 SP4 VGATE VCMPIN}
    {sump2b n 0.42 16 1 SP3 VGATE SP4}
    {sumn2b n 0.42 16 1 SN3 VGATE SN4}
    {sumn2a n 0.42 16 1 SUMN VGATE SN3}
    {sump2a n 0.42 16 1 SUMP VGATE SP3}
    {dummy n 0.42 16 1 VSS VSS VSS}
}}

lappend rows {repfilter n VSS {
    {repfa1 n 0.42 16 1 INN VGATE RF1}
    {repfa2 n 0.42 16 1 RF1 VGATE RF2}
    {repfa3 n 0.42 16 1 RF2 VGATE REPGATE}
    {repfb1 n 0.42 16 1 INN VGATE RF3}
    {repfb2 n 0.42 16 1 RF3 VGATE RF4}
    {repfb3 n 0.42 16 1 RF4 VGATE REPGATE}
}}

lappend rows {detect n VSS {
    {rtref1 n 0.42 8 1 RDT INN RT1}
    {rtref2 n 0.42 8 1 RT1 INN VSS}
    {rdref1 n 0.42 8 1 RDS INN RD1}
    {rdref2 n 0.42 8 1 RD1 INN VSS}
    {boost n 0.42 8 1 PBIAS BOOST VSS}
    {acopydiode n 0.75 10 1 ACOPY ACOPY VSS}
    {summer n 4.8 16 1 SAS VDD ACOPY}
    {sasread1 n 0.75 20 1 SAR SAS SA1}
    {sasread2 n 0.75 20 1 SA1 SAS SA2}
    {sasread3 n 0.75 20 1 SA2 SAS SA3}
    {sasread4 n 0.75 20 1 SA3 SAS VSS}
}}

# First-gate loads and replica loads, the two sides in groups of PNNP.
set loads {{dummy p 4 4 1 VDD VDD VDD}}
set order {R P N N P R R P N Nd Pd R R P N N P R R P N N P R}
foreach unit $order {
    switch $unit {
        R  {lappend loads {repload p 4 4 1 PBIAS PBIAS VDD}}
        P  {lappend loads {loadp p 4 4 1 AP PBIAS VDD}}
        N  {lappend loads {loadn p 4 4 1 AN PBIAS VDD}}
        Pd {lappend loads {diodep p 4 4 1 AP AP VDD}}
        Nd {lappend loads {dioden p 4 4 1 AN AN VDD}}
    }
}
lappend loads {dummy p 4 4 1 VDD VDD VDD}
lappend rows [list loads p VDD $loads]

# The P buffer of the latch and the hysteresis switch sit beside the second gates, to keep
# P short.
lappend rows {mirrors p VDD {
    {pb1p p 0.84 0.15 1 PB P VDD}
    {dummy p 4 4 1 VDD VDD VDD}
    {copyp1 p 4 4 1 P AP VDD}
    {copyp2 p 4 4 1 P AP VDD}
    {copyn1 p 4 4 1 N AN VDD}
    {copyn2 p 4 4 1 N AN VDD}
    {nbfeed1 p 4 4 1 NBIAS PBIAS VDD}
    {nbfeed2 p 4 4 1 NBIAS PBIAS VDD}
    {cmsp p 4 4 1 CMS AP VDD}
    {cmsn p 4 4 1 CMS AN VDD}
    {cmr1 p 4 4 1 CMR PBIAS VDD}
    {cmr2 p 4 4 1 CMR PBIAS VDD}
    {cmrdiodep p 4 4 1 PRD PRD VDD}
    {cmsource p 4 4 1 VCMP PRD VDD}
    {rdsource p 4 4 1 RDS PBIAS VDD}
    {rtsource p 4 4 1 RTS PBIAS VDD}
    {acopysource1 p 4 4 1 ACOPY PBIAS VDD}
    {acopysource2 p 4 4 1 ACOPY PBIAS VDD}
    {sassource p 4 4 1 SAS PBIAS VDD}
    {sarsource p 4 4 1 SAR PBIAS VDD}
    {dummy p 4 4 1 VDD VDD VDD}
}}

# The sink units share their diffusion, eight fingers on P, twelve on N and eight in the
# diode, to keep P and N short.
set sinks {
    {pb1n n 0.42 0.5 1 PB P VSS}
    {hystsw n 0.42 0.5 1 P OKB PH}
    {dummy n 0.5 4 1 VSS VSS VSS}
    {sinkp n 0.5 4 8 P NBIAS VSS}
    {hystp n 0.5 4 1 PH NBIAS VSS}
    {sinkn n 0.5 4 12 N NBIAS VSS}
    {nbdiode n 0.5 4 8 NBIAS NBIAS VSS}
    {dummy n 0.5 4 1 VSS VSS VSS}
}
lappend rows [list sinks n VSS $sinks]

set cmfb {{pcdiode n 24 10 1 RCOPY RCOPY VSS} {dummy n 1 4 1 VSS VSS VSS}}
foreach unit {S R R S S R R S S R R S S R R S} {
    if {$unit eq "S"} {
        lappend cmfb {cmsdiode n 1 4 1 CMS CMS VSS}
    } else {
        lappend cmfb {cmrdiode n 1 4 1 CMR CMR VSS}
    }
}
lappend cmfb {cmsink n 1 4 1 VCMP CMS VSS} {cmsink n 1 4 1 VCMP CMS VSS}
lappend cmfb {cmrcopy n 1 4 1 PRD CMR VSS} {cmrcopy n 1 4 1 PRD CMR VSS}
lappend cmfb {dummy n 1 4 1 VSS VSS VSS}
lappend rows [list cmfb n VSS $cmfb]

lappend rows {logicn n VSS {
    {pb2n n 0.42 0.15 1 PD PB VSS}
    {nl1n n 0.42 1 1 NLOW N VSS}
    {holdbn n 0.42 0.15 1 HOLDB HOLD VSS}
    {enn1 n 0.42 0.15 1 ENB READY E1}
    {enn2 n 0.42 0.15 1 E1 ALIVE E2}
    {enn3 n 0.42 0.15 1 E2 HOLDB VSS}
    {enin n 0.42 0.15 1 EN ENB VSS}
    {pren1 n 0.42 0.15 1 PRE READY P1}
    {pren2 n 0.42 0.15 1 P1 ALIVE VSS}
    {prebn n 0.42 0.15 1 PREB PRE VSS}
    {ln1 n 0.42 0.15 1 OKB EN L2}
    {ln2 n 0.42 0.15 1 L2 PD L3}
    {ln3 n 0.42 0.15 1 L3 NLOW VSS}
    {ln4 n 0.42 0.15 1 L3 OK VSS}
    {okn n 0.84 0.15 1 OK OKB VSS}
    {rdleak n 1 1 1 RDS VSS VSS}
    {rdhold n 0.42 0.5 1 RDS HOLD VSS}
    {bstn n 2 0.15 1 BOOST RDS VSS}
    {rtreset n 0.42 0.5 1 RDT BOOST VSS}
    {rdi1n n 0.42 1 1 RDB RDT VSS}
    {rdi2n n 0.42 0.15 1 READY RDB VSS}
    {ari1n n 0.42 1 1 SAB SAR VSS}
    {ari2n n 0.42 0.15 1 ALIVE SAB VSS}
    {pcn n 2 0.15 1 RCOPY PRE VCMP}
    {hys n 0.84 0.15 1 HYS RESET VSS}
}}

lappend rows {logicp p VDD {
    {pb2p p 0.84 0.15 1 PD PB VDD}
    {nl1p p 0.42 1 1 NLOW N VDD}
    {holdbp p 0.84 0.15 1 HOLDB HOLD VDD}
    {enp1 p 0.84 0.15 1 ENB READY VDD}
    {enp2 p 0.84 0.15 1 ENB ALIVE VDD}
    {enp3 p 0.84 0.15 1 ENB HOLDB VDD}
    {enip p 0.84 0.15 1 EN ENB VDD}
    {prep1 p 0.84 0.15 1 PRE READY VDD}
    {prep2 p 0.84 0.15 1 PRE ALIVE VDD}
    {prebp p 0.84 0.15 1 PREB PRE VDD}
    {lp1 p 0.84 0.15 1 OKB EN VDD}
    {lp2 p 0.84 0.15 1 OKB PD VDD}
    {lp3 p 0.84 0.15 1 OKB NLOW L1}
    {lp4 p 0.84 0.15 1 L1 OK VDD}
    {okp p 1.68 0.15 1 OK OKB VDD}
    {bstp p 0.42 2 1 BOOST RDS VDD}
    {rtswitch p 0.42 0.5 1 RDT BOOST RTS}
    {rdi1p p 0.42 1 1 RDB RDT VDD}
    {rdi2p p 0.84 0.15 1 READY RDB VDD}
    {ari1p p 0.42 1 1 SAB SAR VDD}
    {ari2p p 0.84 0.15 1 ALIVE SAB VDD}
    {gatesw p 2 0.15 1 VGATE PREB VDD}
    {pcp p 2 0.15 1 RCOPY PREB VCMP}
}}

lappend rows {precharge p VDD {
    {pcsource p 28 0.5 1 RCOPY PBIAS PCS}
    {pcsw p 8 0.5 1 PCS PREB VDD}
}}

# The holding capacitor sits in an n-well of its own, tied to VSS.
lappend rows {hold p VSS {
    {hold p 16 16 1 VSS VCMP VSS}
}}

# Passives: {name kind params plus minus}, plus is the resistor's first end or the MIM's
# top plate. The timer capacitor sits next to the detectors, the summer gate filter at
# the top.
lappend rows {timer passive - {
    {rdcap mim {w 8 l 12.5} RDT VSS}
}}

lappend rows {filter passive - {
    {rgate res {w 0.35 l 53.85 nx 20 snake 1} VDD VGATE}
    {cgate mim {w 16 l 16} VGATE VSS}
    {cgate mim {w 16 l 16} VGATE VSS}
    {cgate mim {w 16 l 16} VGATE VSS}
    {cgate mim {w 16 l 16} VGATE VSS}
}}

# Rows from the bottom up, so that rows which share nets are neighbours.
set stack {summer repfilter inputs loads mirrors sinks logicn logicp detect timer cmfb precharge hold filter}
set by_name [dict create]
foreach row $rows {dict set by_name [lindex $row 0] $row}
set rows {}
foreach name $stack {lappend rows [dict get $by_name $name]}

# Track order where it matters, * standing for the other nets: the summed nodes couple
# alike to VCMP, REPGATE and their inputs, and P runs on the track next to its row, so
# that its stubs are short.
set track_order {
    summer.strip {INP SP1 SP2 SP3 SP4 SUMP VCMPIN SUMN SN4 SN3 SN2 SN1 INN}
    inputs.gate {SUMP REPGATE SUMN}
    inputs.strip {AP PBIAS AN}
    mirrors.strip {P *}
    sinks.strip {P *}
    mirrors.gate {* P}
    sinks.gate {* P}
}

# The ports but VCMP and VCMPIN have spines at the left edge, where the rows begin with
# the devices that they feed. The common-mode loop closes outside the cell, from VCMP to
# VCMPIN, and those two are labelled where they lie.
set ports {VDD VSS INP INN HOLD RESET HYS OK VCMP VCMPIN}
set edge_ports {VDD VSS INP INN HOLD RESET HYS OK}
set pairs {{INP INN} {SUMP SUMN} {AP AN}}

cellname create shovane_scratch
cellname create comparator

# PLACEMENT
# Each row stands on its gate channel with its strip channel above it (device_row), or is a
# row of passives on a channel of its own (passive_row). A row taller than 10 um has its
# tall device first, to keep every diffusion within 15 um of a tap.

load comparator
set y 0.0
set right 0.0
set r 0
foreach row $rows {
    lassign $row name kind well devices
    incr r
    if {$kind eq "passive"} {
        set y [passive_row $r.gate $devices $y]
    } else {
        set y [device_row $r $name $kind $well $devices $y]
    }
}

# ROUTING

draw_pads

# Spines: the edge ports' at the left edge, every other net's where its tracks are
# shortest, in the nearest column that is free over its height.
set channels_of [net_channels]
set span [pin_spans]
set spine_x [edge_spines $edge_ports]
set columns [dict create]
set inner {}
dict for {net chs} $channels_of {
    if {$net ni $edge_ports && ([llength $chs] > 1 || $net in $ports)} {
        lassign [net_extent $channels_of $net] lo hi
        lappend inner [list $net [expr {$hi - $lo}]]
    }
}
set last_column [expr {int(($right - 1.0) / $spine_pitch)}]
foreach item [lsort -real -decreasing -index 1 $inner] {
    set net [lindex $item 0]
    lassign [net_extent $channels_of $net] lo hi
    set want [expr {round(([least_track_x $span $channels_of $net] - 1.0) / $spine_pitch)}]
    set k [free_column columns $want $lo $hi $last_column]
    dict set spine_x $net [expr {1.0 + $k * $spine_pitch}]
}

# track spans, paired nets over the same span
dict for {key s} $span {
    lassign [split $key /] channel net
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        dict set span $key [list [expr {min([lindex $s 0], $x)}] [expr {max([lindex $s 1], $x)}]]
    }
}
foreach pair $pairs {
    lassign $pair a b
    dict for {key s} $span {
        lassign [split $key /] channel net
        if {$net eq $a && [dict exists $span $channel/$b]} {
            set t [dict get $span $channel/$b]
            set both [list [expr {min([lindex $s 0], [lindex $t 0])}] \
                [expr {max([lindex $s 1], [lindex $t 1])}]]
            dict set span $channel/$a $both
            dict set span $channel/$b $both
        }
    }
}

draw_tracks $span $spine_x
draw_stubs
draw_spines $channels_of $spine_x $ports

# OUTPUT
write_cell
quit -noprompt
