* VIGIL top level
* Leaf blocks come from ip/<block>.spice (sign-off supplies them). The detector and trim array are
* simulated from their extracted layouts, so only the wires between blocks keep estimated loads.

.subckt vigil VBAT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RST
xdetector VBAT VSS TRIP TA TB HA HB detector
xtrim VBAT VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TA TB trim_array
xhysteresis VBAT VSS HYS HA HB hysteresis
xfilter TRIP FILT VSS glitch_filter
xdriver VBAT VSS FILT RST HYS output_driver

* estimated wire loads
cwire_ta TA VBAT 4f
cwire_tb TB VBAT 4f
cwire_trip TRIP VSS 4f
cwire_filt FILT VSS 3f
cwire_hys HYS VBAT 8f
cwire_rst RST VSS 20f
.ends vigil
