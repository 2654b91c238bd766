vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}
vin src 0 dc 0 ac 1
* source resistor at 290 K and a silent load, as the noise figure defines them
rsrc src rfin 50
rload rfout 0 50 noisy=0
btemp tsense 0 v=temper

* klu gives wrong noise spectra in this ngspice build
.options sparse

.control
op
let ic1 = i(l.{$lna}.xlc1.lcoil)
let ic2 = i(l.{$lna}.xlc2.lcoil)
if ic1 < 1m*ref_ratio or ic1 > 5m*ref_ratio or ic2 < 3m*ref_ratio or ic2 > 12m*ref_ratio
  echo "error: operating point out of range"
  quit 1
end

* an instance temp= on the source resistor gives the wrong noise temperature in ngspice 45, so it is offset by dtemp
let source_offset = 16.85 - v(tsense)
alter rsrc dtemp = $&source_offset
noise v(rfout) vin lin 1 8.7g 8.7g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata nf.dat inoise_spectrum
.endc
