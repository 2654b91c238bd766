* dockradar-lna s-parameters
.include ../spice/lna.spice
.include supply.spice

* the lna instance that the shared analysis probes
.control
set lna = xlna
.endc
.include common/sp.spice
xlna rfin rfout vdd 0 iref1 iref2 en lna
.end
