* input stage real parts, pfsf open or closed
.include spice/lna.spice
.include corner.spice
.include build/xschem/lna_core_loaded.spice

.include benches/supply.spice

vsup vdds 0 {vdd}
bref1o vdd iref1o i=100u*(temper+273.15)/300.15
bref2o vdd iref2o i=100u*(temper+273.15)/300.15
* the core's damped decoupling
cdec vdd dm 20p
rdec dm 0 6.7
cdu vdd 0 2p
* the collector feed resistors and their decoupling as in the core
xrc1 vdd vc1 0 rppd w=10e-6 l=4.7e-6 m=1 b=0
xcv1 vc1 0 cap_cmim w=30e-6 l=30e-6 m=4
xrc1o vdd vc1o 0 rppd w=10e-6 l=4.7e-6 m=1 b=0

* input view: probe at b1, collector on L_C1
ven en 0 {vdd}
xbias iref1 iref2 b1 b2 0 vdd en lna_bias
rb2 b2 0 10k
xin inb b1 c1 fb 0 lna_in
xlc1 vc1 c1 0 coil l={l_c1}
.if (pfsf == 1)
xlfb fb c1 0 coil l={l_fb}
.endif
iin 0 b1 dc 0 ac 1

* output view: probe at c1, base on L_B and the 50 ohm source, collector fed by a choke
xbiaso iref1o iref2o b1o b2o 0 vdd en lna_bias
rb2o b2o 0 10k
xino inbo b1o c1o fbo 0 lna_in
rsrc rfin 0 50
xlb rfin inbo 0 coil l={l_b}
lchoke vc1o c1o 1m
.if (pfsf == 1)
xlfbo fbo c1o 0 coil l={l_fb}
.endif
iout 0 c1o dc 0 ac 1

.options rshunt=1e12

.control
ac dec 200 0.1g 40g
let re_b1 = real(v(b1))
let re_c1 = real(v(c1o))
set wr_singlescale
set wr_vecnames
wrdata real_parts.dat re_b1 re_c1
.endc
.end
