* a subcircuit pin named gnd, joined outside to node b, which 1 kohm takes to ground
* if the pin stayed a pin, 1 V would see 2 kohm (0.5 mA); if ngspice makes it the global ground, 1 kohm (1 mA)
.subckt load in gnd
r1 in gnd 1k
.ends
v1 a 0 1
x1 a b load
r2 b 0 1k
.control
op
print -i(v1)
.endc
.end
