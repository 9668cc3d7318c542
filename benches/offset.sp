comparator input offset, slow ramp both ways through the trip

* SUPPLY AND INPUTS
* Both inputs sit at REFLO's level behind the Thevenin impedances of SENSE and REFLO.
vsup vdd 0 {1.62 + 0}
vinn innsrc 0 0.672
vinp inpsrc 0 pwl(0 0.632 5u 0.632 165u 0.712 170u 0.712 330u 0.632)
rinp inpsrc inp 570k
rinn innsrc inn 570k
cinn inn 0 0.5p
vhold hold 0 pwl(0 {1.62 + 0} 2u {1.62 + 0} 2.01u 0)
vreset reset 0 0
rhys vdd hys 100k

xdut vdd 0 inp inn hold reset hys ok vcmp vcmp comparator

* DEGLITCH FILTER INPUT AS LOAD
rload ok okf 570k
cload okf 0 2p

.control
set num_threads=1
save v(ok) v(inpsrc)
tran 10n 330u

let tup = -1
let tdn = -1
meas tran tup when v(ok)=0.81 rise=1 td=5u
meas tran tdn when v(ok)=0.81 fall=1 td=170u
if tup lt 0
  echo "error: OK did not rise on the up ramp"
  quit 1
end
if tdn lt 0
  echo "error: OK did not fall on the down ramp"
  quit 1
end

* source differential, REFLO held at 0.672 V
let vdiff = v(inpsrc) - 0.672
let vup = -1
let vdn = -1
meas tran vup find vdiff at=$&tup
meas tran vdn find vdiff at=$&tdn
if vup lt -0.5
  echo "error: crossing on the up ramp not read"
  quit 1
end
if vdn lt -0.5
  echo "error: crossing on the down ramp not read"
  quit 1
end
let offset_mv = 500 * (vup + vdn)
let width_mv = 1000 * (vup - vdn)
echo "offset_mv = $&offset_mv"
echo "crossing_width_mv = $&width_mv"
quit 0
.endc
.end
