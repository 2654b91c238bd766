* dockradar-lna compression hold
.include ../spice/lna.spice
.include ../benches/supply.spice

vsup vdds 0 {vdd}
* en held high through its own source
ven en 0 {vdd}

* the tone of one p1db step, held for 1 us
bsrc src 0 v={emf}*sin(2*3.14159265*8.7e9*time)
rsrc src rfin 50
rload rfout 0 50
xlna rfin rfout vdd 0 iref1 iref2 en lna

.control
save v(rfout)
tran 1p 1u 0 4p
set wr_singlescale
set wr_vecnames
wrdata hold.dat v(rfout)
.endc
.end
