deglitch rejection, delay, hold and Schmitt thresholds
* The dips and the step use the supplies of the response row (1.70, 1.50 and 1.55 V) at
* every corner, tau and the Schmitt thresholds use the corner supply.

* SUPPLY
vsup VDD 0 pwl(0 1.70 10u 1.70 10.01u 1.50 10.11u 1.50 10.12u 1.70
+ 20u 1.70 20.01u 1.50 20.11u 1.50 20.12u 1.70
+ 50u 1.70 50.01u 1.55 60u 1.55 60.01u 1.70
+ 70u 1.70 72u 0 75u 0 175u 1.8
+ 180u 1.8 181u {vdd + 0} 640u {vdd + 0})

* OK FROM THE LATCH
* Dips of 0.6 and 0.74 us at 10 and 20 us, a long low at 30 us, the step's OK 1 us after
* the supply step, low through the power-up ramp, then a step and a slow triangle.
vok OKSRC 0 pwl(0 1.70 10u 1.70 10.01u 0 10.6u 0 10.61u 1.70
+ 20u 1.70 20.01u 0 20.74u 0 20.75u 1.70
+ 30u 1.70 30.01u 0 40u 0 40.01u 1.70
+ 50u 1.70 50.01u 1.55 51u 1.55 51.01u 0 60u 0 60.01u 1.70
+ 70u 1.70 70.01u 0 177u 0 178u 1.8
+ 180u 1.8 181u {vdd + 0} 190u {vdd + 0} 190.01u 0 200u 0 200.01u {vdd + 0}
+ 220u {vdd + 0} 420u 0 620u {vdd + 0} 640u {vdd + 0})
rok OKSRC OK 2k

* HOLD
* High with the supply on the power-up ramp up to 1.1 V, the release of a typical hold-off.
vhold HOLD 0 pwl(0 0 75u 0 136.1u 1.1 136.11u 0 640u 0)

* DEVICE UNDER TEST
xdut VDD 0 OK HOLD RESET NRST deglitch

* LOADS
creset RESET 0 5f
cnrst NRST 0 1p

.control
set num_threads=1
save v(VDD) v(OK) v(RESET) v(NRST) v(xdut.FILT)
tran 5n 640u 0 20n

let dip1_min = -1
let dip2_min = -1
let t_reject = -1
let t_nrst = -1
let t_reset = -1
let hold_max07 = -1
let hold_max10 = -1
let t_tau = -1
let t_rise = -1
let t_fall = -1
let droop = -1
let filt_reject = -1
let vdd_v = -1
let vth_lo = -1
let vth_hi = -1

* DIPS AT 1.70 V
meas tran dip1_min min v(NRST) from=9.9u to=20u
meas tran dip2_min min v(NRST) from=19.9u to=30u
meas tran t_reject when v(RESET)=0.85 rise=1 from=30u to=40u
if t_reject gt 0
  let reject = (t_reject - 30.005e-6) * 1e6
  echo "reject_us = $&reject"
  meas tran filt_reject find v(xdut.FILT) at=t_reject
  echo "schmitt_low_170_v = $&filt_reject"
else
  echo "error: RESET did not rise in the long OK low pulse"
  quit 1
end
if dip2_min gt -0.5
  echo "nrst_min_060_v = $&dip1_min"
  echo "nrst_min_074_v = $&dip2_min"
else
  echo "error: no NRST minimum through the dips"
  quit 1
end

* STEP TO 1.55 V
meas tran t_nrst when v(NRST)=0.775 fall=1 from=50u to=60u
meas tran t_reset when v(RESET)=0.775 rise=1 from=50u to=60u
if t_nrst gt 0
  let delay = (t_nrst - 51.005e-6) * 1e6
  let driver = (t_nrst - t_reset) * 1e9
  echo "delay_us = $&delay"
  echo "driver_ns = $&driver"
else
  echo "error: NRST did not fall after the OK step"
  quit 1
end

* HOLD ON THE POWER-UP RAMP
meas tran hold_max07 max v(NRST) from=113.9u to=175u
meas tran hold_max10 max v(NRST) from=130.6u to=175u
if hold_max07 gt -0.5
  echo "nrst_max_from_07_v = $&hold_max07"
  echo "nrst_max_from_10_v = $&hold_max10"
else
  echo "error: no NRST maximum on the ramp"
  quit 1
end

* TAU AND DROOP AT THE CORNER SUPPLY
meas tran vdd_v find v(VDD) at=189u
let okfilt = v(OK) - v(xdut.FILT)
meas tran droop find okfilt at=189.9u
let droop_mv = droop * 1000
echo "droop_mv = $&droop_mv"
let vtau = 0.3679 * vdd_v
meas tran t_tau when v(xdut.FILT)=vtau fall=1 from=190u to=200u
if t_tau gt 0
  let tau = (t_tau - 190.005e-6) * 1e6
  echo "tau_us = $&tau"
else
  echo "error: FILT did not decay after the OK step"
  quit 1
end

* SCHMITT THRESHOLDS AT THE CORNER SUPPLY
let vhalf = 0.5 * vdd_v
meas tran t_rise when v(RESET)=vhalf rise=1 from=220u
meas tran t_fall when v(RESET)=vhalf fall=1 from=420u
if t_rise gt 0
  meas tran vth_lo find v(xdut.FILT) at=t_rise
  echo "schmitt_low_v = $&vth_lo"
else
  echo "error: RESET did not rise on the slow triangle"
  quit 1
end
if t_fall gt 0
  meas tran vth_hi find v(xdut.FILT) at=t_fall
  echo "schmitt_high_v = $&vth_hi"
  let schmitt_hyst = vth_hi - vth_lo
  echo "schmitt_hysteresis_v = $&schmitt_hyst"
else
  echo "error: RESET did not fall on the slow triangle"
  quit 1
end
.endc
.end
