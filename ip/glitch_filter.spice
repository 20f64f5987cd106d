* VIGIL glitch filter

.subckt glitch_filter TRIP FILT VSS

* 14 MOhm arm, nineteen 100 um segments in a serpentine
* With the capacitor below and the output driver's input gates and FILT clamp
* (about 0.12 pF more) the time constant is 3.3 to 3.4 us at res and cap
* high. That stays inside 3 to 4 us over 0 to 70 C whether or not the poly's
* tc1 applies (ngspice drops it for this model, the kit gives about
* -2.5e-3/K).
Xr1 TRIP f1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr2 f1 f2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr3 f2 f3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr4 f3 f4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr5 f4 f5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr6 f5 f6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr7 f6 f7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr8 f7 f8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr9 f8 f9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr10 f9 f10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr11 f10 f11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr12 f11 f12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr13 f12 f13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr14 f13 f14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr15 f14 f15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr16 f15 f16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr17 f16 f17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr18 f17 f18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100
Xr19 f18 FILT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=100

* Kept small because its charge at release comes from VBAT. The driver's gates
* make up the rest of the filter capacitance.
Xc FILT VSS sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9

.ends glitch_filter
