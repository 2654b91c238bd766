* bond wire and pad, references from lna_ref
lbond vdds vddr 1n
rbond vddr vdd 0.5
* the benches' bounds on the stage currents are set at 100 uA, which lna_ref gives at 27 C
.csparam ref_ratio=1
