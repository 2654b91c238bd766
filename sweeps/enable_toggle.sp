* dockradar-lna enable toggled under a -20 dBm tone, and power-up with en low then high
.include ../spice/lna.spice
lbond vdds vddr 1n
rbond vddr vdd 0.5

.csparam venhi={vdd}
vsup vdds 0 pwl(0 {vdd} 1 {vdd})
bref1 vdd iref1 i=100u*(temper+273.15)/300.15*v(vdds)/{vdd}
bref2 vdd iref2 i=100u*(temper+273.15)/300.15*v(vdds)/{vdd}
* 63.25 mV peak behind 50 ohm is -20 dBm available
vin src 0 dc 0 sin(0 63.246m 8.7g)
rsrc src rfin 50
rload rfout 0 50
* en at 10 MHz, 50 ns high and 50 ns low, 100 ps edges, through 50 ohm
ven ens 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
ren ens en 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

.control
save v(rfout) v(en) v(vdd) l.xlna.xlc1.lcoil#branch l.xlna.xlc2.lcoil#branch
set wr_singlescale
set wr_vecnames
let hi = venhi
tran 5p 1u 0 10p
wrdata toggle.dat v(rfout) v(en) i(l.xlna.xlc1.lcoil) i(l.xlna.xlc2.lcoil)

* power-up: the supply ramps in 1 ns from 10 mV with en low, en rises at 500 ns; no tone
alter @vin[sin] = [ 0 0 8.7g ]
alter @vsup[pwl] = [ 0 10m 1n 10m 2n $&hi ]
alter @ven[pulse] = [ 0 $&hi 500n 100p 100p 1 2 ]
tran 10p 1u 0 50p
wrdata powerup.dat v(rfout) v(en) v(vdd) i(l.xlna.xlc1.lcoil) i(l.xlna.xlc2.lcoil)
.endc
.end
