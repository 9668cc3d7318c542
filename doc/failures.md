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

The planted fault that types the filter capacitor as 3.1 µm for 31 µm (τ falls a hundredfold) passed the dip row at every corner in the fault run of `signoff run`. OK never moves in a 100 ns dip. In a probed copy of the response deck at tt, a step down takes P low within about 0.3 µs, the summer pulls VCMP down, N falls too, and the latch holds until the pump has lifted VCMP enough to bring N up, about 1 µs later. A 100 ns dip ends long before that. The filter is therefore not what rejects the dip in this comparator. A second deglitch fault, the HOLD discharge gate typed as VDD, is caught by the dip row. The `glitch` testbench now dips to 1.50 V for 0.35 µs, long enough to take OK low at tt and ff_hot and shorter than the filter rejects, and its row catches the capacitor fault at both corners (NRST falls to 0 V in a patched copy, `signoff sim`, extracted core). A width of 0.4 µs was chosen first, against the filter of 1.1 µs. With the faster filter (rejection 0.75 µs at ff_hot) OK then stayed low for 0.65 µs at ff_hot, too close to the rejection, because OK stays low after VDD returns until the common-mode loop lifts N, so the width was cut to 0.35 µs (OK low for 0.54 µs at ff_hot and 0.31 µs at tt).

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

## Replica starved at ss_cold with REFLO at half of REF

With REFLO at 0.45 V the replica nfet sat 0.17 V under its threshold at ss and -40 °C and carried 34 nA against 7.7 µA at ff and 125 °C. Every bias, pump and loop current was a copy of it, so no common-mode loop held its phase margin over the spread, and the response, reset hold, start-up and function rows failed at ss_cold. REFLO was raised to 0.75 of REF (0.672 V) and the replica rebuilt as a long w=3 l=10 device. The `bias` testbench now prints a replica current of 0.31, 0.72 and 1.22 µA at ss_cold, tt and ff_hot.

## pfet current per micron changes with width

The first cut of the new first gates split a w=16 load into a w=15 source and a w=1 diode, meant to carry 1/16 of the current. At the operating point the w=1 pfet carried 3.3 times the current per micron of the w=15 one at tt and 6.7 times at ss_cold (single-device operating points at PBIAS), so the diode took 18% of the current and every ratio built on it was off. Every ratio in the comparator is now a count of identical units, a pfet of w=4 l=4 and an nfet of w=1 l=4.

## Bias slow to settle after a fast power-up

The gates of about thirty pfet units hang on PBIAS, and a 1 µs power-up leaves PBIAS near VDD. The replica alone took over 10 µs to pull it down at ss_cold, so VCMP and READY followed late. A start-up pull-down (BOOST) now holds PBIAS low until a mirrored unit shows the mirror working.

## Start-up pull-down never engaged

The mirror check node RDS is the drain of a pfet whose well is on VDD, and a fast power-up lifted it past the BOOST inverter's threshold before any current flowed, so BOOST stayed low. HOLD now clears RDS while VDD is low.

## Bias-ready rose with the end of the boost

READY first read the same node as BOOST. While PBIAS was pulled low the mirrored unit charged the node through both thresholds within a few ns, so the VCMP precharge had no time at the right bias. READY now comes from a second node, RDT, which charges from a unit copy only after BOOST has ended, on 0.13 pF.

## Bias-ready pull-down as strong as the unit it judges

A two-nfet stack of w=0.42 l=4 on REFLO, meant to take half of a pfet unit, took 1.05 units at tt (operating point of the stack against one unit at PBIAS), and READY never rose. The stack is now of l=8, which takes 0.46 to 0.63 of a unit over the corners.

## REFLO kicked by a fast power-up

A 1 µs power-up coupled VDD into REFLO through the pfet wells of the trim tree and through the channels of the summer nfets, whose gates are on VDD. With the 2 pF filter capacitor REFLO then took several microseconds to settle, and VCMP, which follows it, settled in 7.2 µs at tt in the `startup` testbench. The trees are now nfets alone (a pfet with its gate at VSS is off at 0.67 V on every corner) and the capacitor is 0.5 pF.

## VCMP precharged below its final value

The precharge copy of the replica (w=16 l=0.5 source into eight replica widths) left VCMP about 20 mV under REFLO at ss_cold, and the loop's upward slew is only a quarter of a diode current into the holding capacitor, so VCMP took 10 µs to arrive. The source is now w=32 l=0.5, which puts VCMP a little above REFLO, because the loop pulls down far faster than it pulls up. The holding capacitor went from 3.4 to 2.2 pF, which left the phase margin above 60° at every corner.

## Set waited for a weak common-mode loop

At VDD = 1.98 V the summer's resistance is low and the common-mode loop has only about 1 to 9 dB of DC gain, so VSUMN stayed near the threshold after VSUMP had crossed it, and a set, which needs N low, came several mV past the balance (a crossing width of up to 13 mV at the comparator's inputs in the `offset` testbench). Doubling the loop gain cut the phase margin to 47° and was reverted. N now reads high only at one and a half diode currents, so a set waits for N only on a real common-mode error, and the width fell to about 5 mV.

## Fast fall to just above the trip reset the latch

The trip search first brought VDD from 1.8 V to 8 mV above the expected trip in 2 µs. The fall kicked SUMP, SUMN and REFLO down together through the summer nfets' gates and the trim trees' gates, both buffers read low, and P low reset the latch with VDD still above the trip (probed copy of the search deck at tt, code 8). The summer gates now follow VDD through a low-pass of about 3 µs (bypassed during the precharge), and the replica's gate follows REFLO through two summer arms, so the threshold moves as SUMN does. A 2 µs fall that ends within a few mV of the trip can still reset the latch, so the trip search now comes down at 20 mV/µs and starts its fine ramp 20 mV above the coarse reading (40 mV if OK is already low there). A reset on a fast fall is the safe direction, and it is not a row of the specification.

## OK toggled on the slow hysteresis triangle

The switch of P's extra sink unit sat on the unit's source side. When OKB fell, its gate kicked the unit's source below VSS, the unit's current surged and P fell back across the latch threshold, so OK made up to 293 edges on one slope at ff_hot (`hyst` testbench, `hyst_edges` row). The switch now sits between P and the unit, and OK makes one edge a slope at every corner.

## Hysteresis above 50 mV at ff_hot

With the fast hysteresis of the comparator (9 to 17 mV at VDD, largest hot) on top of the 33.7 mV segment, the hysteresis row read 50.5 mV at ff_hot. The segment was cut from 2.33 to 1.83 units and the half unit moved into the lower string, so the trip at code 16 is unchanged, and the row reads 35.0 to 42.8 mV.

## Deglitch filter too fast with low passives

The crossing run of `deglitch_tb` at ss with low resistors and capacitors gave τ = 0.71 µs, and an OK pulse of 0.74 µs reached NRST. The filter resistor was lengthened by 12%, which gives τ = 0.79 µs there and 1.12 µs at tt, and the pulse is rejected.

## Fingers carried a different current than the schematic's devices

The first layout drew the precharge source and diode as four fingers each (w=8 and w=6 for the schematic's w=32 and w=24) and split the input halves and the replica into two w=1.5 l=10 devices. LVS merges parallel devices, but this PDK's current per micron changes with the finger width, by about +10% for the fingers and -8% for the halves at l=10 (operating points against the single devices). On the extracted core VCMP's precharge sat 12 mV above its final value and `cmfb_startup` read 9.7 µs at ss_cold. The large devices are now drawn as single devices, as in the schematic, and the halves are w=1.5 l=9.2 in the schematic and the layout, which carry what w=3 l=10 carried within 0.5% at tt, -2% at ss_cold and +4.5% at ff_hot.

## Wiring on P slowed the response

The first extraction put 97 fF of wiring on P (against 3 fF estimated), because every track ran to spines at the far edge of the cell and P's tracks lay beside N's over 100 µm. With 31 fF left after the first changes the response at ss_cold still read 3.52 µs against 2.41 µs on the schematic, and a schematic run with 20 fF added on P alone gave +0.43 µs. The coarse trip reading also lagged the trip by 13 to 15 mV, so the fine ramp of the trip search started below the trip; it now starts 20 mV above the coarse reading and twice that if OK is already low there. The layout now places each inner net's spine where its tracks are shortest, brings the ports to the left edge where the rows begin, puts P's latch buffer and the hysteresis switch beside the second gates, runs P on the track next to its row and lets the sink units share their diffusion, which left 19 fF and 3.13 µs. In the schematic, P's latch buffer became short with a w=0.84 l=0.15 pfet and a w=0.42 l=0.5 nfet, and the sink mirror's nfet units became w=0.5 l=4, which leaves 2.81 µs at ss_cold on the extracted core. Two other steps were tried and not kept: sink units of w=0.5 l=2 gave 2.79 µs but moved the trimmed trip by 9.5 mV from -40 to 125 °C at ss_cold through their output conductance, and a P buffer pfet of w=1.68 gave 2.97 µs.


## Loading measure named like its node

The first loading deck of the model testbench measured the averages of the nodes `dsense` and `dreflo` into vectors of the same names, and printed a loading of exactly 0 V at every temperature. The measures now have names of their own (`dsenseavg`, `drefloavg`), and the deck prints 4 µV at 27 °C and 50 µV at 125 °C at tt (`signoff sim signoff/shovane.toml model --corner tt`).

## Comparator deck too narrow for mismatch samples

The model's comparator deck first ramped its input from +10 to -10 mV about REFLO. In the first `make yield`, 9 of the 90 mismatch samples stopped with "OK is low before the ramp", so the +10 mV start had not set their latch. The samples run later with a wider ramp trip as far as 9.3 mV above REFLO (an offset of -9.3 mV), close to that start. In the mismatch samples the ramp now runs from +25 to -25 mV at the same rate, about eight offset sigmas either way, and every sample runs. The `model` testbench keeps ±10 mV, because the nominal core trips within 2 mV of REFLO.

## REFLO kicked and late after a fast power-up

At ff_hot REFLO reached 0.730 V 1 µs into the `startup` testbench against 0.662 V at rest, and at ss_cold only 0.537 V. The summer's and the replica filter's channels draw their charge from REFLO as their gates rise with VDD, and the trim tree passes REFLO only above about 1.3 V. Behind about 0.5 MΩ and an effective 2.6 pF (a 20 nA step into REFLO in a probed copy at ff_hot) it settled with about 1.5 µs, and VCMP, which rests near 1.5 REFLO - 0.5 SENSE, settled in 4.97 µs at ff_hot and 4.76 µs at ss_cold (extracted core). A larger REFLO capacitor helped ff_hot and hurt ss_cold (1 pF gave 2.69 and 6.38 µs in probed copies). A string of 24 units from REF, switched onto REFLO for about 2 µs after a fast rise of VDD, now holds REFLO at its value through the kick, and draws nothing outside that window.

## READY came before the first gates had settled

With REFLO fast, READY rose about 5 µs into the `startup` testbench at ss_cold, while the first gates' outputs AP and AN were still slewing down from VDD. The loop read them as a low common mode, pushed VCMP 14 mV above its final value, and the testbench read 7.8 µs (probed copy, extracted core). Tying AP and AN to PBIAS during the precharge loaded PBIAS and delayed READY at every corner (3.9 to 4.1 µs at tt), and was not kept. The READY timer capacitor went from 0.13 to 0.2 pF, and the precharge source from w=32 to w=28, which puts VCMP a few mV above its final value at ss_cold. The testbench reads 3.89, 1.96 and 2.39 µs at tt, ss_cold and ff_hot. A 10 µm square timer capacitor failed the metal4 wide-spacing rule beside a spine, so it is drawn 8 by 12.5 µm.

## Start-up at ss with low passives (open)

The READY timer is a MIM capacitor, which follows the kit's capacitor corner, while the first gates slew on their own device capacitance. At the crossing corner ss, -40 °C, 1.62 V with low resistors and capacitors, READY again comes before AP and AN have settled, and the `startup` testbench reads 8.79 µs against 5 µs (`signoff sim` of `startup` with the crossing corners of `benches/crossings.toml`, extracted core). Before the start-up divider and the larger timer, the same run read 7.44 µs there and 6.22 µs at ss, -40 °C, 1.5 V (now 1.85 µs). In probed copies a timer capacitor of 9 by 9 µm took ss_cold to 8.6 µs and one of 11 by 11 µm took tt to 4.8 µs, so the timer sits in a narrow window. A READY that waits for AP and AN themselves, or a precharge level that follows SENSE as the loop's rest point does, would remove the dependence. Neither has been built, and the sign-off corners are met. NRST stays low through that start: `ramp_fast` at the same crossing corner reads a highest NRST of 2.1e-5 V up to the rising trip. With every block drawn and the hold-off's 1.8 pF reservoir, the same two runs read 8.69 µs and 6.1e-3 V (`signoff sim` of `startup` and `ramp_fast` at that corner, with the crossing corners added to `signoff/shovane.toml`).

## Deglitch filter spread with the MIM corner (open)

The response read 2.81 µs at ss_cold, where P falls after 1.29 µs and OK after 1.39 µs, against the project's target of 2.4 µs. The filter's delay and its rejection are the same RC discharge to the Schmitt trigger's falling threshold, so the delay at ss_cold with high passives is the shortest rejection (ss, -40 °C with low passives) times the spread of res_high_po times that of the MIM capacitor, 1.81 in `deglitch_tb`. A rejection of 0.6 µs then leaves at least 1.09 µs of filter delay at ss_cold, and the response cannot reach 2.4 µs without a faster comparator there. Three attempts were recorded (`signoff sim signoff/shovane.toml response`, extracted core):

- 0.52 MΩ on 1.9 pF of MIM: 2.81 µs at ss_cold, shortest rejection 0.78 µs.
- 0.15 MΩ on a pfet in accumulation of about 5 pF, whose spread follows the gate oxide (about ±3.6%) and not the MIM corner: 2.33 µs, shortest rejection 0.66 µs, ratio 1.43. Withdrawn, because the specification makes the filter a res_high_po and cap_mim_m3_1 RC (next entry).
- 0.42 MΩ on 1.9 pF of MIM, sized for the 0.6 µs rejection: 1.75, 2.54 and 1.45 µs at tt, ss_cold and ff_hot, shortest rejection 0.64 µs. This is the design, and 2.54 µs is the best figure within the specification. The locked 3 µs is met.

## Filter capacitor outside the block's specification

The pfet capacitor of the second attempt above met the response target and passed every row, but the specification names the deglitch filter's parts (res_high_po and cap_mim_m3_1), and no row checks what a capacitor is made of. It was found by reading the change against the specification, and the filter is a MIM capacitor again. The comparator's MOS holding capacitor is the one that the specification asks for, and the pfet capacitor of refdiv's start-up window sits in a block whose capacitors the specification does not name, so both stay.

## Model read under the macro and spread too narrow

The model read the trimmed trip 0.28 to 0.51 mV under the whole macro, and its untrimmed σ at code 16 was 6.1, 5.8 and 6.4 mV against 8.1, 6.0 and 9.75 mV from the `untrimmed` testbench. Its loading deck held SENSE equal to REFLO, where the summer draws no differential current, and its comparator deck drove both inputs stiffly. At the trip the input difference is the comparator's own offset, and the summer arms draw it through the taps' 0.57 MΩ, which moves the trip by about 0.145 of the offset. The loading was also drawn on another comparator than the offset, so the two added in squares although they move together (correlation 0.99997 over 30 samples at tt). The comparator deck now drives each input through its tap's simulated Thevenin resistance and reads the offset and the loading on the same comparator. The model agrees with the macro within 0.038, 0.045 and 0.026 mV at tt, ss_cold and ff_hot (`signoff sim signoff/shovane.toml model`, extracted core), and its untrimmed spread is compared at each corner's own temperature, where the `untrimmed` testbench runs. At 30 samples each, the model's untrimmed σ at the corner's temperature read 7.63, 6.32 and 8.81 mV against the macro's 9.43, 7.56 and 11.0 mV, 16% to 20% under, which misses the project's target of 15%. Thirty samples give each σ to about ±13%, so both were run again on 100 samples (`make yield`, and `signoff sim signoff/shovane.toml untrimmed --samples 100` at each corner): the model reads 8.37, 6.81 and 9.72 mV and the macro 8.66, 6.98 and 10.06 mV, 2.4% to 3.4% under. The macro's first 30 samples are those of the 30-sample run, so the gap at 30 samples was the scatter of two small sample sets. `make yield` now draws on 100 samples.

## Model agreement read as a missing unit prefix

With the model within a few tens of µV of the macro, `signoff` read the `model` row's 0.042 mV against its 5 mV limit as a figure printed in the wrong unit and marked the row not measured. The figure is in mV, with the model's and the macro's trips printed beside it, so the `model` testbench lists it in `as_printed`.

## Divider unit that the PDK cannot draw

The divider's and refdiv's unit was res_high_po w=1 l=38, and the PDK's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 µm. Every unit of both strings, the ladders, the arms and the start-up string moved to w=0.69 l=25.9, which gives 12.44 kΩ against 12.43 kΩ at 27 °C (ngspice operating point of one unit of each), so every ratio is kept. The unit's body mismatch rises from 0.58% to 0.84%, and the untrimmed trip at code 16 moved from -25.9 to +30.7 mV to -26.1 to +30.8 mV (30 samples, tt, `signoff run signoff/shovane.toml` with the new unit in the schematic divider and refdiv), because the comparator's offset sets most of that spread. In `make yield` the divider's share of the untrimmed σ rose from 0.49 to 0.67 mV and refdiv's from 0.23 to 0.38 mV, and the trimmed trip's 99.7th percentile with jitter is 8.11, 7.42 and 7.59 mV at tt, ss_cold and ff_hot with every block drawn.

## Speed-up capacitor scaled with the unit

The smaller unit halves the string's poly capacitance, so the speed-up capacitor across the upper string was first halved with it, to 0.25 pF. On the schematic blocks the response then read 2.68 µs at ss_cold (2.54 µs before), and the `glitch` testbench's dip no longer took OK low at tt, which missed the `glitch_reaches_ok` row (0 µs against 0.1 µs, `signoff run signoff/shovane.toml`). The capacitor went back to 0.5 pF, above the string's own capacitance, so SENSE leads a fast fall of VDD. The response read 2.47 µs at ss_cold and OK stayed low for 0.50 and 0.62 µs at tt and ff_hot in the same dip (`signoff sim` of `response` and `glitch`, schematic divider and refdiv, extracted deglitch and holdoff).

## Filter capacitor larger than the generator draws

The deglitch filter's MIM capacitor was one device of 31 by 31 µm, and the generator draws MIM sides of 30 µm at most. It is two units of 15.95 by 30 µm, the split with the least perimeter, whose sum is 1.944 pF against 1.942 pF (ngspice `.ac` of both at tt, within 0.4% with high and low capacitors).

## Snake resistors extracted short

The hold-off's 110 µm resistor drawn as a snake of two 55 µm segments extracted at 105.97 µm, 3.7% short, because Magic's snake is not nx times the generator's length. Each snake's segment length is set from a trial extraction, so the three resistors extract within 0.03% of the schematic.

## Spines over the resistor bodies

With the hold-off's resistors as generated, their ends at the bottom, the DET, RS and RV spines ran about 57 µm over the resistor bodies. The resistor row is turned over, with its channel above it and its cells top-aligned, so that every end lies just under the channel and no spine crosses a body.

## Via enclosure on the tree's pins

The first divider layout ended its metal2 stubs at the via centre on the device pins, which gave 226 metal2 enclosure errors in the KLayout deck and 1,043 in Magic's rules. Each pin now has a metal2 pad, as in the comparator.

## Resistor implant missing from the second cell

The divider and refdiv share one generated unit cell. Magic left the resistor implant layer out of the second GDS that it wrote with that cell, so refdiv's units extracted as res_generic_po and LVS failed. Each device cell is read back from its file before each write.

## Latch-up spacing on the window capacitor

The corners of refdiv's 16 by 16 µm pfet capacitor were more than 15 µm from its only n-tap (LU.3). A second n-tap stands on its far side.

## Circuit faults on a drawn block

Once the deglitch filter is simulated from its extraction, a fault that patches only its schematic no longer reaches the testbenches and breaks its LVS instead. The filter capacitor fault now types the slip (3.0 for 30 µm in the units' length) in the schematic and in the layout script drawn from it, and the glitch row catches it on the extraction. The discharge fault typed the discharge gate as VDD, which leaves the cell's HOLD pin with no device to draw, so it moved to the top level, where the deglitch filter's HOLD pin is wired to VDD. The dip row catches it.

## Start-up slower with the taps extracted (open)

With the divider and refdiv as schematics, and the other three blocks extracted, VCMP settled 3.83 µs after a 1 µs power-up at tt (`signoff run signoff/shovane.toml`). With all five blocks extracted it takes 4.08 µs, which meets the 5 µs limit but not the project's own target of 4 µs. The extracted strings and trees carry 0.6 and 0.8 pF of wiring (`divider.wiring_fF` and `refdiv.wiring_fF`), which slows SENSE and REFLO behind their 0.5 MΩ, but no probed run has traced which node sets the extra 0.25 µs. The READY timer sits in a narrow window (the entry on start-up at ss with low passives), and it was not moved.

## Brown-outs falling in 1 to 5 µs at ss_cold

The `deepdrop` testbench drops VDD in 100 ns, which kicks the hold-off's reservoir, and no other testbench took VDD below 1 V at a slower rate. The `deepfall` testbench adds falls of 1, 2 and 5 µs from 1.8 V to 1.3, 1.1, 0.9 and 0.7 V, and a 1 µs fall to 0.6 V with a 1 µs return. On the hold-off as it was, three of its checkpoints were wrong at ss_cold (NRST at 0.77 and 0.75 V 10 and 19 µs after a 2 µs fall reached 0.7 V, and 0.71 V 10 µs after a 5 µs fall), none at tt and ff_hot, and five at ss, -40 °C with low passives, where NRST also reached 1.25 V on the return (`signoff sim` of `deepfall`, extracted blocks, that crossing corner added to `signoff/shovane.toml`). RV lagged VDD by about 0.2 µs, so only a fall much faster than that drove xmld past its threshold. A slower fall left xmld near its threshold, where it carries nanoamps at 0.7 V and -40 °C, while xcx pulled X down with the falling VDD, so X and HOLD rose tens of µs after VDD had settled.

Three changes were tried first, in probed decks with the schematic hold-off, the extracted deglitch filter and OK held at VDD:

- The reservoir alone at 1.8 pF. Falls to 0.7 V in 1 to 200 µs raised HOLD before VDD reached 0.7 V at tt, ss_cold, ff_hot and ss with low passives, but a dip from 1.70 to 1.40 V set HOLD after 0.2 µs at ss_cold and 0.1 µs with low passives, where the hold-off had held for 3 µs. That would have cut the macro's transient immunity at 1.40 V below the comparator's own.
- A res_high_po pull-up of 5 to 20 MΩ on X in place of xcx. The resistor's own capacitance made X a slow RC line, so with 10 and 20 MΩ HOLD rose 4 to 28 µs after falls of 0.1 to 5 µs reached 0.7 V at ss_cold, and with 5 MΩ the release at ss with low passives rose to 1.51 V, over the 1.5 V limit.
- A longer xmld (l = 0.5 to 2 µm) to bound the lift in a dip. HOLD then no longer rose on a slow ramp down at ss_cold, because the falling threshold rests on xmld.

The reservoir is now 1.8 pF, and DET carries 0.2 pF, which gives DET about a third of RV's time constant as both follow a falling VDD. Through a fall xmld is driven well past its threshold, while a dip of a few hundred ns leaves DET, and so the read gate, near its level. In the same probed decks, falls to 0.7 V in 1 to 100 µs raise HOLD before VDD reaches 0.7 V at those four corners, NRST is under 0.2 V within 3.4 µs of a 0.1 µs fall reaching 0.7 V, and dips from 1.70 to 1.40 V of up to 1 µs leave HOLD low. HOLD's falling threshold on the slow ramp of `bias` rose by up to 31 mV (1.143 V at ss_cold), and its release in `holdoff` moved by under 1 mV. `deepfall` makes no error at tt, ss_cold, ff_hot and ss with low passives (`signoff sim`, extracted blocks), and its rows `brownout_falls` and `brownout_return` stand in `signoff/shovane.toml`. A copy of the testbench with the fall to 0.6 V made in 0.1 µs read a highest NRST of 1.0 mV on the return at ss with low passives and 0.86 mV at ss_cold. `make glitch` reads the same tolerated dips as before. The cell grew from 5,834 to 9,344 µm².
