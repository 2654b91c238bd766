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
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 -30 80 -30 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 30 80 30 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -32.5 77.5 -27.5 82.5 {name=gnd dir=inout sim_pinnumber=2}
B 5 117.5 -22.5 122.5 -17.5 {name=iref1 dir=out sim_pinnumber=3}
B 5 117.5 17.5 122.5 22.5 {name=iref2 dir=out sim_pinnumber=4}
B 5 27.5 77.5 32.5 82.5 {name=gnd_start dir=inout sim_pinnumber=5}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {gnd} -30 44 0 0 0.2 0.2 {hcenter=true}
T {iref1} 95 -26 0 1 0.2 0.2 {}
T {iref2} 95 14 0 1 0.2 0.2 {}
T {gnd_start} 30 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -78 0 0 0.2 0.2 {}
