* dockradar-lna input compression and stage breakdown
.include ../spice/lna.spice
.include supply.spice

vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}

* source emf envelope: a -40 dBm reference step, then -26 to -16 dBm in 1 dB steps and on to -10 dBm in
* 2 dB steps; the sweep starts one step below the -25 dBm limit of the compression and breakdown rows, so
* every judged point is swept, and above -16 dBm, past every point's compression, only the breakdown
* crossing is taken, between coarser steps
* near compression the bias settles with the stage-1 time constant, 83 ns at slow, -40 C, 1.08 V (make tau),
* so each step lasts 130 ns and the post fits its last 40 ns; the post fails a step whose gain still moves
.param step=130n
.csparam step={step}
vamp amp 0 pwl(0 6.325m {1*step} 6.325m {1*step+0.5n} 31.7m {2*step} 31.7m {2*step+0.5n} 35.57m
+ {3*step} 35.57m {3*step+0.5n} 39.91m {4*step} 39.91m {4*step+0.5n} 44.77m {5*step} 44.77m
+ {5*step+0.5n} 50.24m {6*step} 50.24m {6*step+0.5n} 56.37m {7*step} 56.37m {7*step+0.5n} 63.25m
+ {8*step} 63.25m {8*step+0.5n} 70.96m {9*step} 70.96m {9*step+0.5n} 79.62m {10*step} 79.62m
+ {10*step+0.5n} 89.34m {11*step} 89.34m {11*step+0.5n} 100.2m {12*step} 100.2m
+ {12*step+0.5n} 126.2m {13*step} 126.2m {13*step+0.5n} 158.9m {14*step} 158.9m
+ {14*step+0.5n} 200m {15*step} 200m)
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
save v(rfout) v(xlna.c1) v(xlna.c2) v(xlna.xcore.e2) l.xlna.xlc1.lcoil#branch l.xlna.xlc2.lcoil#branch
+ v(iref1) v(xlna.xcore.b1) v(iref2) v(xlna.xcore.b2)

* stage breakdown with the base networks as drawn: the coils' supply ends are swept from their own
* source while the references stay fixed; drive is the drop across each base feed, so it takes the
* sign of the base current
* the sweep stops at 2.2 V because beyond it the runaway current at the fast corner stalls the solver
alter rcoil1 = 1m
alter rcoil2 = 1m
dc vcoil 0.8 2.2 0.01
let vce1 = v(xlna.c1)
let vce2 = v(xlna.c2) - v(xlna.xcore.e2)
let drive1 = v(iref1) - v(xlna.xcore.b1)
let drive2 = v(iref2) - v(xlna.xcore.b2)
set wr_singlescale
set wr_vecnames
wrdata p1db_bv.dat vce1 drive1 vce2 drive2
alter rcoil1 = 1e12
alter rcoil2 = 1e12

let stop = 15 * step
tran 1p $&stop 0 4p
* sentinels: a failed meas keeps the old value
let ic1 = -1
let ic2 = -1
meas tran ic1 avg i(l.xlna.xlc1.lcoil) from=10n to=30n
meas tran ic2 avg i(l.xlna.xlc2.lcoil) from=10n to=30n
if ic1 < 1m*ref_ratio or ic1 > 5m*ref_ratio or ic2 < 3m*ref_ratio or ic2 > 12m*ref_ratio
  echo "error: operating point out of range"
  quit 1
end
let vce1 = v(xlna.c1)
let vce2 = v(xlna.c2) - v(xlna.xcore.e2)
wrdata p1db.dat v(rfout) vce1 vce2
.endc
.end
