* dockradar-lna on-chip reference over temperature
.include ../spice/lna.spice
lbond vdds vddr 1n
rbond vddr vdd 0.5
vsup vdds 0 {vdd}
ven en 0 {vdd}

* reference into the mirrors as drawn
xref vddref 0 out1 out2 start lna_ref
vref vdd vddref 0
vout1 out1 iref1 0
vout2 out2 iref2 0
vstart start 0 0
rsrc rfin 0 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna
btemp tsense 0 v=temper

.control
save i(vout1) i(vout2) i(vref) v(tsense)

* from hot to cold, because the fast corner's operating point fails to converge at -40 C from scratch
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
let supply = abs(i(vref))
let ref_supply_ua = supply[98]*1e6
wrdata ref_temperature.dat out1 out2
print iref1_ua iref2_ua ptat_error_pct ref_supply_ua
.endc
.end
