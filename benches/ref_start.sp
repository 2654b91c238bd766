* dockradar-lna on-chip reference start-up after a 1 ns and a 100 us supply ramp
.include ../spice/lna.spice
.param ramp_slow=100u

* two copies, one for each ramp; both ramp from 10 mV, because the hbt self-heating network stalls at exactly 0 V
lbond1 vdds1 vddr1 1n
rbond1 vddr1 vdd1 0.5
vsup1 vdds1 0 pwl(0 10m 1n 10m 2n {vdd})
ven1 en1 0 pwl(0 10m 1n 10m 2n {vdd})
xref1 vdd1 0 out11 out21 start1 lna_ref
vout11 out11 iref11 0
vout21 out21 iref21 0
vstart1 start1 0 0
rsrc1 rfin1 0 50
rload1 rfout1 0 50
xlna1 rfin1 rfout1 vdd1 0 iref11 iref21 en1 lna

lbond2 vdds2 vddr2 1n
rbond2 vddr2 vdd2 0.5
vsup2 vdds2 0 pwl(0 10m 1n 10m {1n + ramp_slow} {vdd})
ven2 en2 0 pwl(0 10m 1n 10m {1n + ramp_slow} {vdd})
xref2 vdd2 0 out12 out22 start2 lna_ref
vout12 out12 iref12 0
vout22 out22 iref22 0
vstart2 start2 0 0
rsrc2 rfin2 0 50
rload2 rfout2 0 50
xlna2 rfin2 rfout2 vdd2 0 iref12 iref22 en2 lna

* rppd sheet resistance at the corner and the run's temperature, from two 20 um wide replicas whose
* difference cancels the contacts and heads; the body's tempco (tc1 170 ppm/K) belongs to the sheet
* resistance, so the expected current follows it, while the cell's own contacts are held near 1 %
xrlong rl 0 0 rppd w=20e-6 l=200e-6 m=1 b=0
xrshort rs 0 0 rppd w=20e-6 l=100e-6 m=1 b=0
vrlong rl 0 10m
vrshort rs 0 10m
btemp tsense 0 v=temper
.option method=gear

.control
save i(vout11) i(vout21) i(vstart1) i(vout12) i(vout22) i(vstart2) v(tsense) i(vrlong) i(vrshort)

* the slow ramp's run ends 4 us after its ramp
tran 10n 104.001u 0 100n
let rlong = 10m/abs(i(vrlong))
let rshort = 10m/abs(i(vrshort))
let rsh = (rlong - rshort)*20/100
let rsh_ohm = rsh[length(rsh) - 1]
if rsh_ohm < 100
  echo "error: the replica resistors did not give a sheet resistance"
  quit 1
end
let target = 100u*(v(tsense)+273.15)/300.15*260/rsh_ohm

* each copy against 100 uA ptat at the corner's sheet resistance, from its ramp's end: 1 after the 1 ns
* ramp, 2 after the 100 us ramp
let ramp_end1 = 2n
let ramp_end2 = 100.001u
let t_stop = time[length(time) - 1]
foreach k 1 2
  let ramp_end = ramp_end{$k}
  let e1 = abs(i(vout1{$k})/target - 1)
  let e2 = abs(i(vout2{$k})/target - 1)
  let e = e1 + (e2 gt e1)*(e2 - e1)
  let e_end = e[length(e) - 1]
* a failed meas keeps its old value, so each one starts from a sentinel
  let t_last = -1
  let start_current = -1
* an output still outside the window at the run's end reads 999 us, and the injector is read there
  if e_end >= 0.01
    echo "note: an output is outside 1 % of its target at the run's end"
    let t_start = 999e-6
    let t_at = t_stop
    let current = i(vstart{$k})
    let start_current = current[length(current) - 1]
  else
    meas tran t_last when e=0.01 cross=last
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
  if t_start < 999e-6
    meas tran start_current find i(vstart{$k}) at=$&t_at
  end
  if start_current eq -1
    echo "error: the start-up current was not measured"
    quit 1
  end
  let t_start{$k} = t_start
  let startup{$k} = abs(start_current)
end

let t_start_1ns_us = t_start1*1e6
let t_start_100us_us = t_start2*1e6
let t_start_us = t_start_1ns_us + (t_start_100us_us gt t_start_1ns_us)*(t_start_100us_us - t_start_1ns_us)
let startup_1ns_na = startup1*1e9
let startup_100us_na = startup2*1e9
let startup_na = startup_1ns_na + (startup_100us_na gt startup_1ns_na)*(startup_100us_na - startup_1ns_na)
print rsh_ohm t_start_1ns_us t_start_100us_us t_start_us startup_1ns_na startup_100us_na startup_na
.endc
.end
