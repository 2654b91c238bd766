lbond vdds vddr 1n
rbond vddr vdd 0.5

* the supply ramps in 1 ns from 10 mV, because the hbt self-heating network stalls at exactly 0 V
vsup vdds 0 pwl(0 10m 1n 10m 2n {vdd})
* en is high from the start, so it ramps with the supply
ven en 0 pwl(0 10m 1n 10m 2n {vdd})
rsrc rfin 0 50
rload rfout 0 50

* klu: the same figures as sparse and about 30 % less cpu in a long transient
.options klu
.control
save v(vdds) i(vsup) v(vdd) v($iref1) v($iref2) v(rfout) v({$lna}.c1) v({$lna}.c2) v({$lna}.xcore.e2) l.{$lna}.xlc1.lcoil#branch l.{$lna}.xlc2.lcoil#branch
tran 10p $run_end 0 $max_step
let supply_power = -v(vdds)*i(vsup)
let vce1 = v({$lna}.c1)
let vce2 = v({$lna}.c2) - v({$lna}.xcore.e2)

* power over the run's last 0.1 us, ringing over its last 0.2 us
let t_end = $run_end
let power_from = t_end - 0.1u
let ring_from = t_end - 0.2u

* sentinels: a failed meas keeps the old value
let power = -1
let ring_rfout = -1
let ring_vdd = -1
let ring_c1 = -1
let vdd_peak = -1
let vce1_peak = -1
let vce2_peak = -1
let ic1 = -1
let ic2 = -1
let vdd_chip = -1
let v_iref1 = -1
let v_iref2 = -1
meas tran power avg supply_power from=$&power_from to=$&t_end
meas tran ring_rfout pp v(rfout) from=$&ring_from to=$&t_end
meas tran ring_vdd pp v(vdd) from=$&ring_from to=$&t_end
meas tran ring_c1 pp v({$lna}.c1) from=$&ring_from to=$&t_end
meas tran vdd_peak max v(vdd)
meas tran vce1_peak max vce1
meas tran vce2_peak max vce2
meas tran ic1 avg i(l.{$lna}.xlc1.lcoil) from=$&power_from to=$&t_end
meas tran ic2 avg i(l.{$lna}.xlc2.lcoil) from=$&power_from to=$&t_end
meas tran vdd_chip avg v(vdd) from=$&power_from to=$&t_end
meas tran v_iref1 avg v($iref1) from=$&power_from to=$&t_end
meas tran v_iref2 avg v($iref2) from=$&power_from to=$&t_end
if power < 0 or ring_rfout < 0 or ring_vdd < 0 or ring_c1 < 0 or vdd_peak < 0 or vce1_peak < 0 or vce2_peak < 0 or ic1 < 0 or ic2 < 0 or vdd_chip < 0 or v_iref1 < 0 or v_iref2 < 0
  echo "error: a measure failed"
  quit 1
end

let ring = ring_rfout
if ring_vdd > ring
  let ring = ring_vdd
end
if ring_c1 > ring
  let ring = ring_c1
end
let vce_peak = vce1_peak
if vce2_peak > vce_peak
  let vce_peak = vce2_peak
end
let power_mw = power*1e3
let ring_mv = ring*1e3
let vdd_peak_v = vdd_peak
let vce_peak_v = vce_peak
let ic1_ma = ic1*1e3
let ic2_ma = ic2*1e3
let vdd_chip_v = vdd_chip
let v_iref1_v = v_iref1
let v_iref2_v = v_iref2
print power_mw ring_mv vdd_peak_v vce_peak_v ic1_ma ic2_ma vdd_chip_v v_iref1_v v_iref2_v
.endc
