* dockradar-lna enable on the on-chip reference: turn-on and turn-off
.include ../spice/lna.spice
.include onchip.spice

.control
set lna = xsb.xlna
.endc
.include common/enable_sources.spice
.include common/enable.spice
xsb rfin rfout vdd 0 en lna_selfbiased
.end
