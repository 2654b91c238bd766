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
L 4 -130 -80 130 -80 {}
L 4 130 -80 130 80 {}
L 4 130 80 -130 80 {}
L 4 -130 80 -130 -80 {}
L 4 -60 -100 -60 -80 {}
L 4 -30 100 -30 80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 30 100 30 80 {}
L 4 0 -100 0 -80 {}
L 4 60 -100 60 -80 {}
L 4 150 0 130 0 {}
L 4 90 -100 90 -80 {}
L 4 120 -100 120 -80 {}
L 4 -150 60 -130 60 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -32.5 97.5 -27.5 102.5 {name=gnd dir=inout sim_pinnumber=2}
B 5 -152.5 -42.5 -147.5 -37.5 {name=iref1 dir=in sim_pinnumber=3}
B 5 -152.5 -2.5 -147.5 2.5 {name=iref2 dir=in sim_pinnumber=4}
B 5 -152.5 37.5 -147.5 42.5 {name=inb dir=in sim_pinnumber=5}
B 5 27.5 97.5 32.5 102.5 {name=fb dir=inout sim_pinnumber=6}
B 5 -2.5 -102.5 2.5 -97.5 {name=c1 dir=inout sim_pinnumber=7}
B 5 57.5 -102.5 62.5 -97.5 {name=c2 dir=inout sim_pinnumber=8}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=out sim_pinnumber=9}
B 5 87.5 -102.5 92.5 -97.5 {name=vc1 dir=inout sim_pinnumber=10}
B 5 117.5 -102.5 122.5 -97.5 {name=vc2 dir=inout sim_pinnumber=11}
B 5 -152.5 57.5 -147.5 62.5 {name=en dir=in sim_pinnumber=12}
T {vdd} -60 -76 0 0 0.2 0.2 {hcenter=true}
T {gnd} -30 64 0 0 0.2 0.2 {hcenter=true}
T {iref1} -125 -46 0 0 0.2 0.2 {}
T {iref2} -125 -6 0 0 0.2 0.2 {}
T {inb} -125 34 0 0 0.2 0.2 {}
T {fb} 30 64 0 0 0.2 0.2 {hcenter=true}
T {c1} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {c2} 60 -76 0 0 0.2 0.2 {hcenter=true}
T {out} 125 -6 0 1 0.2 0.2 {}
T {vc1} 90 -76 0 0 0.2 0.2 {hcenter=true}
T {vc2} 120 -76 0 0 0.2 0.2 {hcenter=true}
T {en} -125 54 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -98 0 0 0.2 0.2 {}
