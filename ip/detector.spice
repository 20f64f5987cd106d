* VIGIL detector

.subckt detector VBAT VSS TRIP TA TB HA HB

* HA is the detector node (DET) and HB the node above the pinch device. The
* hysteresis leg returns to VSS on its own, so HB is only brought out for probing.

* pull-up head, a native diode from VBAT to TA
* 2/4: wide enough that its drop barely moves the trip (a 4 against 3.5 um length moved it 10 mV).
Xhead VBAT VBAT TA VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Native cascode with its gate at VBAT keeps the trim array's capacitance off DET.
* 0.42/1: the smallest native, because its source junction is part of DET.
Xcasc TB VBAT HA VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down, native over the pinch device
* The pinch device replaces the p-JFET. Its gate is held a few hundred mV up while
* VBAT is in the window and falls to VSS once LEVEL turns the drop devices on
* above the window, which cuts the floor native to the pinch device's leakage.
* Floor 2/1: about 0.24 nA per square at ss and 0 C at Vgs = 0, so two squares sink the 0.5 nA
* that moves DET in time for assertion there. Pinch device 0.42/2: at 0.42/1 the good-state
* current rose to 5.9 nA at tt, and a longer one starves the floor in the window.
Xfloor HA VSS HB VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpinch HB GATE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pinch gate, two native followers that fall to VSS once LEVEL rises
* All 0.42/20: each path costs one native floor current (37 pA at tt, 380 pA at ff and 70 C).
* One follower left GATE at 0.07 to 0.11 V at ss and 0 C, so a second one stacks on it.
* GATE has no capacitor of its own. One to VBAT pulled it below VSS on a falling
* supply step, and the followers took hundreds of us to restore it at pA, which
* held off assertion. The pinch device's gate is enough to hold it.
Xlift1 VBAT VSS GATE1 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdrop1 GATE1 LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlift2 VBAT GATE1 GATE VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdrop2 GATE LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level shifter, LEVEL sits three PMOS diodes below VBAT
* Three 0.42/4 diodes, because with two the pinch began at 2.1 V, inside the window.
Xshift1 SHIFT1 SHIFT1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xshift2 SHIFT2 SHIFT2 SHIFT1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xshift3 LEVEL LEVEL SHIFT2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink LEVEL VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* The sense PMOS takes its source from TA, which sits about one diode drop above
* DET in the good state, so it stays near off there although DET never reaches VBAT.
* Both gates are short because they load DET directly.
Xsensep SENSE HA TA VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsensen SENSE HA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
* 0.42/8: SENSE moves slowly near the trip, so long devices bound the crowbar current.
Xoutp TRIP SENSE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutn TRIP SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up capacitors, each to the rail its node starts at
* DET has none beyond its junctions, to keep its charge and the assertion time down.
* 2 by 2 um (8 fF) each, several times the gate load of the node it holds.
Xcdetb VBAT SENSE sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xctrip TRIP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xclevel LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcta VBAT TA sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends detector
