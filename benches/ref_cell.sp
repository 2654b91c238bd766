* dockradar-lna on-chip reference into 0.8 V loads
* the supply ramps in 1 ns from 10 mV, because the hbt self-heating network stalls at exactly 0 V
vsup vdd 0 pwl(0 10m 1n 10m 2n {vdd})
* both outputs held near the middle of the mirrors' reference pin range
vload1 iref1 0 0.8
vload2 iref2 0 0.8
xref vdd 0 iref1 iref2 0 lna_ref
* the ideal ptat ratio to 27 C, against which the currents are referred back to 27 C
bptat ptat 0 v=(temper+273.15)/300.15

.control
save i(vload1) i(vload2) v(ptat)
tran 1n 5u 0 5n
* sentinels: a failed meas keeps the old value
let i1 = -1
let i2 = -1
let ratio = -1
meas tran i1 avg i(vload1) from=4u to=5u
meas tran i2 avg i(vload2) from=4u to=5u
meas tran ratio avg v(ptat) from=4u to=5u
let iref1_ua = i1*1e6
let iref2_ua = i2*1e6
let iref1_27c_ua = iref1_ua/ratio
let iref2_27c_ua = iref2_ua/ratio
print iref1_ua iref2_ua iref1_27c_ua iref2_27c_ua
.endc
.end
