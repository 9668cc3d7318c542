Divider and refdiv testbench

* SUPPLIES AND REFERENCE
* The tap ratio is measured at the nominal trip, so VDD is held at 1.62 V at
* every corner and stepped to 1.8 V only for the supply current.
vvdd VDD 0 dc {1.62 + 0}
vrefsrc refsrc 0 dc {0.9 + 0}
rref refsrc REF 10k

* TRIM CODE
* The control block overrides the DC levels for each code of its sweep.
.param code = 16
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16)}
vtrim0 TRIM0 0 dc {1.62 * bit0} pwl(0 0 1n {1.62 * bit0})
vtrim1 TRIM1 0 dc {1.62 * bit1} pwl(0 0 1n {1.62 * bit1})
vtrim2 TRIM2 0 dc {1.62 * bit2} pwl(0 0 1n {1.62 * bit2})
vtrim3 TRIM3 0 dc {1.62 * bit3} pwl(0 0 1n {1.62 * bit3})
vtrim4 TRIM4 0 dc {1.62 * bit4} pwl(0 0 1n {1.62 * bit4})

* HYSTERESIS SWITCH
* Open by default, 1.5 kOhm when closed.
rswitch HYS 0 1e12

* IMPEDANCE PROBES
* Zero at DC, 1 A at 1 Hz, so the AC node voltage is the Thevenin impedance.
izsense 0 SENSE dc 0 ac 1
izreflo 0 REFLO dc 0 ac 1

xdivider VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS SENSE divider
xrefdiv REF VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFLO refdiv

.save v(SENSE) v(REFLO) v(REF) v(VDD) i(vvdd) i(vrefsrc)

.control
set num_threads=1
setplot const
let supply = 1.62
let load = 50e-9
let trip = vector(32)
let ratio = vector(32)
let dzmax = 0
let loadshift = 0
let zs0 = 0
let zr0 = 0
let zs31 = 0
let zr31 = 0
let zs16 = 0
let zr16 = 0
let reflo16 = 0
let iref = 0
let triphys = 0
let idd = 0
let tripcold = 0
let triproom = 0
let triphot = 0

* CODE SWEEP
let code = 0
while const.code < 32
  let level0 = const.supply * (const.code - 2 * floor(const.code / 2))
  let level1 = const.supply * (floor(const.code / 2) - 2 * floor(const.code / 4))
  let level2 = const.supply * (floor(const.code / 4) - 2 * floor(const.code / 8))
  let level3 = const.supply * (floor(const.code / 8) - 2 * floor(const.code / 16))
  let level4 = const.supply * floor(const.code / 16)
  alter vtrim0 dc = $&const.level0
  alter vtrim1 dc = $&const.level1
  alter vtrim2 dc = $&const.level2
  alter vtrim3 dc = $&const.level3
  alter vtrim4 dc = $&const.level4
  op
  if v(SENSE) < 0.3
    echo "error: no operating point at code $&const.code"
    quit 1
  end
  let const.ratio[const.code] = v(SENSE) / v(VDD)
  let const.trip[const.code] = v(REFLO) / const.ratio[const.code]
  * impedances at the listed codes
  let listed = (const.code eq 0) + (const.code eq 1) + (const.code eq 8) + (const.code eq 15) + (const.code eq 16) + (const.code eq 17) + (const.code eq 24) + (const.code eq 30) + (const.code eq 31)
  if listed > 0
    ac lin 1 1 1
    let zs = real(v(SENSE))
    let zr = real(v(REFLO))
    if abs(zs - zr) > const.dzmax
      let const.dzmax = abs(zs - zr)
    end
    if const.code eq 0
      let const.zs0 = zs
      let const.zr0 = zr
    end
    if const.code eq 16
      let const.zs16 = zs
      let const.zr16 = zr
    end
    if const.code eq 31
      let const.zs31 = zs
      let const.zr31 = zr
    end
    * summer load on both inputs
    alter izsense dc = -$&const.load
    alter izreflo dc = -$&const.load
    op
    let loaded = v(REFLO) / const.ratio[const.code] + (const.supply - v(SENSE) / const.ratio[const.code])
    if abs(loaded - const.trip[const.code]) > const.loadshift
      let const.loadshift = abs(loaded - const.trip[const.code])
    end
    alter izsense dc = 0
    alter izreflo dc = 0
  end
  let const.code = const.code + 1
end

* HYSTERESIS AND CURRENTS AT CODE 16
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 1.62
op
let const.reflo16 = v(REFLO)
let const.iref = (0.9 - v(REF)) / 10e3
alter rswitch = 1.5e3
op
let const.triphys = v(REFLO) / (v(SENSE) / v(VDD))
alter rswitch = 1e12
alter vvdd dc = 1.8
alter vtrim4 dc = 1.8
op
let const.idd = -i(vvdd)
alter vvdd dc = 1.62
alter vtrim4 dc = 1.62

* TEMPERATURE AT CODE 16
option temp = -40
op
let const.tripcold = v(REFLO) / (v(SENSE) / v(VDD))
option temp = 27
op
let const.triproom = v(REFLO) / (v(SENSE) / v(VDD))
option temp = 125
op
let const.triphot = v(REFLO) / (v(SENSE) / v(VDD))

* FIGURES
setplot const
if trip[16] < 1.4 or trip[16] > 1.9 or zs16 <= 0 or zr16 <= 0 or idd <= 0
  echo "error: code 16 operating point or impedance missing"
  quit 1
end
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
echo "hyst_mv = $&hyst"
let zsense = zs16 / 1e3
let zreflo = zr16 / 1e3
let zsense0 = zs0 / 1e3
let zreflo0 = zr0 / 1e3
let zsense31 = zs31 / 1e3
let zreflo31 = zr31 / 1e3
let dz = dzmax / 1e3
echo "zsense_kohm = $&zsense"
echo "zreflo_kohm = $&zreflo"
echo "zsense0_kohm = $&zsense0"
echo "zreflo0_kohm = $&zreflo0"
echo "zsense31_kohm = $&zsense31"
echo "zreflo31_kohm = $&zreflo31"
echo "dz_max_kohm = $&dz"
let loadmv = 1e3 * loadshift
echo "load_shift_mv = $&loadmv"
echo "linearity_mv = $&linearity"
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
