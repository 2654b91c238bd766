* dockradar-lna two tones at 8.695 and 8.705 GHz, -35 dBm each
.include ../spice/lna.spice
.include supply.spice

vsup vdds 0 {vdd}
ven en 0 {vdd}
* 11.25 mV peak behind 50 ohm is -35 dBm available, for each tone
vtone1 src tone2 dc 0 sin(0 11.247m 8.695g)
vtone2 tone2 0 dc 0 sin(0 11.247m 8.705g)
rsrc src rfin 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

* At 10 MHz spacing the default tolerances leave lines near -100 dBm beside the tones, which move
* IIP3 by tenths of a dB, so the run is tightened.
.options reltol=1e-4 vntol=1e-9

.control
save v(rfout)
* the stage-1 bias settles with about 60 ns at typ; two windows of two 100 ns periods each follow 400 ns
tran 1p 800n 399n 2p
* evenly spaced samples, so that the fit weighs every part of a period alike
linearize v(rfout)
set wr_singlescale
set wr_vecnames
wrdata twotone_10mhz.dat v(rfout)
.endc
.end
