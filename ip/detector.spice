* VIGIL detector

.subckt detector VBAT VSS TRIP TA TB HA HB

* HA is the detector node (DET) and HB the node above the pinch device. The
* hysteresis leg returns to VSS on its own, so HB is only brought out for probing.

* pull-up head, a native diode and a MOS resistor from VBAT to TA
* 2/2: short enough to centre the trip with the resistor in place
Xhead VBAT VBAT TOP VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42/1.75 with its gate on VSS and its source a head drop below its well: about 0.2 MOhm at
* the trip, whose drop grows with the trip current and balances the slow and fast corners' drift.
Xrtop TA VSS TOP VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.75 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Native cascode with its gate at VBAT keeps the trim array's capacitance off DET.
* 0.42/1: the smallest native, because its source junction is part of DET.
Xcasc TB VBAT HA VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down, native floor over the pinch device
* The pinch device replaces the p-JFET. GATE sits near VBAT while VBAT is below the
* pinch onset or RST is asserted, and falls to VSS above the onset, which leaves only the
* leakage of the two natives in series.
* Floor 2/1: with the 2.8/1 leg, puts the nominal code at 1.99 V at tt and 27 C with the pinch
* device fully on in the window, and sinks about 0.9 nA at ss and 0 C for assertion.
Xfloor HA VSS HB VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Pinch device 0.42/2: passes the floor from about 0.2 V on GATE, so a fall has little charge
* to move, and leaks 0.4 nA at tt and 5 nA at ff and 70 C when pinched.
Xpinch HB GATE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pinch gate
* Load, a native with its gate on its source: about 0.29 nA at ss and 0 C whatever VBAT is
* (1.9 nA at tt, 13 nA at ff and 70 C), and it pulls GATE back when a fall couples it below VSS.
* Its current falls to a fifth by the time GATE reaches 0.2 V (body effect), where the pinch
* device passes the floor. 1.68 wide: at 0.84 the step 10 us after a 1 V/ms descent asserted in
* 77 us at ss and 0 C, GATE having risen only to 0.13 V. At L = 4 it varies by 6 % from 0.9 to
* 3.6 V, where L = 1 drew ten times more at 3.6 V.
Xload VBAT GATE GATE VSS sky130_fd_pr__nfet_05v0_nvt w=1.68 l=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
* Mirror of one finger of the upper level diode, a few pA: takes GATE to VBAT in the window,
* which keeps the onset sharp.
Xsource GATE SHIFT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* TRIP enables the drop, so the pinch stays released while RST is asserted. The rising trip
* therefore never sees the pinch, and a fast power-up that lifts LEVEL cannot pinch the
* pull-down early or draw current through the drop. The enable sits on GATE: below the drop,
* TRIP's falling edge pulled the node between them under VSS, which turned the drop on hard
* and pinched the pull-down again at every trip near the onset.
Xenable GATE TRIP DROP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Drop 0.63/2: outweighs load and mirror once LEVEL passes its threshold. That puts the onset
* (GATE through 0.2 V on a slow fall) at 2.07 V at tt, 2.06 V at ss and 0 C and 2.01 V at ff and
* 70 C, 160 to 240 mV above the falling threshold. A wider drop lowers the onset and leaves GATE
* less time to rise on a descent before the assertion row's step (0.84: 48.4 us at ss and 0 C
* against 44.4 us); a narrower one raises the current between the rising threshold and the onset
* (0.84: 7.2 nA at 2.1 V at tt against 9.0 nA). A short gate keeps LEVEL's capacitance to VSS
* small, so that LEVEL follows a falling VBAT.
Xdrop DROP LEVEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.63 l=2 ad=0.183 as=0.183 pd=1.84 ps=1.84
* GATE has no capacitor of its own. Its devices sit together and its track is the channel's
* lowest: 4.4 fF of wiring, 0.26 fF of it to TRIP (18.3 and 6.3 fF when its track ran the
* detector's length). A 3.9 fF capacitor to VSS, added while the enable still sat below the drop,
* slowed the step after a descent by 5 us at ss and 0 C.

* level, LEVEL two PMOS diodes below VBAT
* Each diode is four 0.84/2 fingers over a sink of four 0.42/8 fingers, which sets LEVEL for the
* drop's onset. The sink carries 34 pA at ss and 0 C, so on a 1 V/ms fall it outruns what
* LEVEL's and SHIFT's capacitance to VSS takes, and LEVEL lags its settled level by 20 mV at
* most, however long the fall. With one finger of each (8.5 pA) the lag grew with the fall's
* length, to 106 mV after a descent from 3.3 V, and the drop held GATE down at the step.
Xshift1a SHIFT SHIFT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift1b SHIFT SHIFT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift1c SHIFT SHIFT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift1d SHIFT SHIFT VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift2a LEVEL LEVEL SHIFT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift2b LEVEL LEVEL SHIFT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift2c LEVEL LEVEL SHIFT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xshift2d LEVEL LEVEL SHIFT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The sink's source is FALL, which rests at VSS, so a fast fall empties LEVEL too and the drop
* lets go of GATE. At tt SHIFT follows and the mirror lifts GATE within a microsecond. Where VBAT
* is still above the onset the diodes restore LEVEL within a few us. With LEVEL's coupled charge
* holding the drop on, a sag to 50 mV below the falling threshold at tt waited over 60 us for the
* floor, and with the four fingers on VSS it took 47 us against 24 us.
Xsink1 LEVEL VSS FALL VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink2 LEVEL VSS FALL VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink3 LEVEL VSS FALL VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink4 LEVEL VSS FALL VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Keeps SHIFT, and so the mirror, biased down to VBAT = 0.9 V, where the two diodes starve.
* Two 0.42/10 carry within 20 % of four 0.42/20, so SHIFT's current density stays as it was
* with one finger of each device.
Xbias1 SHIFT VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbias2 SHIFT VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
* LEVEL and SHIFT have their capacitors to VBAT, so both fall with VBAT and the drop lets go
* at once. With 8 fF from LEVEL to VSS the pinch held for hundreds of us after a deep drop.
Xclevel LEVEL VBAT sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
Xcshift SHIFT VBAT sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* sense inverter
* The PMOS takes its source from TA, about one diode drop above DET in the good
* state, so it stays near off there although DET never reaches VBAT. From VBAT it
* drew 0.8 uA at 3.3 V. The 1/0.5 PMOS and the two stacked NMOS raise the switching
* point towards DET's good-state level, which shortens the fall at assertion.
* All gates are short because they load DET directly.
Xsensep SENSE HA TA VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsensen1 SENSE HA SENSEMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsensen2 SENSEMID HA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
* 0.42/16: SENSE moves slowly near the trip, so the long PMOS bounds the crowbar current.
Xoutp TRIP SENSE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2/0.5: at 0.9 V SENSE only reaches about 0.75 V, near the 5 V NMOS threshold, and TRIP must
* still sink the filter's current there.
Xoutn TRIP SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Native 0.42/16 beside it: at 0.9 V and ss_cold SENSE only reaches TA, about 0.63 V, where the
* 5 V NMOS is in weak inversion and TRIP fell over 60 us. It leaks about 0.1 nA at tt in the good state.
Xoutnative TRIP SENSE VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fast-fall discharge
* After a fast fall DET is left near or above the new VBAT, the floor sinks under 1 nA, and TB
* joins DET through the cascode. FALL rests at VSS and its capacitor pulls it below VSS when VBAT
* falls, so the kick native takes charge from DET and TB into it during the fall.
* 0.42/8: leaks only 0.24 nA at tt and 2.6 nA at ff and 70 C at Vgs = 0 in the good state, and
* still carries about 0.2 uA at ss and 0 C with FALL half a volt down.
Xkick HA VSS FALL VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 7.5 by 7.5 um, about the capacitance of DET and TB together, so that DET follows a fast fall
* volt for volt and lands near its good-state level at the new VBAT, where the pull-up and the
* floor decide. At ss and 0 C 9.5 um left DET below the sense switching point after sags inside
* the window, and the macro reset.
Xcfall VBAT FALL sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* Native diode 0.42/1: returns FALL at once after a rise, and its 0.6 nA of leakage at ss and 0 C
* outruns the 0.1 nA that a 1 V/ms fall draws through the capacitor.
Xrestore FALL FALL VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up capacitors, each to the rail its node starts at
* DET has none beyond its junctions, to keep its charge and the assertion time down.
* 2 by 2 um (8 fF) each, several times the gate load of the node it holds.
Xcdetb VBAT SENSE sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xctrip TRIP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* TA: 310 fF, four times the trim array's 77 fF to VSS, so that TA follows a falling VBAT
* instead of emptying its well charge through the pull-up into DET
Xcta VBAT TA sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

.ends detector
