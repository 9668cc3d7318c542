.subckt holdoff VDD VSS HOLD NRST

* DETECTOR
xmd1 VDD VDD DET VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first threshold, sets the release with xmr1 and xmr2
xrtop DET RS VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 0.1 MOhm left while HOLD is high
xrbot RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2090 $ 1.9 MOhm, about 0.45 uA at 1.8 V
xcdet DET VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, DET falls through the string only, so a short dip leaves the read gate on
xmset RS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 times the current while HOLD is high gives the hysteresis

* RESERVOIR
* RV and DET both follow a falling VDD through their resistors, RV about three times more
* slowly, so through a fall of 0.1 to 100 us xmld is driven well past its threshold and sets X
* as soon as the read gate lets go. Without that lift xmld carries only nanoamps at 0.7 V and
* -40 C, and X takes tens of us.
xrres VDD RV VSS sky130_fd_pr__res_high_po w=0.35 l=1080 $ 1 MOhm, also limits the current of xmld at 1.8 V
xcres RV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the largest side the generator draws

* READ GATE
xmr1 X DET MID VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second threshold, large for matching
xmr2 MID DET VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmld X DET RV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short for a low threshold, so the falling threshold does not rest on a weak pfet at -40 C
xcx VDD X sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, lifts X with a fast power-up

* OUTPUT
* Both inverters are skewed towards HOLD high, so HOLD follows VDD from about 0.6 V at -40 C.
xmi1p XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xmi1n XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcxb XB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, holds XB low in a fast power-up
xmi2p HOLD XB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the latch reset, VCMP preset and deglitch discharge gates
xmi2n HOLD XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak

* NRST PULL-DOWN
xmpn NRST HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls 1 pF below 0.2 V within 5 us at 0.7 V and -40 C, against the driver
.ends holdoff
