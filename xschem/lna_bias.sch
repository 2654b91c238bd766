v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=iref1}
C {ipin.sym} -300 -230 0 0 {name=p2 lab=iref2}
C {opin.sym} -300 -200 0 0 {name=p3 lab=b1}
C {opin.sym} -300 -170 0 0 {name=p4 lab=b2}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=gnd}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=vdd}
C {ipin.sym} -300 -80 0 0 {name=p7 lab=en}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rb1c
w=0.5e-6
l=79e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 160 90 0 0 {name=qr1
model=npn13G2
spiceprefix=X
Nx=2}
N 180 90 235 90 {lab=gnd}
C {lab_pin.sym} 235 90 0 1 {name=l6 sig_type=std_logic lab=gnd}
N 0 30 0 90 {lab=r1b}
N 0 90 140 90 {lab=r1b}
C {lab_pin.sym} 0 90 0 0 {name=l7 sig_type=std_logic lab=r1b}
C {sg13g2_pr/rsil.sym} 180 200 0 0 {name=r1
w=2e-6
l=1.7e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 180 230 180 250 {lab=gnd}
C {lab_pin.sym} 180 250 0 0 {name=l8 sig_type=std_logic lab=gnd}
N 180 120 180 170 {lab=r1c}
C {lab_pin.sym} 180 145 0 0 {name=l9 sig_type=std_logic lab=r1c}
C {sg13g2_pr/rppd.sym} 440 20 0 0 {name=rb1
w=2e-6
l=12.2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 440 50 440 70 {lab=b1}
C {lab_pin.sym} 440 70 0 0 {name=l10 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cmim.sym} 700 20 0 0 {name=cr1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
N 700 50 700 70 {lab=gnd}
C {lab_pin.sym} 700 70 0 0 {name=l11 sig_type=std_logic lab=gnd}
N 0 -30 0 -80 {lab=iref1}
N 0 -80 180 -80 {lab=iref1}
N 180 -80 440 -80 {lab=iref1}
N 440 -80 700 -80 {lab=iref1}
N 180 -80 180 60 {lab=iref1}
N 440 -80 440 -10 {lab=iref1}
N 700 -80 700 -10 {lab=iref1}
C {lab_pin.sym} 0 -80 0 0 {name=l12 sig_type=std_logic lab=iref1}
T {mirror 1: Nx=2 reference, ratio 25 to Q1} -40 -180 0 0 0.3 0.3 {}
T {25 x R_B1 in the base lead
matches the ballast drop} -250 -20 0 0 0.25 0.25 {}
T {10 ohm sets the ratio up by
4 % for the base currents} 320 180 0 0 0.25 0.25 {}
T {ballast R_B1 1.35 kohm from the decoupled
reference node: high for its noise at b1, low
enough that Q1's base does not float up in
avalanche near P1dB and that the bias settles
within 75 ns at slow, -40 C} 380 110 0 0 0.25 0.25 {}
T {decouples the
reference node} 660 110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1150 0 0 0 {name=rb2c
w=0.5e-6
l=70e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/npn13G2.sym} 1310 90 0 0 {name=qr2
model=npn13G2
spiceprefix=X
Nx=1}
N 1330 90 1385 90 {lab=gnd}
C {lab_pin.sym} 1385 90 0 1 {name=l13 sig_type=std_logic lab=gnd}
N 1150 30 1150 90 {lab=r2b}
N 1150 90 1290 90 {lab=r2b}
C {lab_pin.sym} 1150 90 0 0 {name=l14 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 1330 200 0 0 {name=re2
w=0.5e-6
l=1.8e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1330 230 1330 250 {lab=gnd}
C {lab_pin.sym} 1330 250 0 0 {name=l15 sig_type=std_logic lab=gnd}
N 1330 120 1330 170 {lab=r2e}
C {lab_pin.sym} 1330 145 0 0 {name=l16 sig_type=std_logic lab=r2e}
C {sg13g2_pr/rppd.sym} 1590 20 0 0 {name=rb2
w=1e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1590 50 1590 70 {lab=b2}
C {lab_pin.sym} 1590 70 0 0 {name=l17 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 1850 20 0 0 {name=cr2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
N 1850 50 1850 70 {lab=gnd}
C {lab_pin.sym} 1850 70 0 0 {name=l18 sig_type=std_logic lab=gnd}
N 1150 -30 1150 -80 {lab=iref2}
N 1150 -80 1330 -80 {lab=iref2}
N 1330 -80 1590 -80 {lab=iref2}
N 1590 -80 1850 -80 {lab=iref2}
N 1330 -80 1330 60 {lab=iref2}
N 1590 -80 1590 -10 {lab=iref2}
N 1850 -80 1850 -10 {lab=iref2}
C {lab_pin.sym} 1150 -80 0 0 {name=l19 sig_type=std_logic lab=iref2}
T {mirror 2: Nx=1 reference, ratio 60 to Q2} 1110 -180 0 0 0.3 0.3 {}
T {60 x R_B2 in the
reference base lead} 900 -20 0 0 0.25 0.25 {}
T {910 ohm is 60 x R_E, raised
7 % for the base currents} 1470 180 0 0 0.25 0.25 {}
T {590 ohm, low enough to lift
Q2's breakdown above open-base} 1530 110 0 0 0.25 0.25 {}
T {decouples the
reference node} 1810 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=minvp
l=0.13u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2170 30 2170 50 {lab=enb}
C {lab_pin.sym} 2170 50 0 0 {name=l40 sig_type=std_logic lab=enb}
N 2130 0 2110 0 {lab=en}
C {lab_pin.sym} 2110 0 0 0 {name=l41 sig_type=std_logic lab=en}
N 2170 -30 2170 -50 {lab=vdd}
C {lab_pin.sym} 2170 -50 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 2170 0 2190 0 {lab=vdd}
C {lab_pin.sym} 2190 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 200 0 0 {name=minvn
l=0.13u
w=0.5u
ng=1
m=1
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2170 170 2170 150 {lab=enb}
C {lab_pin.sym} 2170 150 0 0 {name=l44 sig_type=std_logic lab=enb}
N 2130 200 2110 200 {lab=en}
C {lab_pin.sym} 2110 200 0 0 {name=l45 sig_type=std_logic lab=en}
N 2170 230 2170 250 {lab=gnd}
C {lab_pin.sym} 2170 250 0 0 {name=l46 sig_type=std_logic lab=gnd}
N 2170 200 2190 200 {lab=gnd}
C {lab_pin.sym} 2190 200 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 200 0 0 {name=msw1
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2470 170 2470 150 {lab=iref1}
C {lab_pin.sym} 2470 150 0 0 {name=l48 sig_type=std_logic lab=iref1}
N 2430 200 2410 200 {lab=enb}
C {lab_pin.sym} 2410 200 0 0 {name=l49 sig_type=std_logic lab=enb}
N 2470 230 2470 250 {lab=gnd}
C {lab_pin.sym} 2470 250 0 0 {name=l50 sig_type=std_logic lab=gnd}
N 2470 200 2490 200 {lab=gnd}
C {lab_pin.sym} 2490 200 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=msw2
l=0.13u
w=2u
ng=1
m=1
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2720 170 2720 150 {lab=iref2}
C {lab_pin.sym} 2720 150 0 0 {name=l52 sig_type=std_logic lab=iref2}
N 2680 200 2660 200 {lab=enb}
C {lab_pin.sym} 2660 200 0 0 {name=l53 sig_type=std_logic lab=enb}
N 2720 230 2720 250 {lab=gnd}
C {lab_pin.sym} 2720 250 0 0 {name=l54 sig_type=std_logic lab=gnd}
N 2720 200 2740 200 {lab=gnd}
C {lab_pin.sym} 2740 200 0 1 {name=l55 sig_type=std_logic lab=gnd}
T {enable: en high for on; the inverter
drives both reference switches} 2080 -180 0 0 0.3 0.3 {}
T {minimum inverter: its load is two
switch gates, under 10 fF} 2040 290 0 0 0.25 0.25 {}
T {2 um holds a reference node within
about 70 mV of gnd at 130 uA (fast, 125 C),
so both bases sit far below turn-on} 2400 290 0 0 0.25 0.25 {}
T {junction areas and perimeters given, so the
off switches load the decoupled reference
nodes with their few fF} 2400 370 0 0 0.25 0.25 {}
