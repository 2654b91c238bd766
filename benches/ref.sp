* dockradar-lna on-chip reference into the mirrors
.include ../spice/lna.spice
lbond vdds vddr 1n
rbond vddr vdd 0.5

* steady for the sweeps; the start-up runs ramp both from 10 mV, because the hbt
* self-heating network stalls at exactly 0 V
vsup vdds 0 pwl(0 {vdd} 1 {vdd})
ven en 0 pwl(0 {vdd} 1 {vdd})
.csparam vhi={vdd}
.csparam rsh={rsh_rppd}

* reference into the mirrors as drawn
xref vdd 0 out1 out2 start lna_ref
vout1 out1 iref1 0
vout2 out2 iref2 0
vstart start 0 0
rsrc rfin 0 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

* second reference, outputs held at 0.92 V, for the supply sweep
xheld held 0 hout1 hout2 0 lna_ref
vheld held 0 {vdd}
vhout1 hout1 0 0.92
vhout2 hout2 0 0.92

* circuit temperature, for the start-up target
btemp tsense 0 v=temper

.option method=gear reltol=1e-4

.control
save i(vout1) i(vout2) i(vstart) i(vhout1) i(vhout2) v(tsense)
let vdd = vhi

* supply sweep at the run's temperature, outputs held at 0.92 V
dc vheld 1.08 1.32 0.24
let held1 = abs(i(vhout1))
let held2 = abs(i(vhout2))
if length(held1) ne 2
  echo "error: the supply sweep did not run"
  quit 1
end
let change1 = abs(held1[1]/held1[0] - 1)*100
let change2 = abs(held2[1]/held2[0] - 1)*100
let supply_change_pct = change1 + (change2 gt change1)*(change2 - change1)
print supply_change_pct

* temperature sweep at the run's supply
dc temp 125 -40 -1
let temps = v(tsense)
let out1 = abs(i(vout1))
let out2 = abs(i(vout2))
if length(temps) ne 166
  echo "error: the temperature sweep did not run"
  quit 1
end
if abs(temps[98] - 27) gt 1e-6
  echo "error: the temperature sweep does not pass 27 C"
  quit 1
end
let ptat = (temps + 273.15)/300.15
let dev1 = vecmax(abs(out1/out1[98]/ptat - 1))*100
let dev2 = vecmax(abs(out2/out2[98]/ptat - 1))*100
let ptat_error_pct = dev1 + (dev2 gt dev1)*(dev2 - dev1)
let iref1_ua = out1[98]*1e6
let iref2_ua = out2[98]*1e6
print iref1_ua iref2_ua ptat_error_pct

* start-up after a 1 ns ramp, against 100 uA ptat at the corner's sheet resistance
let ramp_end = 2n
alter @vsup[pwl] = [ 0 10m 1n 10m 2n $&vdd ]
alter @ven[pwl] = [ 0 10m 1n 10m 2n $&vdd ]
tran 1n 4u 0 10n
let target = 100u*(v(tsense)+273.15)/300.15*260/rsh
let e1 = abs(i(vout1)/target - 1)
let e2 = abs(i(vout2)/target - 1)
let e = e1 + (e2 gt e1)*(e2 - e1)
let t_stop = time[length(time) - 1]
let e_end = e[length(e) - 1]
* a failed meas keeps its old value, so each one starts from a sentinel
let t_last = -1
let start_current = -1
meas tran t_last when e=0.01 cross=last
if e_end >= 0.01
  echo "error: an output is not within 1 % of its target at the run's end"
  let t_start = 999e-6
  let t_at = t_stop
else
  if t_last < 0
    echo "error: no crossing of the 1 % window"
    quit 1
  end
  let t_start = t_last - ramp_end
  if t_start < 0
    let t_start = 0
  end
  let t_at = ramp_end + t_start + 1u
end
if t_at > t_stop
  echo "error: the run ends before 1 us after t_start"
  quit 1
end
meas tran start_current find i(vstart) at=$&t_at
if start_current eq -1
  echo "error: the start-up current was not measured"
  quit 1
end
let t_start_1ns_us = t_start*1e6
let startup_1ns_na = abs(start_current)*1e9
print t_start_1ns_us startup_1ns_na
set t_first = "$&t_start_1ns_us"
set startup_first = "$&startup_1ns_na"

* the same after a 100 us ramp
let ramp_end = 100.001u
let t_run = ramp_end + 4u
alter @vsup[pwl] = [ 0 10m 1n 10m $&ramp_end $&vdd ]
alter @ven[pwl] = [ 0 10m 1n 10m $&ramp_end $&vdd ]
tran 10n $&t_run 0 100n
let target = 100u*(v(tsense)+273.15)/300.15*260/rsh
let e1 = abs(i(vout1)/target - 1)
let e2 = abs(i(vout2)/target - 1)
let e = e1 + (e2 gt e1)*(e2 - e1)
let t_stop = time[length(time) - 1]
let e_end = e[length(e) - 1]
let t_last = -1
let start_current = -1
meas tran t_last when e=0.01 cross=last
if e_end >= 0.01
  echo "error: an output is not within 1 % of its target at the run's end"
  let t_start = 999e-6
  let t_at = t_stop
else
  if t_last < 0
    echo "error: no crossing of the 1 % window"
    quit 1
  end
  let t_start = t_last - ramp_end
  if t_start < 0
    let t_start = 0
  end
  let t_at = ramp_end + t_start + 1u
end
if t_at > t_stop
  echo "error: the run ends before 1 us after t_start"
  quit 1
end
meas tran start_current find i(vstart) at=$&t_at
if start_current eq -1
  echo "error: the start-up current was not measured"
  quit 1
end
let t_start_100us_us = t_start*1e6
let startup_100us_na = abs(start_current)*1e9
let t_start_us = $t_first
if t_start_100us_us > t_start_us
  let t_start_us = t_start_100us_us
end
let startup_na = $startup_first
if startup_100us_na > startup_na
  let startup_na = startup_100us_na
end
print t_start_100us_us startup_100us_na t_start_us startup_na

.endc
.end
