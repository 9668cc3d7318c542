Divider and refdiv testbench

* SUPPLIES AND REFERENCE
* The tap ratio, the hysteresis and the temperature drift are taken at the nominal
* trip, with VDD held at 1.62 V at every corner. Each code's impedances and loading
* are taken at that code's own trip, where SENSE equals REFLO and both TG trees pass
* the same level, because the comparator decides nowhere else.
vvdd VDD 0 dc {1.62 + 0}
vrefsrc refsrc 0 dc {0.9 + 0}
rref refsrc REF 10k

* TRIM CODE
* CMOS levels referred to VDD. The control block sets each gain to the code's bit.
etrim0 TRIM0 0 VDD 0 0
etrim1 TRIM1 0 VDD 0 0
etrim2 TRIM2 0 VDD 0 0
etrim3 TRIM3 0 VDD 0 0
etrim4 TRIM4 0 VDD 0 1

* HYSTERESIS SWITCH
* Open by default, 1.5 kOhm when closed.
rswitch HYS 0 1e12

* IMPEDANCE PROBES
* Zero at DC, 1 A at the probe frequency, so the AC node voltage is the impedance.
izsense 0 SENSE dc 0 ac 1
izreflo 0 REFLO dc 0 ac 1

xdivider VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS SENSE divider
xrefdiv REF VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFLO refdiv

.save v(SENSE) v(REFLO) v(REF) v(VDD) i(vvdd) v(xdivider.lad32) v(xrefdiv.lad32)

.control
set num_threads=1
setplot const
let load = 50e-9
let trip = vector(32)
let ratio = vector(32)
let zsense = vector(32)
let zreflo = vector(32)
let shift = vector(32)
let code = 0
let own = 0
let ok = 0
let gap = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let unloaded = 0
let zs = 0
let zr = 0
let dzmax = 0
let dzcode = 0
let loadshift = 0
let reflo16 = 0
let iref = 0
let triphys = 0
let idd = 0
let treesense = 0
let treereflo = 0
let tau = 0
let tausense = 0
let tripcold = 0
let triproom = 0
let triphot = 0

* CODE SWEEP
while const.code < 32
  let const.bit0 = const.code - 2 * floor(const.code / 2)
  let const.bit1 = floor(const.code / 2) - 2 * floor(const.code / 4)
  let const.bit2 = floor(const.code / 4) - 2 * floor(const.code / 8)
  let const.bit3 = floor(const.code / 8) - 2 * floor(const.code / 16)
  let const.bit4 = floor(const.code / 16)
  alter etrim0 gain = $&const.bit0
  alter etrim1 gain = $&const.bit1
  alter etrim2 gain = $&const.bit2
  alter etrim3 gain = $&const.bit3
  alter etrim4 gain = $&const.bit4

  * ratio at 1.62 V
  alter vvdd dc = 1.62
  destroy all
  let const.ok = 0
  op
  let const.ok = (v(SENSE) gt 0.3) * (v(SENSE) lt 1) * (v(REFLO) gt 0.3) * (v(REFLO) lt 1)
  if const.ok eq 0
    echo "error: no operating point at code $&const.code"
    quit 1
  end
  let const.ratio[const.code] = v(SENSE) / v(VDD)
  let const.trip[const.code] = v(REFLO) / const.ratio[const.code]

  * impedances at the code's own trip
  * Junction leakage at 125 C adds a part to SENSE that does not scale with VDD, so the
  * trip found from the ratio at 1.62 V is corrected once from the gap left there.
  let const.own = const.trip[const.code]
  alter vvdd dc = $&const.own
  destroy all
  op
  let const.own = const.own - (v(SENSE) - v(REFLO)) / const.ratio[const.code]
  alter vvdd dc = $&const.own
  destroy all
  let const.ok = 0
  op
  let const.gap = 1e3 * (v(SENSE) - v(REFLO))
  let const.ok = abs(const.gap) lt 0.1
  if const.ok eq 0
    echo "error: SENSE and REFLO differ by $&const.gap mV at the trip of code $&const.code"
    quit 1
  end
  let const.unloaded = v(REFLO) / const.ratio[const.code] + (const.own - v(SENSE) / const.ratio[const.code])
  destroy all
  let const.ok = 0
  ac lin 1 1 1
  let const.ok = (real(v(SENSE)) gt 1e3) * (real(v(REFLO)) gt 1e3)
  if const.ok eq 0
    echo "error: no impedance at code $&const.code"
    quit 1
  end
  let const.zsense[const.code] = real(v(SENSE))
  let const.zreflo[const.code] = real(v(REFLO))
  if abs(const.zsense[const.code] - const.zreflo[const.code]) gt const.dzmax
    let const.dzmax = abs(const.zsense[const.code] - const.zreflo[const.code])
    let const.dzcode = const.code
  end

  * equal summer currents drawn from both taps
  alter izsense dc = -$&const.load
  alter izreflo dc = -$&const.load
  destroy all
  let const.ok = 0
  op
  let const.ok = (v(SENSE) gt 0.3) * (v(REFLO) gt 0.3)
  if const.ok eq 0
    echo "error: no loaded operating point at code $&const.code"
    quit 1
  end
  let const.shift[const.code] = v(REFLO) / const.ratio[const.code] + (const.own - v(SENSE) / const.ratio[const.code]) - const.unloaded
  if abs(const.shift[const.code]) gt const.loadshift
    let const.loadshift = abs(const.shift[const.code])
  end
  alter izsense dc = 0
  alter izreflo dc = 0
  let const.code = const.code + 1
end

* LOWEST TRIP
* At code 0 the trip supply is lowest, and both trees pass the same level with the
* least gate drive. The probe current flows through each selected path into its
* ladder node.
alter etrim0 gain = 0
alter etrim1 gain = 0
alter etrim2 gain = 0
alter etrim3 gain = 0
alter etrim4 gain = 0
let const.own = const.trip[0]
alter vvdd dc = $&const.own
destroy all
let const.ok = 0
ac lin 1 1 1
let const.ok = (real(v(SENSE)) gt 1e3) * (real(v(REFLO)) gt 1e3)
if const.ok eq 0
  echo "error: no tree resistance"
  quit 1
end
let const.treesense = real(v(SENSE) - v(xdivider.lad32))
let const.treereflo = real(v(REFLO) - v(xrefdiv.lad32))

* CODE 16
alter etrim4 gain = 1

* time constants at the trip
* One pole at 160 kHz, from the phase of each node's impedance. SENSE is loaded
* by the string's poly capacitance, the speed-up capacitor, the tree and the wiring.
let const.own = const.trip[16]
alter vvdd dc = $&const.own
destroy all
let const.ok = 0
ac lin 1 160e3 160e3
let const.ok = (real(v(SENSE)) gt 1e3) * (real(v(REFLO)) gt 1e3)
if const.ok eq 0
  echo "error: no impedance at 160 kHz"
  quit 1
end
let const.tau = -imag(v(REFLO)) / real(v(REFLO)) / (2 * pi * 160e3)
let const.tausense = -imag(v(SENSE)) / real(v(SENSE)) / (2 * pi * 160e3)

* reference, hysteresis and supply current
alter vvdd dc = 1.62
destroy all
let const.ok = 0
op
let const.ok = (v(REFLO) gt 0.3) * (v(REF) gt 0.8)
if const.ok eq 0
  echo "error: no operating point at code 16"
  quit 1
end
let const.reflo16 = v(REFLO)
let const.iref = (0.9 - v(REF)) / 10e3
alter rswitch = 1.5e3
destroy all
let const.ok = 0
op
let const.ok = v(SENSE) gt 0.3
if const.ok eq 0
  echo "error: no operating point with the hysteresis switch closed"
  quit 1
end
let const.triphys = v(REFLO) / (v(SENSE) / v(VDD))
alter rswitch = 1e12
alter vvdd dc = 1.8
destroy all
let const.ok = 0
op
let const.ok = -i(vvdd) gt 0
if const.ok eq 0
  echo "error: no supply current at 1.8 V"
  quit 1
end
let const.idd = -i(vvdd)
alter vvdd dc = 1.62

* temperature
option temp = -40
destroy all
let const.ok = 0
op
let const.ok = v(SENSE) gt 0.3
if const.ok eq 0
  echo "error: no operating point at -40 C"
  quit 1
end
let const.tripcold = v(REFLO) / (v(SENSE) / v(VDD))
option temp = 27
destroy all
let const.ok = 0
op
let const.ok = v(SENSE) gt 0.3
if const.ok eq 0
  echo "error: no operating point at 27 C"
  quit 1
end
let const.triproom = v(REFLO) / (v(SENSE) / v(VDD))
option temp = 125
destroy all
let const.ok = 0
op
let const.ok = v(SENSE) gt 0.3
if const.ok eq 0
  echo "error: no operating point at 125 C"
  quit 1
end
let const.triphot = v(REFLO) / (v(SENSE) / v(VDD))

* FIGURES
setplot const
let k16 = ratio[16]
let trip16 = trip[16]
let trip0 = trip[0]
let trip31 = trip[31]
let step = 1e3 * (trip31 - trip0) / 31
let hyst = 1e3 * (triphys - trip16)
let slope = (1 / trip[24] - 1 / trip[8]) / 16
let fitted = 1 / (1 / trip[8] + slope * (vector(32) - 8))
let linearity = 1e3 * vecmax(abs(fitted - trip))
let spread = vector(3)
let spread[0] = tripcold
let spread[1] = triproom
let spread[2] = triphot
let drift = 1e3 * (vecmax(spread) - vecmin(spread))
echo "k16 = $&k16"
echo "reflo_v = $&reflo16"
echo "trip16_v = $&trip16"
echo "step_mv = $&step"
echo "trip0_v = $&trip0"
echo "trip31_v = $&trip31"
echo "linearity_mv = $&linearity"
echo "hyst_mv = $&hyst"
let zsense0 = zsense[0] / 1e3
let zreflo0 = zreflo[0] / 1e3
let zsense16 = zsense[16] / 1e3
let zreflo16 = zreflo[16] / 1e3
let zsense31 = zsense[31] / 1e3
let zreflo31 = zreflo[31] / 1e3
let dz = dzmax / 1e3
echo "zsense0_kohm = $&zsense0"
echo "zreflo0_kohm = $&zreflo0"
echo "zsense16_kohm = $&zsense16"
echo "zreflo16_kohm = $&zreflo16"
echo "zsense31_kohm = $&zsense31"
echo "zreflo31_kohm = $&zreflo31"
echo "dz_max_kohm = $&dz"
echo "dz_code = $&dzcode"
let tree0 = treesense / 1e3
let tree1 = treereflo / 1e3
echo "tree_sense_kohm = $&tree0"
echo "tree_reflo_kohm = $&tree1"
let tauus = 1e6 * tau
let tausenseus = 1e6 * tausense
echo "reflo_tau_us = $&tauus"
echo "sense_tau_us = $&tausenseus"
let loadmv = 1e3 * loadshift
echo "load_shift_mv = $&loadmv"
let iddua = 1e6 * idd
let irefua = 1e6 * iref
echo "idd_ua = $&iddua"
echo "iref_ua = $&irefua"
echo "trip16_cold_v = $&tripcold"
echo "trip16_room_v = $&triproom"
echo "trip16_hot_v = $&triphot"
echo "drift_mv = $&drift"
quit 0
.endc

.end
