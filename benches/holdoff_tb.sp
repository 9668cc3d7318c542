holdoff release and falling thresholds, supply current and fast drops at -40, 27 and 125 C

* SUPPLY
* The bench sets its own supply at every corner: a slow triangle to 1.8 V, drops in 100 ns
* from 1.8 V, the 100 ns dip to 1.50 V, the step to 1.55 V and a power-up in 1 us.
vsup VDD 0 pwl(0 0 600u 1.8 700u 1.8 1300u 0 1310u 1.8
+ 1330u 1.8 1330.1u 1.5 1350u 1.5 1351u 1.8
+ 1380u 1.8 1380.1u 1.3 1400u 1.3 1401u 1.8
+ 1430u 1.8 1430.1u 1.2 1450u 1.2 1451u 1.8
+ 1480u 1.8 1480.1u 1.1 1500u 1.1 1501u 1.8
+ 1530u 1.8 1530.1u 0.9 1550u 0.9 1551u 1.8
+ 1580u 1.8 1580.1u 0.7 1600u 0.7 1601u 1.7
+ 1630u 1.7 1630.01u 1.5 1630.11u 1.5 1630.12u 1.7 1640u 1.7 1640.01u 1.55 1650u 1.55
+ 1651u 0 1670u 0 1671u 1.8 1680u 1.8)
vidd VDD VDDH 0

* DEVICE UNDER TEST
xdut VDDH 0 HOLD NRST holdoff

* LOADS
* HOLD drives the latch reset, the VCMP preset switch and the deglitch discharge switch.
chold HOLD 0 30f
rpu VDD NRST 100k
cnrst NRST 0 1p

.control
set num_threads=1
save v(VDD) v(HOLD) v(NRST) i(vidd)

set event_count = 0

foreach celsius -40 27 125
  option temp=$celsius
  let tnow = $celsius
  tran 0.1u 1680u 0 0.2u

  let t_ho = -1
  let t_hf = -1
  let hold_rel = v(HOLD) - 0.5 * v(VDD)
  meas tran t_ho when hold_rel=0 fall=1 from=200u to=700u
  meas tran t_hf when hold_rel=0 rise=1 from=700u to=1300u
  if t_ho lt 0
    echo "error: HOLD never fell on the rising supply at $celsius C"
    quit 1
  end
  if t_hf lt 0
    echo "error: HOLD never rose on the falling supply at $celsius C"
    quit 1
  end
  let v_ho = t_ho / 600e-6 * 1.8
  let v_hf = (1300e-6 - t_hf) / 600e-6 * 1.8
  let hyst = v_ho - v_hf
  echo "CASE $celsius C: release $&v_ho V, falling $&v_hf V, hysteresis $&hyst V"
  * SUPPLY CURRENT AT 1.8 V
  let idd = -1
  meas tran idd avg i(vidd) from=650u to=700u
  let idd_ua = idd * 1e6
  if tnow lt 0
    set v_ho_cold = "$&v_ho"
    set v_hf_cold = "$&v_hf"
  end
  if tnow eq 27
    set v_ho_room = "$&v_ho"
    set v_hf_room = "$&v_hf"
    set idd_room = "$&idd_ua"
  end
  if tnow gt 100
    set v_ho_hot = "$&v_ho"
    set v_hf_hot = "$&v_hf"
  end

  * FAST DROPS
  * HOLD must be a clean low at 1.8 V before every drop and a clean level 5 and 19 us into
  * it: high below the falling threshold, low above the release, either in between.
  let errors = $event_count
  foreach drop 1330 1380 1430 1480 1530 1580
    let tdrop = $drop * 1e-6
    let hold_before = -1
    let hold_early = -1
    let hold_late = -1
    let level = -1
    let t_before = tdrop - 1e-6
    let t_early = tdrop + 5e-6
    let t_late = tdrop + 19e-6
    meas tran hold_before find v(HOLD) at=$&t_before
    meas tran hold_early find v(HOLD) at=$&t_early
    meas tran hold_late find v(HOLD) at=$&t_late
    meas tran level find v(VDD) at=$&t_early
    if hold_before gt 0.18
      let errors = errors + 1
    end
    let high_early = hold_early gt 0.9 * level
    let low_early = hold_early lt 0.1 * level
    let high_late = hold_late gt 0.9 * level
    let low_late = hold_late lt 0.1 * level
    if level lt v_hf - 0.02
      let errors = errors + (high_early eq 0) + (high_late eq 0)
    else
      if level gt v_ho + 0.02
        let errors = errors + (low_early eq 0) + (low_late eq 0)
      else
        let errors = errors + ((high_early + low_early) eq 0) + ((high_late + low_late) eq 0)
      end
    end
    echo "CASE $celsius C: drop to $&level V, HOLD $&hold_early V after 5 us, $&hold_late V after 19 us"
  end

  * DIP AND STEP
  * HOLD must stay low.
  let dip_max = -1
  meas tran dip_max max v(HOLD) from=1629u to=1650u

  * POWER-UP IN 1 US
  * HOLD must pulse above 0.9 V for the VCMP preset, then release.
  let pulse_max = -1
  let hold_end = -1
  meas tran pulse_max max v(HOLD) from=1670u to=1671.5u
  meas tran hold_end find v(HOLD) at=1679u
  if hold_end gt 0.18
    let errors = errors + 1
  end
  if pulse_max lt 0.9
    let errors = errors + 1
  end
  echo "CASE $celsius C: power-up in 1 us, HOLD peak $&pulse_max V, $&hold_end V at 1.8 V"

  if tnow lt 0
    set dip_cold = "$&dip_max"
    set pulse_cold = "$&pulse_max"
  end
  if tnow eq 27
    set dip_room = "$&dip_max"
    set pulse_room = "$&pulse_max"
  end
  if tnow gt 100
    set dip_hot = "$&dip_max"
    set pulse_hot = "$&pulse_max"
  end
  set event_count = "$&errors"
end

* SUMMARY
let ho = vector(3)
let hf = vector(3)
let ho[0] = $v_ho_cold
let ho[1] = $v_ho_room
let ho[2] = $v_ho_hot
let hf[0] = $v_hf_cold
let hf[1] = $v_hf_room
let hf[2] = $v_hf_hot
let dips = vector(3)
let dips[0] = $dip_cold
let dips[1] = $dip_room
let dips[2] = $dip_hot
let dip_hold_max = vecmax(dips)
let pulses = vector(3)
let pulses[0] = $pulse_cold
let pulses[1] = $pulse_room
let pulses[2] = $pulse_hot
let startup_peak = vecmin(pulses)
let hysteresis = ho - hf
let ho_max = vecmax(ho)
let ho_min = vecmin(ho)
let hf_max = vecmax(hf)
let hf_min = vecmin(hf)
let hyst_min = vecmin(hysteresis)
let hyst_room = hysteresis[1]
echo "v_ho_v = $v_ho_room"
echo "v_hf_v = $v_hf_room"
echo "hyst_v = $&hyst_room"
echo "v_ho_cold_v = $v_ho_cold"
echo "v_hf_cold_v = $v_hf_cold"
echo "v_ho_hot_v = $v_ho_hot"
echo "v_hf_hot_v = $v_hf_hot"
echo "v_ho_max_v = $&ho_max"
echo "v_ho_min_v = $&ho_min"
echo "v_hf_max_v = $&hf_max"
echo "v_hf_min_v = $&hf_min"
echo "hyst_min_v = $&hyst_min"
echo "dip_hold_max_v = $&dip_hold_max"
echo "startup_hold_peak_v = $&startup_peak"
echo "idd_ua = $idd_room"
echo "errors = $event_count"
.endc
.end
