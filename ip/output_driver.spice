* VIGIL output driver

.subckt output_driver VBAT VSS FILT RST HYS

* first stage, FILT to HYS
* The pull-up draws through 3.7 MOhm. When VBAT steps up in the good state FILT
* lags by the filter's time constant (about 1.3 V at 1 V/us), and the resistor
* keeps this pull-up weaker than the stack below, so HYS stays low. It is
* 16 um wide because at 0.9 V, ss and 0 C it only conducts once FILT is within
* about 0.1 V of VSS.
Xup1 HYS FILT UP VBAT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* 3.7 MOhm of res_high_po, whose model is linear. A res_xhigh_po chain can run
* away in ngspice to a false state with its joints at kV, and a MOS limiter
* would starve this pull-up at 0.9 V. Ten 370 um pieces keep the line's own
* capacitance (about 0.13 pF) spread out, so little of it dumps into HYS.
Xrup1 VBAT u1 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup2 u1 u2 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup3 u2 u3 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup4 u3 u4 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup5 u4 u5 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup6 u5 u6 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup7 u6 u7 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup8 u7 u8 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup9 u8 u9 VSS sky130_fd_pr__res_high_po w=0.35 l=370
Xrup10 u9 UP VSS sky130_fd_pr__res_high_po w=0.35 l=370

* Three 20 um devices in series limit the crowbar and the fall of HYS, whose
* charge comes from VBAT through its capacitor, to about 0.1 uA at release.
Xdown1a HYS FILT PULL1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdown1b PULL1 FILT PULL2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdown1c PULL2 FILT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* holds HYS near VBAT on a 1 V/us ramp, where the pull-up cannot
Xchys HYS VBAT sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second stage, HYS to DRIVE
* Two 20 um PMOS in series limit DRIVE's rise to about 0.2 uA at release and
* still let DRIVE follow a 1 V/us step in the good state within 0.3 V, which
* keeps the output PMOS off.
Xup2a DRIVE HYS LIFT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xup2b LIFT HYS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DRIVE pull-down, current-limited
* The output PMOS gate draws its charge from VBAT as DRIVE falls, so the fall
* is slowed to keep that current near 0.2 uA at 1.8 V. HYS clears the keeper
* well before DRIVE reaches the PMOS threshold.
Xdown2 DRIVE HYS DSINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ten native 0.42/25 in series with their gates on VBAT carry 0.18 to 0.19 uA
* at 1.8 V and still 37 to 49 nA at 0.9 V at the three corners, where a 5 V
* NMOS of the same strength at 1.8 V leaves DRIVE a few nA at 0.9 V.
Xlimit1 DSINK VBAT d1 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit2 d1 VBAT d2 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit3 d2 VBAT d3 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit4 d3 VBAT d4 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit5 d4 VBAT d5 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit6 d5 VBAT d6 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit7 d6 VBAT d7 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit8 d7 VBAT d8 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit9 d8 VBAT d9 VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xlimit10 d9 VBAT VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* holds DRIVE low against the output PMOS gate on a fast ramp
Xcdrive DRIVE VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output pull-up
* With VBAT steady the supply delivers only the load's share of the charging
* current, about a tenth of it, because the coupling capacitor returns the
* rest.
* The large PMOS charges RST through 0.57 MOhm, which caps that share near
* 0.35 uA at 1.84 V. It is 120 um wide for the fast drop to 0.9 V, where it
* runs in weak inversion at about 0.5 uA (ss, 0 C).
Xup3 PULL DRIVE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xrpull PULL RST VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100

* saturated at VBAT near 1.8 V, adds a nearly constant 2 uA at assertion
Xfast RST DRIVE VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Native follower from HYS: at 0.9 V the output PMOS only starts once DRIVE has fallen and then
* runs in weak inversion, while this native lifts RST as soon as HYS rises. 0.42/16 keeps it
* from fighting the keeper while HYS is half-way on a 1 V/ms fall.
Xfollow VBAT HYS RST VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output pull-down, current-limited
* The release current is mostly the recharge of the coupling capacitor. Eight
* 0.42/20 NMOS in series with their gates on VBAT hold it at 0.13 to 0.15 uA
* at 2 V at the three corners, so RST falls in about 100 us. The stack sits
* below the switch because above it, its channel would be discharged from
* VBAT through the gate capacitance at every release.
Xdown3 RST DRIVE SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsink1 SINK VBAT s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink2 s1 VBAT s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink3 s2 VBAT s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink4 s3 VBAT s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink5 s4 VBAT s5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink6 s5 VBAT s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink7 s6 VBAT s7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsink8 s7 VBAT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* coupling from VBAT, 13 pF nominal in sixteen 20 um plates
* At cap low this is nine times RST's 1 pF load and its parasitics, so RST
* follows a 1 V/us ramp while the PMOS is still in weak inversion.
Xccouple1 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple2 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple3 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple4 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple5 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple6 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple7 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple8 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple9 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple10 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple11 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple12 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple13 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple14 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple15 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xccouple16 RST VBAT sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* keeper enable
* KEEP, the keeper's gate, sets only once RST has fallen below about 50 mV.
* A native at Vgs = 0 sets a leakage-sized reference, and six mirror copies
* pull KEEP up against the native RST sense, which therefore trips at nUT ln 6.
* KEEP then climbs at pA to nA, so the keeper comes on gradually and the charge
* left on RST drains slowly. Once KEEP_N falls the reference is switched off
* and the hold PMOS latches KEEP to FEED. KEEP's capacitance to VSS is the
* gates of the keeper and the inverter.
Xreference REFERENCE VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xenable BIAS KEEP_N REFERENCE VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdiode BIAS BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror1 KEEP BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror2 KEEP BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror3 KEEP BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror4 KEEP BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror5 KEEP BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmirror6 KEEP BIAS FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsense KEEP RST VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 20 um, so that the latch closes over about a microsecond
Xhold KEEP KEEP_N FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clears KEEP as soon as HYS rises
Xclear KEEP HYS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KEEP crosses this inverter slowly, so its PMOS is three 20 um devices in
* series and draws on FEED's capacitor rather than on VBAT.
Xinvertp1 KEEP_N KEEP STEP1 FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvertp2 STEP1 KEEP STEP2 FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvertp3 STEP2 KEEP FEED FEED sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvertn KEEP_N KEEP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xckeepn KEEP_N FEED sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcbias BIAS VBAT sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* latch supply
* FEED follows VBAT through 5.2 MOhm with 0.4 pF to VSS. When VBAT collapses,
* KEEP stays up for a few us and the keeper holds RST at VSS instead of letting
* the coupling capacitor drag it below ground and keep that charge. The
* latch's PMOS wells sit on FEED for the same reason. FEED gets no capacitor
* to VBAT, because that would defeat the hold.
* The resistor is res_high_po, linear in its model, in four 1300 um pieces.
* Its own capacitance adds about 0.1 pF, so the MIM is 12.3 um square.
Xrfeed1 VBAT h1 VSS sky130_fd_pr__res_high_po w=0.35 l=1300
Xrfeed2 h1 h2 VSS sky130_fd_pr__res_high_po w=0.35 l=1300
Xrfeed3 h2 h3 VSS sky130_fd_pr__res_high_po w=0.35 l=1300
Xrfeed4 h3 FEED VSS sky130_fd_pr__res_high_po w=0.35 l=1300
Xcfeed FEED VSS sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3

* keeper
* Sinks the 11 uA that the coupling capacitor injects when VBAT rises at
* 1 V/us from 1.9 V, with RST under 15 mV at ss and 0 C.
Xkeep RST KEEP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FILT clamp
* A fast drop leaves FILT well above VBAT, and the detector's output NMOS has
* only tens of nA at 0.9 V to remove that charge. This native dumps it into
* VBAT. It carries no current in the good state (FILT at VBAT), and in reset
* it leaks at Vgs = 0 into FILT, up to about 35 mV through the filter
* resistor at ff and 70 C.
Xclamp FILT FILT VBAT VSS sky130_fd_pr__nfet_05v0_nvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends output_driver
