* dockradar-lna stage-1 bias response to the reference current
.include ../spice/lna.spice
.include ../benches/supply.spice

vsup vdds 0 {vdd}
ven en 0 {vdd}
* a small-signal current into the mirror's reference node, beside the reference itself
iref_ac 0 iref1 dc 0 ac 1u
rsrc rfin 0 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

.control
ac dec 50 10k 1g
let ic1 = abs(i(l.xlna.xlc1.lcoil))
set wr_singlescale
set wr_vecnames
wrdata bias_tau.dat ic1
.endc
.end
