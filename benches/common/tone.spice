vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}
* 6.325 mV peak behind 50 ohm is -40 dBm available
vin src 0 dc 0 sin(0 6.3246m 8.7g)
rsrc src rfin 50
rload rfout 0 50

* klu: the same figures as sparse and about 30 % less cpu in a long transient
.options klu
.control
save v(rfout) l.{$lna}.xlc1.lcoil#branch l.{$lna}.xlc2.lcoil#branch
tran 1p 12n 0 2p
* sentinels: a failed meas keeps the old value
let ic1 = -1
let ic2 = -1
meas tran ic1 avg i(l.{$lna}.xlc1.lcoil) from=6n to=12n
meas tran ic2 avg i(l.{$lna}.xlc2.lcoil) from=6n to=12n
if ic1 < 1m*ref_ratio or ic1 > 5m*ref_ratio or ic2 < 3m*ref_ratio or ic2 > 12m*ref_ratio
  echo "error: operating point out of range"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(rfout)
.endc
