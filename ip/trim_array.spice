* VIGIL trim array

* Each unit cell is a two-PMOS pull-up (a diode, then a device with its gate at
* VSS) with a 5 V NMOS switch to TB whose gate is the trim pin. Two subthreshold
* drops in every finger double the trip shift per e-fold of strength. The switch
* sits on the TB side, so an off switch sees Vgs <= 0 in reset, when TB is low.
* The 0.42/0.5 switch is the smallest device that passes the cell's nA.
.subckt trim_unit VBAT VSS TA TB EN
* Three 0.42/0.84 fingers for each device give four times a minimum cell's area, which halves the
* mismatch, while narrow fingers keep the minimum cell's current density, its temperature
* coefficient and code 9's trip at 2.00 V.
Xdiode0 middle middle TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.84 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdiode1 middle middle TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.84 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdiode2 middle middle TA TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.84 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull0 drain VSS middle TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.84 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull1 drain VSS middle TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.84 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpull2 drain VSS middle TA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.84 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch drain EN TB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_unit

.subckt trim_array VBAT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TA TB

* base, seven cells that are always on
* Seven cells make u/b = 1/7, so the first trim step is s ln(8/7), 21.2 mV at tt and 27 C.
Xbase0 VBAT VSS TA TB VBAT trim_unit
Xbase1 VBAT VSS TA TB VBAT trim_unit
Xbase2 VBAT VSS TA TB VBAT trim_unit
Xbase3 VBAT VSS TA TB VBAT trim_unit
Xbase4 VBAT VSS TA TB VBAT trim_unit
Xbase5 VBAT VSS TA TB VBAT trim_unit
Xbase6 VBAT VSS TA TB VBAT trim_unit

* bit 0
Xb0u0 VBAT VSS TA TB TRIM0 trim_unit

* bit 1
Xb1u0 VBAT VSS TA TB TRIM1 trim_unit
Xb1u1 VBAT VSS TA TB TRIM1 trim_unit

* bit 2
Xb2u0 VBAT VSS TA TB TRIM2 trim_unit
Xb2u1 VBAT VSS TA TB TRIM2 trim_unit
Xb2u2 VBAT VSS TA TB TRIM2 trim_unit
Xb2u3 VBAT VSS TA TB TRIM2 trim_unit

* bit 3
Xb3u0 VBAT VSS TA TB TRIM3 trim_unit
Xb3u1 VBAT VSS TA TB TRIM3 trim_unit
Xb3u2 VBAT VSS TA TB TRIM3 trim_unit
Xb3u3 VBAT VSS TA TB TRIM3 trim_unit
Xb3u4 VBAT VSS TA TB TRIM3 trim_unit
Xb3u5 VBAT VSS TA TB TRIM3 trim_unit
Xb3u6 VBAT VSS TA TB TRIM3 trim_unit
Xb3u7 VBAT VSS TA TB TRIM3 trim_unit

* bit 4
Xb4u0 VBAT VSS TA TB TRIM4 trim_unit
Xb4u1 VBAT VSS TA TB TRIM4 trim_unit
Xb4u2 VBAT VSS TA TB TRIM4 trim_unit
Xb4u3 VBAT VSS TA TB TRIM4 trim_unit
Xb4u4 VBAT VSS TA TB TRIM4 trim_unit
Xb4u5 VBAT VSS TA TB TRIM4 trim_unit
Xb4u6 VBAT VSS TA TB TRIM4 trim_unit
Xb4u7 VBAT VSS TA TB TRIM4 trim_unit
Xb4u8 VBAT VSS TA TB TRIM4 trim_unit
Xb4u9 VBAT VSS TA TB TRIM4 trim_unit
Xb4u10 VBAT VSS TA TB TRIM4 trim_unit
Xb4u11 VBAT VSS TA TB TRIM4 trim_unit
Xb4u12 VBAT VSS TA TB TRIM4 trim_unit
Xb4u13 VBAT VSS TA TB TRIM4 trim_unit
Xb4u14 VBAT VSS TA TB TRIM4 trim_unit
Xb4u15 VBAT VSS TA TB TRIM4 trim_unit

.ends trim_array
