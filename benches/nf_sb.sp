* dockradar-lna noise figure on the on-chip reference
.include ../spice/lna.spice
.include onchip.spice

.control
set lna = xsb.xlna
.endc
.include common/nf.spice
xsb rfin rfout vdd 0 en lna_selfbiased
.end
