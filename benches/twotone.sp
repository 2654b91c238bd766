* dockradar-lna two tones at 8.6 and 8.8 GHz, -35 dBm each
.include ../spice/lna.spice
.include supply.spice

vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}
* 11.25 mV peak behind 50 ohm is -35 dBm available, for each tone
vtone1 src tone2 dc 0 sin(0 11.247m 8.6g)
vtone2 tone2 0 dc 0 sin(0 11.247m 8.8g)
rsrc src rfin 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

.control
save v(rfout)
tran 1p 25n 0 2p
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(rfout)
.endc
.end
