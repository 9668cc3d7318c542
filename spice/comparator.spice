* Digital-based comparator after "Design and Analysis of Smart Voltage Comparator", Chapter 3

.subckt comparator_front VDD VSS INP INN VCMPIN P N PBIAS NBIAS

* SUMMER
* Each arm is three nfets of l=16 in series (the kit bins stop at l=20).
xsump1a INP VDD SP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arm near Rs, so SUMP sees a third of the input step
xsump1b SP1 VDD SP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump1c SP2 VDD SUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump2a SUMP VDD SP3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal weight
xsump2b SP3 VDD SP4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump2c SP4 VDD VCMPIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn1a INN VDD SN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsump1a
xsumn1b SN1 VDD SN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn1c SN2 VDD SUMN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn2a SUMN VDD SN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsump2a
xsumn2b SN3 VDD SN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn2c SN4 VDD VCMPIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA BIAS
xreplica RC INN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same as the input nfets
xrcasc PBIAS CASC RC VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the input cascodes
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong inversion at tt, PBIAS above 0.35 V at ff_hot and 1.62 V
xnbsrc NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the replica current
xndiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the nfet limiters

* CASCODE BIAS
* The diode runs at about 130 times the replica's current density and the cascodes at
* about 2.6 times, so the input drains sit near 0.13 V, a few thermal voltages clear.
xcsrc CASC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 of the replica current
xcdiode CASC CASC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low W/L sets the cascode gate near 0.6 V
xccasc VSS CASC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pF, holds CASC while one input drain steps

* START-UP
* The replica, its cascode and the cascode bias make a loop that also rests at zero
* current (CASC low, replica off, PBIAS at VDD), which a slow VDD ramp finds. STB is
* high while CASC is low, and xstinj lifts CASC until the replica conducts. Once CASC
* is up, STB sits far below CASC plus a threshold and xstinj is off.
xstpu STB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, tens of nA, the only standing cost
xstsense STB CASC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ far stronger than xstpu once CASC passes a threshold
xstinj VDD STB CASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower, cannot lift CASC above STB less a threshold
cw_stb STB VSS 1f

* FIRST GATES
* The cascodes keep the Miller capacitance of the wide input nfets off SUMP and SUMN.
xinp CP SUMP VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 30 um2 for offset, W/L for speed at ss_cold
xcascp AP CASC CP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small drain on AP
xloadp AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2, the load mismatch reads about 0.45 mV at SUMP
xinn CN SUMN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.75 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xinp
xcascn AN CASC CN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xcascp
xloadn AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xloadp

* SECOND GATES
* A pfet copy of the load against a matched sink flips exactly where its first gate
* balances (AP at PBIAS), so the second gate adds no systematic offset.
xupp P AP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the W/L of a quarter copy, so P flips just past the balance
xsnkp P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the replica current, bounds the rest current
xupn N AN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xupp
xsnkn N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsnkp

* WIRE LOADS
cw_sump SUMP VSS 2f
cw_sumn SUMN VSS 2f
cw_p P VSS 3f
cw_n N VSS 3f
cw_pbias PBIAS VSS 5f

.ends

.subckt comparator_cmfb VDD VSS P N OKB HOLD INN VCMP PBIAS NBIAS

* DISCHARGE WHEN P AND N HIGH
* Limiters sit next to VCMP and switches next to the rail, so the switched nodes
* recharge from the rail and never share their charge with VCMP. The pump is kept
* weak because its slew times the loop delay sets the limit cycle on VCMP.
xdisw VCMP NBIAS DB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/100 of the replica current, holds VCMP against the summer
xdisbl VCMP NBIAS DC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of the replica current
xdisb DC OKB DB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost only while a set is pending
xdisn DB N DA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so N rests where the strong reader xreadn is on
xdisp DA P DH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdish DH HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off while the preset holds VCMP

* CHARGE WHEN P AND N LOW
xchgh CH HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while the preset holds VCMP
xchgp CA P CH VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchgn CB N CA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so N rests where the strong reader xreadp is on
xchgb CC OKB CB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost only while a reset is pending
xchgbl VCMP PBIAS CC VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of the replica current
xchgw VCMP PBIAS CW VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, 1/100 of the replica current
xchgw2 CW PBIAS CB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HOLD INVERTER
xholdbp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdbn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLDING CAPACITOR AND PRESET
xhold VSS VCMP VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ accumulation, about 3 pF
xpreset VCMP HOLD INN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ must pass 0.45 V with HOLD near 1 V

cw_vcmp VCMP VSS 5f

.ends

.subckt comparator_latch VDD VSS P N HOLD PBIAS NBIAS OK OKB

* N READERS
* N rests mid-level while the weak pump device on N supplies the summer current. The
* readers are about 30 times stronger than the pump devices against 1/16 of the replica
* current, so the set reader sees the charge rest as low and the reset reader sees the
* discharge rest as high, and OK never waits for VCMP to move.
xsrcl NHIGHB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of the replica current
xreadn NHIGHB N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, light load on N
xreadp NLOW N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, light load on N
xsnkl NLOW NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/16 of the replica current

* HOLD INVERTER
xholdbp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdbn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET, NAND OF P, NLOW AND HOLDB
xsetp1 SETB P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetp2 SETB NLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetp3 SETB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsetn1 SETB P S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, P can rest mid-level
xsetn2 S1 NLOW S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsetn3 S2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET, NOR OF P AND NHIGHB, THEN NOR WITH HOLD
xrstp1 R1 P RP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long, P can rest mid-level
xrstp2 RP1 NHIGHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstn1 R1 P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn2 R1 NHIGHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp1 RSTB R1 RP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbp2 RP2 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn1 RSTB R1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbn2 RSTB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND LATCH
xqp1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 Q OKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 Q SETB Q1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 Q1 OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbp1 OKB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbp2 OKB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqbn1 OKB RSTB Q2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqbn2 Q2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
xokp OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the deglitch filter
xokn OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

cw_ok OK VSS 5f

.ends

.subckt comparator VDD VSS INP INN HOLD RESET HYS OK VCMP
xfront VDD VSS INP INN VCMP P N PBIAS NBIAS comparator_front
xcmfb VDD VSS P N OKB HOLD INN VCMP PBIAS NBIAS comparator_cmfb
xlatch VDD VSS P N HOLD PBIAS NBIAS OK OKB comparator_latch

* HYSTERESIS SWITCH
xhys HYS RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 1.4 kOhm at ss_cold, 1.5 V

cw_inp INP VSS 3f
cw_inn INN VSS 3f
.ends
