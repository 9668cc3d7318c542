.subckt deglitch VDD VSS OK HOLD RESET NRST

* RC LOW-PASS
* The resistor's and the capacitor's corners multiply, so the slowest delay (ss_cold, high
* passives) is about 1.8 times the shortest rejection (ss with low passives). The filter is
* sized for that shortest rejection to stay above 0.6 us.
xrfilt OK FILT VSS sky130_fd_pr__res_high_po w=0.35 l=455 $ about 0.42 MOhm, ss with low passives still rejects 0.6 us
* The generator draws a MIM of 30 um sides at most, so the 31 x 31 um capacitor is two
* units of 15.95 x 30 um. Their sum is 0.1% over the single device at tt and within 0.4%
* at high and low passives (ngspice .ac of both).
xcfilt1 FILT VSS sky130_fd_pr__cap_mim_m3_1 w=15.95 l=30 $ 0.97 pF each, 1.9 pF in all
xcfilt2 FILT VSS sky130_fd_pr__cap_mim_m3_1 w=15.95 l=30

* HOLD DISCHARGE
xmdis FILT HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than minimum to cut leakage at 125 C, still empties FILT within 0.1 us at 1 V

* SCHMITT TRIGGER
* The pull-up is weak and the pull-down strong, so the falling threshold sits near 0.64 V at
* 1.70 V on every corner. A balanced trigger moves it from 0.63 V at ss_cold to 0.74 V at
* ff_hot, which costs the dip rejection at ff_hot and the response at ss_cold together.
xmp1 PMID FILT VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, sets the falling threshold against xmn1 and xmn2
xmp2 RESET FILT PMID VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmn2 RESET FILT NMID VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong and short, drifts against the pfets over corners
xmn1 NMID FILT VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpf PMID RESET VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, keeps the falling threshold off the pfet threshold
xmnf NMID RESET VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2 V of hysteresis

* NRST DRIVER
xmpo NRST RESET VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ releases 1 pF within 10 ns
xmno NRST RESET VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ asserts 1 pF within 10 ns, holds it low from 0.7 V at ff_hot
.ends deglitch
