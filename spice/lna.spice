* dockradar-lna top level
.include coil.spice

* coils, outside the drawn core
* noise and input match with C_in and C_pi
.param l_b=0.578n
* parallel resonance with 93 fF of C_mu at 8.7 GHz, series resonance with C_FB at 1.6 GHz
.param l_fb=3.73n
* stage-1 tank with the interstage load, fed from R_C1 and C_V1 in the core
.param l_c1=1.38n
* shunt arm of the output L-match with C_M, fed from R_C2 and C_V2 in the core
.param l_c2=1.04n

.subckt lna rfin rfout vdd gnd iref1 iref2 en

* input stage
xlb rfin inb gnd coil l={l_b}
xlfb fb c1 gnd coil l={l_fb}
xlc1 vc1 c1 gnd coil l={l_c1}

* output stage
xlc2 vc2 c2 gnd coil l={l_c2}

xcore vdd gnd iref1 iref2 inb fb c1 c2 rfout vc1 vc2 en lna_core
.ends lna

.subckt lna_selfbiased rfin rfout vdd gnd en

* on-chip reference
xref vdd gnd ref1 ref2 gnd lna_ref

* 0 V meters in the reference lines, so that benches read both currents
vref1 ref1 iref1 0
vref2 ref2 iref2 0

xlna rfin rfout vdd gnd iref1 iref2 en lna
.ends lna_selfbiased
