* dockradar-lna top level
.include coil.spice

.subckt lna rfin rfout vdd gnd iref1 iref2

* input stage coils
* noise and input match with C_in and C_pi
xlb rfin inb gnd coil l=0.5n
* sets f_par to 8.7 GHz with 98 fF of C_mu, f_ser to 0.70 GHz with C_FB
xlfb fb c1 gnd coil l=3.44n
* stage-1 tank with the interstage load
xlc1 vdd c1 gnd coil l=1.3n

* output stage coil
* shunt arm of the output L-match with C_M
xlc2 vdd c2 gnd coil l=2.15n

xcore vdd gnd iref1 iref2 inb fb c1 c2 rfout lna_core
.ends lna
