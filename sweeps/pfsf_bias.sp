* input stage small-signal values at bias
.include spice/lna.spice
.include corner.spice
.include build/xschem/lna_core_loaded.spice

vsup vdd 0 {vdd}
bref1 vdd iref1 i=100u*(temper+273.15)/300.15
bref2 vdd iref2 i=100u*(temper+273.15)/300.15
ven en 0 {vdd}
xbias iref1 iref2 bias1 bias2 0 vdd en lna_bias
rbias2 bias2 0 10k

* the collector feed resistor as in the core sets V_CE1
xrc1 vdd vc1 0 rppd w=10e-6 l=4.7e-6 m=1 b=0

* bias tees keep the mirror and the collector feed out of the measured y-parameters
lfeed1 bias1 b1 1m
lfeed2 vc1 c1 1m
cport1 p1 b1 1
cport2 p2 c1 1
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
xin inb b1 c1 fb 0 lna_in
.options rshunt=1e12

.control
sp lin 10 0.1g 1g
let omega = 2*pi*real(frequency)
let c_mu_all = -imag(y_1_2)/omega
let g_m_all = real(y_2_1)
let r_pi_all = 1/real(y_1_1)
let c_mu = c_mu_all[9]
let g_m = g_m_all[9]
let r_pi = r_pi_all[0]
print c_mu g_m r_pi
.endc
.end
