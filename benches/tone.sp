* dockradar-lna 8.7 GHz tone at -40 dBm
.include ../spice/lna.spice
.include supply.spice

* the lna instance that the shared analysis probes
.control
set lna = xlna
.endc
.include common/tone.spice
xlna rfin rfout vdd 0 iref1 iref2 en lna
.end
