* dockradar-lna enable: off currents with en low
.include ../spice/lna.spice
.include supply.spice

* the lna instance that the shared analysis probes
.control
set lna = xlna
.endc
.include common/enable_sources.spice
.include common/enable_off.spice
xlna rfin rfout vdd 0 iref1 iref2 en lna
.end
