* dockradar-lna s21 over temperature
.include ../spice/lna.spice
.include supply.spice

vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
xlna rfin rfout vdd 0 iref1 iref2 en lna

.control
foreach t -40 27 125
  option temp=$t
  op
  let ic1 = i(l.xlna.xlc1.lcoil)
  let ic2 = i(l.xlna.xlc2.lcoil)
  if ic1 < 1m*ref_ratio or ic1 > 5m*ref_ratio or ic2 < 3m*ref_ratio or ic2 > 12m*ref_ratio
    echo "error: operating point out of range at $t C"
    quit 1
  end
  sp lin 3 8.6g 8.8g
  wrs2p lna_{$t}.s2p
end
.endc
.end
