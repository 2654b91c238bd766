* lumped spiral: q of 12 at 8.7 GHz, 5 fF per nH of oxide capacitance at each end
.subckt coil a b gnd l=1n
lcoil a mid {l}
rcoil mid b {2*3.14159265*8.7e9*l/12}
ca a gnd {5f*l/1n}
cb b gnd {5f*l/1n}
.ends coil
