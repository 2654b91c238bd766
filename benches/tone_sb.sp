* dockradar-lna 8.7 GHz tone at -40 dBm on the on-chip reference
.include ../spice/lna.spice
.include onchip.spice

.control
set lna = xsb.xlna
.endc
.include common/tone.spice
xsb rfin rfout vdd 0 en lna_selfbiased
.end
