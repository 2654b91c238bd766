* bond wire and pad, ptat references from vdd
lbond vdds vddr 1n
rbond vddr vdd 0.5
bref1 vdd iref1 i=100u*(temper+273.15)/300.15
bref2 vdd iref2 i=100u*(temper+273.15)/300.15
