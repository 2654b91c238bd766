.control
* off currents: en low, references flowing
op
let ic1_off = abs(i(l.{$lna}.xlc1.lcoil))
let ic2_off = abs(i(l.{$lna}.xlc2.lcoil))
let ic_off_ua = ic1_off*1e6
if ic2_off > ic1_off
  let ic_off_ua = ic2_off*1e6
end
print ic_off_ua
.endc
