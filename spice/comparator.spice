* Digital-based comparator after "Design and Analysis of Smart Voltage Comparator", Chapter 3

* Every ratio below is a count of identical units, a pfet of w=4 l=4 and an nfet of w=1 l=4
* (w=0.5 l=4 in the sink mirror), because both devices change their current per micron with
* width in this PDK.

.subckt comparator_replica VDD VSS REFLO PBIAS
xreplica1 PBIAS REFLO VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=9.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two halves for the common-centroid array, which carry what w=3 l=10 carries at tt, long for 0.7 uA
xreplica2 PBIAS REFLO VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=9.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrepload1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight pfet units, as each first-gate load
xrepload2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload3 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload6 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload7 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepload8 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt comparator_front VDD VSS VGATE INP INN VCMPIN PBIAS OKB AP AN P N

* SUMMER
* Each arm is three nfets of l=16 in series, about 2 MOhm near the trip supply. Their
* gates are on VGATE, a low-passed copy of VDD.
xsump1a INP VGATE SP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arm from SENSE
xsump1b SP1 VGATE SP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump1c SP2 VGATE SUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump2a SUMP VGATE SP3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal weight from VCMP
xsump2b SP3 VGATE SP4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump2c SP4 VGATE VCMPIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn1a INN VGATE SN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsump1a
xsumn1b SN1 VGATE SN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn1c SN2 VGATE SUMN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn2a SUMN VGATE SN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsump2a
xsumn2b SN3 VGATE SN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn2c SN4 VGATE VCMPIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIRST GATES
* Current-starved inverters whose load is seven source units on PBIAS and one diode unit, so
* AP sits at PBIAS when SUMP equals REFLO. Above that AP falls softly with a gain near 8, and
* a few mV below it AP rises to VDD. The diode current carries the common-mode error.
xinp1 AP SUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=9.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the replica
xinp2 AP SUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=9.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xloadp1 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source units
xloadp2 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp3 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp4 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp5 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp6 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp7 AP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodep AP AP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode unit, an eighth of the replica current at balance
xinn1 AN SUMN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=9.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xinp
xinn2 AN SUMN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=9.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xloadn1 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xloadp
xloadn2 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn3 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn4 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn5 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn6 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn7 AN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdioden AN AN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdiodep

* SINK BIAS
* Two pfet units into eight nfet units, so one nfet unit carries a quarter of a diode current.
* The nfet units of this mirror are w=0.5 l=4, half the common nfet unit, to keep the
* capacitance on P and N small.
xnbfeed1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbfeed2 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbdiode1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode4 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode5 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode6 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode7 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbdiode8 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECOND GATES
* Two copies of the diode against eight nfet units flip exactly where the diode carries its
* balance current. One more unit on P while OKB is high raises the set point by an eighth,
* a few mV at VDD, which holds OK until RESET closes the hysteresis switch. The switch
* sits between P and the unit, because on the source side its gate kicked the unit's source
* and the surge pulled P back across the latch threshold, so OK toggled. N has twelve
* units, so a set waits for N only while the common mode is well above the balance.
xcopyp1 P AP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopyp2 P AP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp1 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp2 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp3 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp4 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp5 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp6 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp7 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkp8 P NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhystp PH NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, switched on its drain side
xhystsw P OKB PH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcopyn1 N AN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xcopyp
xcopyn2 N AN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn1 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twelve units, N reads high only at one and a half diode currents
xsinkn2 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn3 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn4 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn5 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn6 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn7 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn8 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn9 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn10 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn11 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsinkn12 N NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.subckt comparator_cmfb VDD VSS AP AN PBIAS VCMP PRE PREB

* COMMON-MODE SENSE
* A copy of each diode sums the common-mode error into eight nfet units, and two units pull
* a quarter of it from VCMP. The reference takes a quarter of the balance sum from PBIAS
* through the same ratio, so the loop rests where both diodes carry their balance current.
xcmsp CMS AP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmsn CMS AN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmsdiode1 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode2 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode3 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode4 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode5 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode6 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode7 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsdiode8 CMS CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmsink1 VCMP CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units set the loop gain
xcmsink2 VCMP CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE REFERENCE
xcmr1 CMR PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmr2 CMR PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmrdiode1 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcmsdiode
xcmrdiode2 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiode3 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiode4 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiode5 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiode6 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiode7 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiode8 CMR CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrcopy1 PRD CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcmsink
xcmrcopy2 PRD CMR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmrdiodep PRD PRD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmsource VCMP PRD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOLDING CAPACITOR
xhold VSS VCMP VSS VSS sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ accumulation, about 2.2 pF, the dominant pole

* PRECHARGE
* A diode-connected copy of eight replicas brings VCMP to REFLO's level in well under a
* microsecond without loading REFLO. It runs at nearly twice the replica's current density,
* so VCMP starts a little above its final value, because the loop pulls down far faster than
* it pulls up. It draws current only while PRE is high.
xpcsw PCS PREB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off outside the precharge
xpcsource RCOPY PBIAS PCS VDD sky130_fd_pr__pfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 1.75 times the w=16 that measured 63 to 80 pfet units, so VCMP rests a few mV above its final value at ss_cold, short to stay small
xpcdiode RCOPY RCOPY VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ eight replicas
xpcn RCOPY PRE VCMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp RCOPY PREB VCMP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt comparator_detect VDD VSS REFLO PBIAS HOLD READY ALIVE BOOST

* MIRROR CHECK
* One pfet unit of the mirrored replica current against a small nfet stack on REFLO that
* takes about half of it. RDS rises once the mirror works, and BOOST holds PBIAS low until
* then. HOLD clears RDS on the way up. With REF absent both are off and the leaker keeps
* RDS low.
xrdsource RDS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdref1 RDS REFLO RD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about half a pfet unit, small gates to keep REFLO light
xrdref2 RD1 REFLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdleak RDS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state leakage only
xrdhold RDS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears RDS, which the rising VDD lifts through the pfet well
xbstp BOOST RDS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so BOOST falls once RDS passes a low threshold
xbstn BOOST RDS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS-READY
* The same comparison charges RDT only once BOOST has ended, so READY rises a few us after the
* bias has settled, and the precharge has tracked REFLO by then.
xrtsource RTS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtswitch RDT BOOST RTS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtreset RDT BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrtref1 RDT REFLO RT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xrdref1
xrtref2 RT1 REFLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdcap RDT VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=12.5 $ 0.2 pF, so READY waits at ss_cold until the first gates have left VDD
xrdi1p RDB RDT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, RDT moves slowly
xrdi1n RDB RDT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdi2p READY RDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdi2n READY RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFLO COPY
xacopysource1 ACOPY PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacopysource2 ACOPY PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacopydiode ACOPY ACOPY VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=10 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ quarter replica at a quarter of its current

* SUMMER-ALIVE
* The summer replica must sink one pfet unit with only tens of mV across it. As VDD falls
* towards REFLO plus a body-raised threshold it stops, SAS rises and ALIVE falls.
xsummer SAS VDD ACOPY VSS sky130_fd_pr__nfet_01v8 w=4.8 l=16 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ about twelve summer nfets wide
xsassource SAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsasread1 SAR SAS SA1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ an eighth of the copy's strength, flips near 50 mV above ACOPY
xsasread2 SA1 SAS SA2 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsasread3 SA2 SAS SA3 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsasread4 SA3 SAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsarsource SAR PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xari1p SAB SAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, SAR moves slowly
xari1n SAB SAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xari2p ALIVE SAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xari2n ALIVE SAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt comparator_latch VDD VSS P N READY ALIVE HOLD OK OKB PRE PREB

* INPUT BUFFERS
* N's buffer has long channels, because N can rest mid-level near balance. P's buffer is
* short, so it loads P little, with a long nfet against the crowbar current, and its
* stronger pfet reads P low earlier on a fall.
xpb1p PB P VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb1n PB P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2p PD PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb2n PD PB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl1p NLOW N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl1n NLOW N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE, NAND OF READY, ALIVE AND NOT HOLD
xholdbp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdbn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp1 ENB READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenp2 ENB ALIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenp3 ENB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn1 ENB READY E1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn2 E1 ALIVE E2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn3 E2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenip EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenin EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE WHILE THE BIAS OR THE SUMMER IS NOT UP
xprep1 PRE READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprep2 PRE ALIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren1 PRE READY P1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpren2 P1 ALIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprebp PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprebn PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH, OK = EN AND PD AND (NLOW OR OK)
* Reset by P low, HOLD, a dead summer or a bias that is not ready. Set only by P high with N
* low, so a common-mode error that reads both buffers alike leaves OK unchanged or low.
xlp1 OKB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp2 OKB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp3 OKB NLOW L1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp4 L1 OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln1 OKB EN L2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln2 L2 PD L3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln3 L3 NLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln4 L3 OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
xokp OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the deglitch filter
xokn OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* The common-mode loop closes outside the cell, VCMP to VCMPIN, so that a testbench can
* open it.
.subckt comparator VDD VSS INP INN HOLD RESET HYS OK VCMP VCMPIN
xreplica VDD VSS REPGATE PBIAS comparator_replica

* REPLICA GATE FILTER
* Two summer arms in parallel give the replica's gate the same delay from REFLO as SUMN
* has. A fast VDD fall kicks REFLO down by 10 to 20 mV through the trim trees' gates, and
* a threshold that recovers ahead of SUMP and SUMN reads both buffers low. No DC current
* flows, so the gate sits at REFLO.
xrepfa1 INN VGATE RF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsumn1a
xrepfa2 RF1 VGATE RF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrepfa3 RF2 VGATE REPGATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrepfb1 INN VGATE RF3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second arm in parallel
xrepfb2 RF3 VGATE RF4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrepfb3 RF4 VGATE REPGATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfront VDD VSS VGATE INP INN VCMPIN PBIAS OKB AP AN P N comparator_front

* SUMMER GATE FILTER
* The summer's channels couple to their gates, so a fast VDD fall pulls SUMP and SUMN
* down together, which reads as P low and resets the latch with VDD still above the trip.
* The gates follow VDD through a low-pass of a few us instead, which shrinks the kick,
* and are tied to VDD while PRE is high, so the summer conducts from the start of a
* power-up. Summer-alive keeps its replica on VDD itself, so it still sees a fast fall at
* once.
xrgate VDD VGATE VSS sky130_fd_pr__res_high_po w=0.35 l=1077 $ 1 MOhm
xcgate1 VGATE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ four units of about 0.5 pF, tau near 3 us with the summer gates
xcgate2 VGATE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgate3 VGATE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcgate4 VGATE VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xgatesw VGATE PREB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass during the precharge
xcmfb VDD VSS AP AN PBIAS VCMP PRE PREB comparator_cmfb
xdetect VDD VSS INN PBIAS HOLD READY ALIVE BOOST comparator_detect
xlatch VDD VSS P N READY ALIVE HOLD OK OKB PRE PREB comparator_latch

* BIAS START-UP
* The gates of every pfet unit hang on PBIAS, and the replica alone would take over 10 us
* to pull them down at ss_cold after a fast power-up. BOOST pulls PBIAS low until RDS shows
* the mirror working, and the diodes then bring it back up from below within a few ns.
xboost PBIAS BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ some uA, far above the replica

* HYSTERESIS SWITCH
xhys HYS RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 1.4 kOhm at ss_cold, 1.5 V
.ends
