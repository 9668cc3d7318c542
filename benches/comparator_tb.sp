comparator block testbench, decision delay at 10 mV overdrive

vsup vdd 0 {vdd}
vinn innsrc 0 0.672
vinp inpsrc 0 pwl(0 0.662 6u 0.662 6.01u 0.682 12u 0.682 12.01u 0.662)
rinp inpsrc inp 570k
rinn innsrc inn 570k
cinn inn 0 0.5p
vhold hold 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vreset reset 0 0
rhys vdd hys 100k
xdut vdd 0 inp inn hold reset hys ok vcmp vcmp comparator
.option method=gear

* deglitch filter input as load
rload ok okf 570k
cload okf 0 2p

.control
set num_threads=1
save v(ok) v(vcmp) v(inp) v(inn) v(xdut.xfront.sump) v(xdut.xfront.sumn) i(vsup)
tran 2n 18u
let tup = -1
let tdn = -1
meas tran tup when v(ok)=0.81 rise=1 td=6u
meas tran tdn when v(ok)=0.81 fall=1 td=12u
if tup < 0
  echo "error: OK did not rise after the step up"
  quit 1
end
if tdn < 0
  echo "error: OK did not fall after the step down"
  quit 1
end
let delay_up_us = (tup - 6.005e-6) * 1e6
let delay_down_us = (tdn - 12.005e-6) * 1e6
meas tran vcmp_lo avg v(vcmp) from=5u to=6u
meas tran vcmp_hi avg v(vcmp) from=11u to=12u
meas tran sump_max max v(xdut.xfront.sump) from=3u to=18u
meas tran sumn_max max v(xdut.xfront.sumn) from=3u to=18u
meas tran vcmp_max max v(vcmp) from=3u to=18u
let sum_max_v = max(sump_max, max(sumn_max, vcmp_max))
let vcmp_v = vcmp_hi
echo "delay_up_us = $&delay_up_us"
echo "delay_down_us = $&delay_down_us"
echo "vcmp_low_state_v = $&vcmp_lo"
echo "vcmp_v = $&vcmp_v"
echo "summer_max_v = $&sum_max_v"

* supply current at 1.8 V in both output states
alter vsup dc = 1.8
tran 2n 18u
meas tran idd_lo avg i(vsup) from=4u to=6u
meas tran idd_hi avg i(vsup) from=10u to=12u
let idd_ua = -1e6 * min(idd_lo, idd_hi)
echo "idd_low_state_ua = $&idd_lo"
echo "idd_ua = $&idd_ua"
.endc
.end
