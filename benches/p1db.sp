* dockradar-lna input compression
.include ../spice/lna.spice
.include supply.spice

vsup vdds 0 {vdd}

* source emf envelope: a -40 dBm reference step, then -30 to -15 dBm in 1 dB steps of 30 ns
vamp amp 0 pwl(0n 6.325m 30n 6.325m 30.5n 20m 60n 20m 60.5n 22.44m 90n 22.44m 90.5n 25.18m
+ 120n 25.18m 120.5n 28.25m 150n 28.25m 150.5n 31.7m 180n 31.7m 180.5n 35.57m 210n 35.57m
+ 210.5n 39.91m 240n 39.91m 240.5n 44.77m 270n 44.77m 270.5n 50.24m 300n 50.24m 300.5n 56.37m
+ 330n 56.37m 330.5n 63.25m 360n 63.25m 360.5n 70.96m 390n 70.96m 390.5n 79.62m 420n 79.62m
+ 420.5n 89.34m 450n 89.34m 450.5n 100.2m 480n 100.2m 480.5n 112.5m 510n 112.5m)
bsrc src 0 v=v(amp)*sin(2*3.14159265*8.7e9*time)
rsrc src rfin 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 lna

.control
save v(rfout) v(xlna.c1) v(xlna.c2) v(xlna.xcore.e2) l.xlna.xlc1.lcoil#branch l.xlna.xlc2.lcoil#branch
tran 1p 510n 0 4p
* sentinels: a failed meas keeps the old value
let ic1 = -1
let ic2 = -1
meas tran ic1 avg i(l.xlna.xlc1.lcoil) from=10n to=30n
meas tran ic2 avg i(l.xlna.xlc2.lcoil) from=10n to=30n
if ic1 < 1m or ic1 > 5m or ic2 < 3m or ic2 > 12m
  echo "error: operating point out of range"
  quit 1
end
let vce1 = v(xlna.c1)
let vce2 = v(xlna.c2) - v(xlna.xcore.e2)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat v(rfout) vce1 vce2
.endc
.end
