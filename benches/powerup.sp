* dockradar-lna power-up, no input
.include ../spice/lna.spice
* the references come up with the supply, from the same iref at 27 C as supply.spice
.param iref=100u
.param ref_ratio={iref/100u}

* the nets that the shared analysis probes, and its run
.control
set lna = xlna
set iref1 = iref1
set iref2 = iref2
set run_end = "1u"
set max_step = "50p"
.endc
.include common/powerup.spice
bref1 vdd iref1 i=100u*{ref_ratio}*(temper+273.15)/300.15*v(vdds)/{vdd}
bref2 vdd iref2 i=100u*{ref_ratio}*(temper+273.15)/300.15*v(vdds)/{vdd}
xlna rfin rfout vdd 0 iref1 iref2 en lna
.end
