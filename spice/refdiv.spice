.subckt refdiv REF VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFLO

* Every resistor is the same res_high_po unit (w=1 l=100, about 32.9 kOhm), so
* the 2:1 ratio is free of temperature coefficient. The unit is four times
* divider's, because REF must see at least 2 MOhm. In the comparator VCMP settles
* near REFLO, so REFLO carries only the summer current of VCMP's resting error.
* That error, a few mV over codes and temperature, still sets most of the loading
* drift through REFLO's higher impedance.

* 2:1 DIVIDER, 2.1 MOHM FROM REF
xupper1 REF ref1 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit, 64 in all keep 2 MOhm on REF
xupper2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper3 ref2 ref3 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper4 ref3 ref4 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper5 ref4 ref5 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper6 ref5 ref6 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper7 ref6 ref7 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper8 ref7 ref8 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper9 ref8 ref9 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper10 ref9 ref10 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper11 ref10 ref11 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper12 ref11 ref12 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper13 ref12 ref13 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper14 ref13 ref14 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper15 ref14 ref15 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper16 ref15 ref16 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper17 ref16 ref17 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper18 ref17 ref18 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper19 ref18 ref19 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper20 ref19 ref20 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper21 ref20 ref21 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper22 ref21 ref22 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper23 ref22 ref23 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper24 ref23 ref24 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper25 ref24 ref25 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper26 ref25 ref26 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper27 ref26 ref27 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper28 ref27 ref28 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper29 ref28 ref29 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper30 ref29 ref30 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper31 ref30 ref31 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xupper32 ref31 middle VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower1 middle gnd1 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit, equal to the upper half
xlower2 gnd1 gnd2 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower3 gnd2 gnd3 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower4 gnd3 gnd4 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower5 gnd4 gnd5 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower6 gnd5 gnd6 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower7 gnd6 gnd7 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower8 gnd7 gnd8 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower9 gnd8 gnd9 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower10 gnd9 gnd10 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower11 gnd10 gnd11 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower12 gnd11 gnd12 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower13 gnd12 gnd13 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower14 gnd13 gnd14 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower15 gnd14 gnd15 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower16 gnd15 gnd16 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower17 gnd16 gnd17 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower18 gnd17 gnd18 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower19 gnd18 gnd19 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower20 gnd19 gnd20 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower21 gnd20 gnd21 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower22 gnd21 gnd22 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower23 gnd22 gnd23 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower24 gnd23 gnd24 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower25 gnd24 gnd25 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower26 gnd25 gnd26 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower27 gnd26 gnd27 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower28 gnd27 gnd28 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower29 gnd28 gnd29 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower30 gnd29 gnd30 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower31 gnd30 gnd31 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xlower32 gnd31 VSS VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit

* REPLICA ARMS
* The replica ladder carries no current, so REFLO stays at REF/2 at every code
* and the reciprocal of the trip stays linear in the code. It hangs from the
* midpoint through arms of 1.33 and 4.5 units, close to the ratio of the lower
* and upper strings of divider, so REFLO's impedance changes with the code
* in the same proportion as SENSE's.
xbottomarm1 middle arm_a VSS sky130_fd_pr__res_high_po w=1 l=100 $ 1.33 units to the ladder bottom
xbottomarm2 arm_a lad0 VSS sky130_fd_pr__res_high_po w=1 l=100 $ third unit
xbottomarm3 arm_a lad0 VSS sky130_fd_pr__res_high_po w=1 l=100 $ third unit
xbottomarm4 arm_a lad0 VSS sky130_fd_pr__res_high_po w=1 l=100 $ third unit
xtoparm1 middle arm_b1 VSS sky130_fd_pr__res_high_po w=1 l=100 $ 4.5 units to the ladder top
xtoparm2 arm_b1 arm_b2 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xtoparm3 arm_b2 arm_b3 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xtoparm4 arm_b3 arm_b4 VSS sky130_fd_pr__res_high_po w=1 l=100 $ unit
xtoparm5 arm_b4 lad32 VSS sky130_fd_pr__res_high_po w=1 l=100 $ half unit
xtoparm6 arm_b4 lad32 VSS sky130_fd_pr__res_high_po w=1 l=100 $ half unit

* TRIM LADDER AND TAP SELECTOR, generated by spice/gen_trim_tree.py

* ladder across one unit
xladder32 lad32 lad31 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder31 lad31 lad30 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder30 lad30 lad29 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder29 lad29 lad28 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder28 lad28 lad27 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder27 lad27 lad26 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder26 lad26 lad25 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder25 lad25 lad24 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder24 lad24 lad23 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder23 lad23 lad22 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder22 lad22 lad21 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder21 lad21 lad20 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder20 lad20 lad19 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder19 lad19 lad18 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder18 lad18 lad17 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder17 lad17 lad16 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder16 lad16 lad15 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder15 lad15 lad14 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder14 lad14 lad13 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder13 lad13 lad12 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder12 lad12 lad11 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder11 lad11 lad10 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder10 lad10 lad9 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder9 lad9 lad8 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder8 lad8 lad7 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder7 lad7 lad6 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder6 lad6 lad5 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder5 lad5 lad4 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder4 lad4 lad3 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder3 lad3 lad2 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder2 lad2 lad1 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xladder1 lad1 lad0 VSS sky130_fd_pr__res_high_po w=1 l=100 $ ladder unit, one code
xshunt lad32 lad0 VSS sky130_fd_pr__res_high_po w=1 l=100 $ string unit the ladder spans

* complements
xinverter0n trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive, minimum
xinverter0p trim0_b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive, minimum
xinverter1n trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive, minimum
xinverter1p trim1_b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive, minimum
xinverter2n trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive, minimum
xinverter2p trim2_b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive, minimum
xinverter3n trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive, minimum
xinverter3p trim3_b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive, minimum
xinverter4n trim4_b TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static gate drive, minimum
xinverter4p trim4_b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate drive, minimum

* level 1, TRIM0
xpass1_0n lad32 trim0_b sel1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_0p lad32 TRIM0 sel1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_1n lad31 TRIM0 sel1_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_1p lad31 trim0_b sel1_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_2n lad30 trim0_b sel1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_2p lad30 TRIM0 sel1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_3n lad29 TRIM0 sel1_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_3p lad29 trim0_b sel1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_4n lad28 trim0_b sel1_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_4p lad28 TRIM0 sel1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_5n lad27 TRIM0 sel1_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_5p lad27 trim0_b sel1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_6n lad26 trim0_b sel1_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_6p lad26 TRIM0 sel1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_7n lad25 TRIM0 sel1_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_7p lad25 trim0_b sel1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_8n lad24 trim0_b sel1_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_8p lad24 TRIM0 sel1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_9n lad23 TRIM0 sel1_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_9p lad23 trim0_b sel1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_10n lad22 trim0_b sel1_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_10p lad22 TRIM0 sel1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_11n lad21 TRIM0 sel1_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_11p lad21 trim0_b sel1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_12n lad20 trim0_b sel1_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_12p lad20 TRIM0 sel1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_13n lad19 TRIM0 sel1_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_13p lad19 trim0_b sel1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_14n lad18 trim0_b sel1_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_14p lad18 TRIM0 sel1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_15n lad17 TRIM0 sel1_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_15p lad17 trim0_b sel1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_16n lad16 trim0_b sel1_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_16p lad16 TRIM0 sel1_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_17n lad15 TRIM0 sel1_8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_17p lad15 trim0_b sel1_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_18n lad14 trim0_b sel1_9 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_18p lad14 TRIM0 sel1_9 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_19n lad13 TRIM0 sel1_9 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_19p lad13 trim0_b sel1_9 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_20n lad12 trim0_b sel1_10 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_20p lad12 TRIM0 sel1_10 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_21n lad11 TRIM0 sel1_10 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_21p lad11 trim0_b sel1_10 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_22n lad10 trim0_b sel1_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_22p lad10 TRIM0 sel1_11 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_23n lad9 TRIM0 sel1_11 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_23p lad9 trim0_b sel1_11 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_24n lad8 trim0_b sel1_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_24p lad8 TRIM0 sel1_12 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_25n lad7 TRIM0 sel1_12 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_25p lad7 trim0_b sel1_12 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_26n lad6 trim0_b sel1_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_26p lad6 TRIM0 sel1_13 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_27n lad5 TRIM0 sel1_13 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_27p lad5 trim0_b sel1_13 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_28n lad4 trim0_b sel1_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_28p lad4 TRIM0 sel1_14 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_29n lad3 TRIM0 sel1_14 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_29p lad3 trim0_b sel1_14 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_30n lad2 trim0_b sel1_15 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_30p lad2 TRIM0 sel1_15 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass1_31n lad1 TRIM0 sel1_15 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass1_31p lad1 trim0_b sel1_15 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot

* level 2, TRIM1
xpass2_0n sel1_0 trim1_b sel2_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_0p sel1_0 TRIM1 sel2_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_1n sel1_1 TRIM1 sel2_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_1p sel1_1 trim1_b sel2_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_2n sel1_2 trim1_b sel2_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_2p sel1_2 TRIM1 sel2_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_3n sel1_3 TRIM1 sel2_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_3p sel1_3 trim1_b sel2_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_4n sel1_4 trim1_b sel2_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_4p sel1_4 TRIM1 sel2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_5n sel1_5 TRIM1 sel2_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_5p sel1_5 trim1_b sel2_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_6n sel1_6 trim1_b sel2_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_6p sel1_6 TRIM1 sel2_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_7n sel1_7 TRIM1 sel2_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_7p sel1_7 trim1_b sel2_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_8n sel1_8 trim1_b sel2_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_8p sel1_8 TRIM1 sel2_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_9n sel1_9 TRIM1 sel2_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_9p sel1_9 trim1_b sel2_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_10n sel1_10 trim1_b sel2_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_10p sel1_10 TRIM1 sel2_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_11n sel1_11 TRIM1 sel2_5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_11p sel1_11 trim1_b sel2_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_12n sel1_12 trim1_b sel2_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_12p sel1_12 TRIM1 sel2_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_13n sel1_13 TRIM1 sel2_6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_13p sel1_13 trim1_b sel2_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_14n sel1_14 trim1_b sel2_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_14p sel1_14 TRIM1 sel2_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass2_15n sel1_15 TRIM1 sel2_7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass2_15p sel1_15 trim1_b sel2_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot

* level 3, TRIM2
xpass3_0n sel2_0 trim2_b sel3_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_0p sel2_0 TRIM2 sel3_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_1n sel2_1 TRIM2 sel3_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_1p sel2_1 trim2_b sel3_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_2n sel2_2 trim2_b sel3_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_2p sel2_2 TRIM2 sel3_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_3n sel2_3 TRIM2 sel3_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_3p sel2_3 trim2_b sel3_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_4n sel2_4 trim2_b sel3_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_4p sel2_4 TRIM2 sel3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_5n sel2_5 TRIM2 sel3_2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_5p sel2_5 trim2_b sel3_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_6n sel2_6 trim2_b sel3_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_6p sel2_6 TRIM2 sel3_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass3_7n sel2_7 TRIM2 sel3_3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass3_7p sel2_7 trim2_b sel3_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot

* level 4, TRIM3
xpass4_0n sel3_0 trim3_b sel4_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass4_0p sel3_0 TRIM3 sel4_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass4_1n sel3_1 TRIM3 sel4_0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass4_1p sel3_1 trim3_b sel4_0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass4_2n sel3_2 trim3_b sel4_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass4_2p sel3_2 TRIM3 sel4_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass4_3n sel3_3 TRIM3 sel4_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass4_3p sel3_3 trim3_b sel4_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot

* level 5, TRIM4
xpass5_0n sel4_0 trim4_b REFLO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass5_0p sel4_0 TRIM4 REFLO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot
xpass5_1n sel4_1 TRIM4 REFLO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the tap near 0.45 V, about 1 kOhm
xpass5_1p sel4_1 trim4_b REFLO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the nfet, so junction leakage cancels hot

* END OF GENERATED SECTION

* REFLO FILTER
* The tree's pfet wells and gates sit on VDD and moved REFLO by a quarter of every fast
* VDD step, for microseconds behind its 0.6 to 0.8 MOhm source impedance. The capacitor
* holds it to about 1%.
xcreflo REFLO VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, tau 1.2 to 1.7 us

* WIRE LOADS
cw_reflo REFLO VSS 5f
cw_middle middle VSS 3f
cw_ref REF VSS 3f
cw_top lad32 VSS 2f
cw_bottom lad0 VSS 2f
cw_trim0 trim0_b VSS 4f
cw_trim1 trim1_b VSS 3f
cw_trim2 trim2_b VSS 2f
cw_trim3 trim3_b VSS 2f
cw_trim4 trim4_b VSS 2f

.ends
