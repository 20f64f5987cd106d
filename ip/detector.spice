* VIGIL detector

.subckt detector VBAT VSS TRIP TA TB HA HB

* HA is the detector node (DET) and HB the node above the pinch device, where
* the hysteresis leg hangs.

* pull-up head, a native diode from VBAT to TA
Xhead VBAT VBAT TA VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trimmed base, seven unit cells matching the trim array's
Xbdiode0 bmid0 bmid0 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull0 bdrain0 VSS bmid0 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch0 bdrain0 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbdiode1 bmid1 bmid1 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull1 bdrain1 VSS bmid1 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch1 bdrain1 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbdiode2 bmid2 bmid2 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull2 bdrain2 VSS bmid2 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch2 bdrain2 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbdiode3 bmid3 bmid3 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull3 bdrain3 VSS bmid3 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch3 bdrain3 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbdiode4 bmid4 bmid4 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull4 bdrain4 VSS bmid4 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch4 bdrain4 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbdiode5 bmid5 bmid5 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull5 bdrain5 VSS bmid5 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch5 bdrain5 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbdiode6 bmid6 bmid6 TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbpull6 bdrain6 VSS bmid6 TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbswitch6 bdrain6 VBAT TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Native cascode with its gate at VBAT keeps the trim array's capacitance off DET.
Xcasc TB VBAT HA VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down, native over the pinch device
* The pinch device replaces the p-JFET. Its gate is held a few hundred mV up while
* VBAT is in the window and falls to VSS once LEVEL turns the drop devices on
* above the window, which cuts the floor native to the pinch device's leakage.
Xfloor HA VSS HB VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpinch HB GATE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pinch gate, two native followers that fall to VSS once LEVEL rises
Xlift1 VBAT VSS GATE1 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdrop1 GATE1 LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlift2 VBAT GATE1 GATE VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdrop2 GATE LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter, LEVEL sits three PMOS diodes below VBAT
Xshift1 SHIFT1 SHIFT1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xshift2 SHIFT2 SHIFT2 SHIFT1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xshift3 LEVEL LEVEL SHIFT2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink LEVEL VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The sense PMOS takes its source from TA, which sits about one diode drop above
* DET in the good state, so it stays near off there although DET never reaches VBAT.
Xsensep SENSE HA TA VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsensen SENSE HA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
Xoutp TRIP SENSE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutn TRIP SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up capacitors, each to the rail its node starts at
Xcdetb VBAT SENSE sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xctrip TRIP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcdet HA VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcgate VBAT GATE sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xclevel LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcta VBAT TA sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends detector
