* bond wire and pad, ptat references from vdd
lbond vdds vddr 1n
rbond vddr vdd 0.5
* reference current at 27 C
* ngspice keeps the last of two .param lines of one name, so a .param iref in the header loses to this
* default. A run at another value places its own .param iref after the circuit (sim.run.overridden).
.param iref=100u
* numparam's 100u differs from the b-source's own in the last bit, so the sources scale their own 100u
* by this ratio, which is exactly 1 by default and keeps every figure at 100 uA as it was
.param ref_ratio={iref/100u}
* the benches' bounds on the stage currents are set at 100 uA and scale with the reference
.csparam ref_ratio={ref_ratio}
bref1 vdd iref1 i=100u*{ref_ratio}*(temper+273.15)/300.15
bref2 vdd iref2 i=100u*{ref_ratio}*(temper+273.15)/300.15
