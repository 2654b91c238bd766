* dockradar-lna on-chip reference against supply
xheld held 0 hout1 hout2 0 lna_ref
vheld held 0 {vdd}
vhout1 hout1 0 0.92
vhout2 hout2 0 0.92

.control
save i(vhout1) i(vhout2)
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
.endc
.end
