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
L 4 -130 -40 130 -40 {}
L 4 130 -40 130 40 {}
L 4 130 40 -130 40 {}
L 4 -130 40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -60 60 -60 40 {}
L 4 150 0 130 0 {}
L 4 0 60 0 40 {}
L 4 60 60 60 40 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inb dir=in sim_pinnumber=1}
B 5 -62.5 57.5 -57.5 62.5 {name=b1 dir=inout sim_pinnumber=2}
B 5 147.5 -2.5 152.5 2.5 {name=c1 dir=out sim_pinnumber=3}
B 5 -2.5 57.5 2.5 62.5 {name=fb dir=inout sim_pinnumber=4}
B 5 57.5 57.5 62.5 62.5 {name=gnd dir=inout sim_pinnumber=5}
T {inb} -125 -6 0 0 0.2 0.2 {}
T {b1} -60 24 0 0 0.2 0.2 {hcenter=true}
T {c1} 125 -6 0 1 0.2 0.2 {}
T {fb} 0 24 0 0 0.2 0.2 {hcenter=true}
T {gnd} 60 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -58 0 0 0.2 0.2 {}
