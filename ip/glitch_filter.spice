* VIGIL glitch filter

.subckt glitch_filter TRIP FILT VSS

* 14 MOhm arm, one 1900 um body
* With the capacitor below and the output driver's input gates and FILT clamp
* (about 0.12 pF more) the time constant is 3.3 to 3.4 us at res and cap
* high. That stays inside 3 to 4 us over 0 to 70 C whether or not the poly's
* tc1 applies (ngspice drops it for this model, the kit gives about
* -2.5e-3/K). It is one body because a chain of nineteen 100 um segments settled
* into res_xhigh_po's false state on a falling ramp (tt, 0 C, one mismatch
* sample, FILT at -1.5 V), and one body has no inner joint that can run away.
Xr TRIP FILT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1900

* Kept small because its charge at release comes from VBAT. The driver's gates
* make up the rest of the filter capacitance.
Xc FILT VSS sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9

.ends glitch_filter
