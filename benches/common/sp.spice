vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
op
let ic1 = i(l.{$lna}.xlc1.lcoil)
let ic2 = i(l.{$lna}.xlc2.lcoil)
if ic1 < 1m*ref_ratio or ic1 > 5m*ref_ratio or ic2 < 3m*ref_ratio or ic2 > 12m*ref_ratio
  echo "error: operating point out of range"
  quit 1
end

sp lin 400 0.1g 40g
wrs2p lna.s2p
.endc
