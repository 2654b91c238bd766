* amp, with a port and a parameter on a continuation line
.subckt amp in out vdd gnd
+ vb gain=2
R1 in out 1k
R2 vb gnd 10k
.ends
