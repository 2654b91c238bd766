* dockradar-lna stage breakdown under a tone switched on abruptly
.include ../spice/lna.spice
.include supply.spice

vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}

* 63.25 mV peak behind 50 ohm is -20 dBm available
.param emf=63.246m
* the tone is switched on within one period and held; 10 ns is 87 periods, so it starts at a zero crossing
.param onset=10n
* four time constants of the stage-1 bias, which is 83 ns at slow, -40 C, 1.08 V (make tau); size it again from the
* new time constant whenever the bias network changes
.param hold=340n
.csparam onset={onset}
.csparam hold={hold}
vamp amp 0 pwl(0 0 {onset} 0 {onset+100p} {emf})
bsrc src 0 v=v(amp)*sin(2*3.14159265*8.7e9*time)
rsrc src rfin 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

* breakdown sweep source on the coils' supply ends, tied on only for the dc analysis so that the
* collector feed resistors stay out of the sweep
vcoil coil 0 0
rcoil1 coil xlna.vc1 1e12
rcoil2 coil xlna.vc2 1e12

* klu: the same figures as sparse and about 30 % less cpu in a long transient
.options klu
.control
save v(amp) v(xlna.c1) v(xlna.c2) v(xlna.xcore.e2) l.xlna.xlc1.lcoil#branch l.xlna.xlc2.lcoil#branch
+ v(iref1) v(xlna.xcore.b1) v(iref2) v(xlna.xcore.b2)

* stage breakdown with the base networks as drawn, swept exactly as in the p1db bench
alter rcoil1 = 1m
alter rcoil2 = 1m
dc vcoil 0.8 2.2 0.01
let vce1 = v(xlna.c1)
let vce2 = v(xlna.c2) - v(xlna.xcore.e2)
let drive1 = v(iref1) - v(xlna.xcore.b1)
let drive2 = v(iref2) - v(xlna.xcore.b2)
set wr_singlescale
set wr_vecnames
wrdata onset_bv.dat vce1 drive1 vce2 drive2
alter rcoil1 = 1e12
alter rcoil2 = 1e12

let stop = onset + hold
tran 1p $&stop 0 4p
* sentinels: a failed meas keeps the old value
let ic1 = -1
let ic2 = -1
let idle = onset - 2n
meas tran ic1 avg i(l.xlna.xlc1.lcoil) from=2n to=$&idle
meas tran ic2 avg i(l.xlna.xlc2.lcoil) from=2n to=$&idle
if ic1 < 1m*ref_ratio or ic1 > 5m*ref_ratio or ic2 < 3m*ref_ratio or ic2 > 12m*ref_ratio
  echo "error: operating point out of range"
  quit 1
end
let vce1 = v(xlna.c1)
let vce2 = v(xlna.c2) - v(xlna.xcore.e2)
wrdata onset.dat v(amp) vce1 vce2
.endc
.end
