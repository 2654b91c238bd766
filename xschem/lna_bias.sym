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
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -30 -80 -30 -60 {}
L 4 30 -80 30 -60 {}
L 4 0 80 0 60 {}
L 4 70 -80 70 -60 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref1 dir=in sim_pinnumber=1}
B 5 -122.5 17.5 -117.5 22.5 {name=iref2 dir=in sim_pinnumber=2}
B 5 -32.5 -82.5 -27.5 -77.5 {name=b1 dir=out sim_pinnumber=3}
B 5 27.5 -82.5 32.5 -77.5 {name=b2 dir=out sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout sim_pinnumber=5}
B 5 67.5 -82.5 72.5 -77.5 {name=vdd dir=inout sim_pinnumber=6}
B 5 -122.5 47.5 -117.5 52.5 {name=en dir=in sim_pinnumber=7}
T {iref1} -95 -26 0 0 0.2 0.2 {}
T {iref2} -95 14 0 0 0.2 0.2 {}
T {b1} -30 -56 0 0 0.2 0.2 {hcenter=true}
T {b2} 30 -56 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 44 0 0 0.2 0.2 {hcenter=true}
T {vdd} 70 -56 0 0 0.2 0.2 {hcenter=true}
T {en} -95 44 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -78 0 0 0.2 0.2 {}
