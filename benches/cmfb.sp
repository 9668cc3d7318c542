comparator common-mode loop gain, loop broken between VCMP and VCMPIN

* SUPPLY AND INPUTS
* Both inputs sit at REFLO's level behind the Thevenin impedances of SENSE and REFLO, with
* REFLO's filter capacitor.
vsup vdd 0 {vdd}
vinn innsrc 0 0.672
vinp inpsrc 0 0.672
rinp inpsrc inp 570k
rinn innsrc inn 570k
cinn inn 0 0.5p

* LOOP BROKEN BETWEEN VCMP AND VCMPIN
* The inductor closes the loop for the operating point and opens it for .ac, where the
* capacitor injects the test signal at the summer's end. A second cell's summer loads VCMP
* as the cell's own summer does in the closed loop, and that cell's loop is left open.
rhys vdd hys 100k
xdut vdd 0 inp inn 0 0 hys ok vcmp vcmpin comparator
lbreak vcmp vcmpin 1e9
cinject vcmpin inject 1
vinject inject 0 dc 0 ac 1

xload vdd 0 inpl innl 0 0 hysl okl vcmpl vcmp comparator
vinpl inplsrc 0 0.672
vinnl innlsrc 0 0.672
rinpl inplsrc inpl 570k
rinnl innlsrc innl 570k
cinnl innl 0 0.5p
rhysl vdd hysl 100k

* CLOSED-LOOP REFERENCE
* The whole cell, fed alike, gives the operating point that the broken loop must rest at.
xref vdd 0 inpr innr 0 0 hysr okr vcmpr vcmpr comparator
vinpr inprsrc 0 0.672
vinnr innrsrc 0 0.672
rinpr inprsrc inpr 570k
rinnr innrsrc innr 570k
cinnr innr 0 0.5p
rhysr vdd hysr 100k

* The broken loop has more than one operating point, so it is started where the closed
* loop rests, with VCMP near REFLO.
.nodeset v(vcmp)=0.672 v(vcmpin)=0.672

.control
set num_threads=1
op
let vcmp_rest = v(vcmp)
let p_rest = v(xdut.p)
let n_rest = v(xdut.n)
echo "vcmp_rest_v = $&vcmp_rest"
echo "p_rest_v = $&p_rest"
let vcmp_closed = v(vcmpr)
echo "n_rest_v = $&n_rest"
echo "vcmp_closed_v = $&vcmp_closed"
let vcmp_gap_mv = 1e3 * (vcmp_rest - vcmp_closed)
echo "vcmp_gap_mv = $&vcmp_gap_mv"

* SUMMER HEADROOM
* The summer nfets have VDD on their gates, so the highest summer node against VDD sets
* how much overdrive they keep at the lowest supply.
let sum_nodes = vector(10)
let sum_nodes[0] = v(xref.xfront.sump)
let sum_nodes[1] = v(xref.xfront.sumn)
let sum_nodes[2] = v(xref.xfront.sp1)
let sum_nodes[3] = v(xref.xfront.sp2)
let sum_nodes[4] = v(xref.xfront.sp3)
let sum_nodes[5] = v(xref.xfront.sp4)
let sum_nodes[6] = v(xref.xfront.sn1)
let sum_nodes[7] = v(xref.xfront.sn2)
let sum_nodes[8] = v(xref.xfront.sn3)
let sum_nodes[9] = v(xref.xfront.sn4)
let summer_max = vecmax(sum_nodes)
let summer_gate_drive = v(vdd) - summer_max
echo "summer_max_v = $&summer_max"
echo "summer_gate_drive_v = $&summer_gate_drive"

ac dec 40 1 100meg
let loop = -v(vcmp) / v(vcmpin)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let ugf = -1
let dc_db = loop_db[0]
let peak_db = vecmax(loop_db)
echo "loop_dc_db = $&dc_db"
echo "loop_peak_db = $&peak_db"

* A loop whose gain stays under 0 dB at every frequency has no unity crossing and cannot
* ring. It is printed as 180 degrees, with loop_peak_db showing how far under it stays.
if peak_db lt 0
  echo "ugf_khz = 0"
  echo "phase_margin_deg = 180"
  quit 0
end
meas ac ugf when loop_db=0 fall=1
if ugf lt 0
  echo "error: loop gain never falls through unity"
  quit 1
end
let phase_at = -1000
meas ac phase_at find loop_deg at=$&ugf
if phase_at lt -900
  echo "error: loop phase at unity gain not read"
  quit 1
end
let phase_margin_deg = 180 + phase_at
let ugf_khz = ugf / 1e3
echo "ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&phase_margin_deg"
quit 0
.endc
.end
