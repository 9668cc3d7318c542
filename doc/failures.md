# Design failures

Each entry gives what went wrong, why, and what was changed. Every figure is from the schematic. Each names the bench that made it, run at one corner with `signoff sim`, in a whole `signoff run`, or, where it says so, as a copy of a bench deck with extra probes, run with plain ngspice and the kit's start-up file.

## Trip search too slow, or moved by the time step

The first trim bench ran the whole slow ramp with a 20 ns maximum step and took too long for CI, and a coarser step moved the trip by several mV. Each trip is now searched with a coarse ramp first and then a slow fine ramp around it, slow enough that the comparator's delay adds less than 0.5 mV.

## HOLD crossing at t = 0 on the ramp bench

The ramp bench first looked for HOLD's release from t = 0, where HOLD and VDD/2 are both 0 V and meet. The search now starts at 5 µs.

## Loading bench variable clash

The loading deck's temperature loop variable clashed with ngspice's `temp` option, and the deck did not run as written. The variable is now `tc`, and the deck prints the SENSE and REFLO parts of the error separately.

## Balance resistor raised the loading error

The series balance resistor between the TG tree and SENSE was meant to match SENSE's impedance to REFLO's. In this comparator VCMP settles near REFLO, so REFLO carries far less summer current than SENSE, and the resistor only added impedance where the current flows. It was removed and the divider unit cut to about 8.2 kΩ (6 µA in the string), which took the loading bench's drift at tt from 6.7 to 5.0 mV. Later runs of the loading bench showed that VCMP's resting error of a few mV, through REFLO's 0.6 to 0.8 MΩ, now sets most of the drift. The row is still missed and is listed in `signoff/pending`.

## Comparator bias rested at zero current

On a slow VDD ramp the replica, its cascode and the cascode bias found their zero-current state (CASC low, PBIAS at VDD) and VCMP never settled. A start-up branch (`xstpu`, `xstsense`, `xstinj`) lifts CASC while it is low and turns itself off once the replica conducts. The startup bench at tt went from 11.6 to 7.3 µs.

## Fatal model error at the slow corner

Every ss_cold run of the whole macro stopped with "Fatal: Pclm not positive". The nfet and pfet bins for w = 0.42 µm and l = 20 µm give a negative channel-length-modulation parameter at ss. The four long devices of the comparator (`xstpu`, `xdisw`, `xchgw`, `xchgw2`) were widened to 0.5 µm, which falls in a bin that is well behaved at every corner.

## A limit cycle on N set the latch at tt (open)

With the macro resting below its trip, the CM loop holds buffer N at its decision level, and N swings rail to rail at about 0.7 MHz while P stays low. In the hyst bench at tt (`signoff run`) the latch set at VDD = 1.54 V and the row read -75 mV. The drain capacitance of N's sink kicks NBIAS, P's sink loses its current for a few ns, and P rises. Holding NBIAS and PBIAS to their rails with 0.8 pF each kept P below 26 mV in a probed copy of that deck and gave 39 mV in the hyst bench at tt, but in the ramp bench at ss_cold OK never fell again, where those lines carry nanoamps, so it was reverted. With the REFLO capacitor below, the hyst bench at tt reads 38.5 mV, which only means that this run no longer lands on the glitch. The hazard stays with the CM loop problem below.

## REFLO followed VDD steps

In a probed copy of the response deck at tt, REFLO fell from 0.448 to 0.391 V in the dip from 1.70 to 1.50 V and to 0.405 V at the step to 1.55 V, and took about 2 µs to come back within 5 mV through its 0.6 to 0.8 MΩ source impedance. The pfet wells and the on gates of refdiv's TG tree sit on VDD and couple a quarter of every fast step into REFLO. For the first half microsecond after a brown-out step the comparator saw SENSE above REFLO. A 2 pF capacitor from REFLO to VSS holds it within about 1% of the step, and the response bench at tt went from 2.76 to 2.11 µs. REFLO now settles with a time constant of 1.2 to 1.7 µs at power-up, which moved the startup bench at ff_hot from 4.76 to 5.36 µs. With 1 pF the startup bench at ff_hot stayed at 3.0 µs, but the function bench at ss_cold made 7 errors against 2, and the hyst bench at ff_hot caught a false set, so 2 pF stays.

## The dip row does not see the deglitch filter

The planted fault that types the filter capacitor as 3.1 µm for 31 µm (τ falls a hundredfold) passed the dip row at every corner in the fault run of `signoff run`. OK never moves in a 100 ns dip. In a probed copy of the response deck at tt, a step down takes P low within about 0.3 µs, the summer pulls VCMP down, N falls too, and the latch holds until the pump has lifted VCMP enough to bring N up, about 1 µs later. A 100 ns dip ends long before that. The filter is therefore not what rejects the dip in this comparator. The capacitor fault stays in the configuration and is listed in `signoff/pending`. A second deglitch fault, the HOLD discharge gate typed as VDD, is caught by the dip row.

## CM loop phase margin and limit cycle

In the cmfb bench the bang-bang pump with weak hold devices gives a linearised loop of 27° at tt and 1.5 V and negative margins at ff_hot, and N limit-cycles at balance. Three changes were tried and reverted, because each broke a row that the baseline met:

1. A stronger hold pump (1/25 of the replica current) and 0.9 pF on VCMP. Phase margin 13.9° and 37.9° at tt, startup bench 5.9 µs, loading bench 5.4 mV.
2. Extra capacitance on AN (0.5 and 2 pF). Phase margin 8.7° and -2.1° at tt and 1.5 V.
3. A proportional pump from current copies of the N buffer, OK-gated trickle currents and 6 pF on AN (then a 4 pF Miller capacitor from AN to SUMN). Phase margin 84° and 83° at tt and 91° and 96° at ss_cold, but 113° and -34° at ff_hot, where the replica current is about 4.3 µA against 10 nA at ss_cold. At tt the function bench then made 5 errors and the hyst bench read 53 mV.

The replica current spreads about 400 times over the corners, because the replica nfet runs at VGS = 0.45 V, in deep subthreshold at ss_cold. Every pump and gate current is a copy of it, so the loop's unity-gain frequency spreads about as much. The rows `cmfb_stability`, `cmfb_startup` and `loading` stay in `signoff/pending`.

## Slow corner starved (open)

At ss_cold the replica carries about 10 nA and the pump about 0.1 nA. In the whole `signoff run` the response bench takes 6.0 µs, the ramp bench sees NRST at 1.67 V inside the hold window, and the function bench makes 2 errors (a release at 1.53 V on power-up, and NRST still high 5 µs into the brown-out). Before the REFLO capacitor these were 6.6 µs and 7 errors. Nothing here is fixed yet. The cmfb bench at ss_cold and 1.5 V prints the summer's highest node and VCMP, which bound how far the inputs' common mode can rise to give the replica more current.

## Debug runs disagreed with the sign-off runs

A deck copied out of a run folder and run with plain `ngspice` gave 39 mV of hysteresis where the sign-off run of the same deck gave -75 mV. The sign-off runs read the kit's ngspice start-up file, which sets HSPICE compatibility (`ngbehavior=hsa`). A copy of that file as `.spiceinit` in the debug folder reproduces the sign-off figures.
