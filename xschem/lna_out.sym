v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -30 60 -30 40 {}
L 4 0 -60 0 -40 {}
L 4 120 0 100 0 {}
L 4 30 60 30 40 {}
L 4 70 60 70 40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=c1 dir=in sim_pinnumber=1}
B 5 -32.5 57.5 -27.5 62.5 {name=b2 dir=inout sim_pinnumber=2}
B 5 -2.5 -62.5 2.5 -57.5 {name=c2 dir=inout sim_pinnumber=3}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out sim_pinnumber=4}
B 5 27.5 57.5 32.5 62.5 {name=gnd dir=inout sim_pinnumber=5}
B 5 67.5 57.5 72.5 62.5 {name=e2 dir=inout sim_pinnumber=6}
T {c1} -95 -6 0 0 0.2 0.2 {}
T {b2} -30 24 0 0 0.2 0.2 {hcenter=true}
T {c2} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {out} 95 -6 0 1 0.2 0.2 {}
T {gnd} 30 24 0 0 0.2 0.2 {hcenter=true}
T {e2} 70 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -58 0 0 0.2 0.2 {}
