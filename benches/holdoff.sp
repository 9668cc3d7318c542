holdoff release on a rising ramp of 1 V/ms

* SUPPLY
* The bench sets its own supply at every corner, from 0 to 1.8 V in 1.8 ms, then flat.
vsup VDD 0 pwl(0 0 1.8m 1.8 1.9m 1.8)

* DEVICE UNDER TEST
xdut VDD 0 HOLD NRST holdoff

* LOADS
* HOLD drives the latch reset, the VCMP preset switch and the deglitch discharge switch.
chold HOLD 0 30f
rpu VDD NRST 100k
cnrst NRST 0 1p

.control
set num_threads=1
save v(VDD) v(HOLD)
tran 0.2u 1.9m 0 1u

* RELEASE
* The last fall of HOLD through half of VDD is the release, if HOLD was high before it
* and stays low at 1.8 V.
let t_release = -1
let release = -1
let hold_peak = -1
let hold_end = -1
let hold_rel = v(HOLD) - 0.5 * v(VDD)
meas tran t_release when hold_rel=0 fall=last from=100u
if t_release lt 0
  echo "error: HOLD never fell on the rising supply"
  quit 1
end
meas tran hold_peak max v(HOLD) from=0 to=t_release
meas tran hold_end find v(HOLD) at=1.89m
if hold_peak lt 0.4
  echo "error: HOLD was never high before its fall"
  quit 1
end
if hold_end gt 0.18
  echo "error: HOLD is not low at 1.8 V"
  quit 1
end
meas tran release find v(VDD) at=t_release
echo "release_v = $&release"
echo "hold_peak_v = $&hold_peak"
.endc
.end
