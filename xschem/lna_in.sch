v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=inb}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=b1}
C {opin.sym} -200 -200 0 0 {name=p3 lab=c1}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=fb}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=q1a
model=npn13G2
spiceprefix=X
Nx=10}
N 120 -230 120 -250 {lab=c1}
C {lab_pin.sym} 120 -250 0 0 {name=l6 sig_type=std_logic lab=c1}
N 80 -200 60 -200 {lab=b1}
C {lab_pin.sym} 60 -200 0 0 {name=l7 sig_type=std_logic lab=b1}
N 120 -170 120 -150 {lab=gnd}
C {lab_pin.sym} 120 -150 0 0 {name=l8 sig_type=std_logic lab=gnd}
N 120 -200 175 -200 {lab=gnd}
N 175 -200 175 -150 {lab=gnd}
C {lab_pin.sym} 175 -150 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 270 -200 0 0 {name=q1b
model=npn13G2
spiceprefix=X
Nx=10}
N 290 -230 290 -250 {lab=c1}
C {lab_pin.sym} 290 -250 0 0 {name=l10 sig_type=std_logic lab=c1}
N 250 -200 230 -200 {lab=b1}
C {lab_pin.sym} 230 -200 0 0 {name=l11 sig_type=std_logic lab=b1}
N 290 -170 290 -150 {lab=gnd}
C {lab_pin.sym} 290 -150 0 0 {name=l12 sig_type=std_logic lab=gnd}
N 290 -200 345 -200 {lab=gnd}
N 345 -200 345 -150 {lab=gnd}
C {lab_pin.sym} 345 -150 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 -200 0 0 {name=q1c
model=npn13G2
spiceprefix=X
Nx=10}
N 460 -230 460 -250 {lab=c1}
C {lab_pin.sym} 460 -250 0 0 {name=l14 sig_type=std_logic lab=c1}
N 420 -200 400 -200 {lab=b1}
C {lab_pin.sym} 400 -200 0 0 {name=l15 sig_type=std_logic lab=b1}
N 460 -170 460 -150 {lab=gnd}
C {lab_pin.sym} 460 -150 0 0 {name=l16 sig_type=std_logic lab=gnd}
N 460 -200 515 -200 {lab=gnd}
N 515 -200 515 -150 {lab=gnd}
C {lab_pin.sym} 515 -150 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 610 -200 0 0 {name=q1d
model=npn13G2
spiceprefix=X
Nx=10}
N 630 -230 630 -250 {lab=c1}
C {lab_pin.sym} 630 -250 0 0 {name=l18 sig_type=std_logic lab=c1}
N 590 -200 570 -200 {lab=b1}
C {lab_pin.sym} 570 -200 0 0 {name=l19 sig_type=std_logic lab=b1}
N 630 -170 630 -150 {lab=gnd}
C {lab_pin.sym} 630 -150 0 0 {name=l20 sig_type=std_logic lab=gnd}
N 630 -200 685 -200 {lab=gnd}
N 685 -200 685 -150 {lab=gnd}
C {lab_pin.sym} 685 -150 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 -200 0 0 {name=q1e
model=npn13G2
spiceprefix=X
Nx=10}
N 800 -230 800 -250 {lab=c1}
C {lab_pin.sym} 800 -250 0 0 {name=l22 sig_type=std_logic lab=c1}
N 760 -200 740 -200 {lab=b1}
C {lab_pin.sym} 740 -200 0 0 {name=l23 sig_type=std_logic lab=b1}
N 800 -170 800 -150 {lab=gnd}
C {lab_pin.sym} 800 -150 0 0 {name=l24 sig_type=std_logic lab=gnd}
N 800 -200 855 -200 {lab=gnd}
N 855 -200 855 -150 {lab=gnd}
C {lab_pin.sym} 855 -150 0 1 {name=l25 sig_type=std_logic lab=gnd}
T {50 emitters at 50 uA each (2.5 mA)
keep C_pi near 150 fF} 60 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=cin
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X}
N 0 10 0 -10 {lab=b1}
C {lab_pin.sym} 0 -10 0 0 {name=l26 sig_type=std_logic lab=b1}
N 0 70 0 90 {lab=inb}
C {lab_pin.sym} 0 90 0 0 {name=l27 sig_type=std_logic lab=inb}
T {dc block and series arm
of the input match with L_B} -60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=cfb
model=cap_cmim
w=30e-6
l=30e-6
m=2
spiceprefix=X}
N 800 -30 800 -50 {lab=b1}
C {lab_pin.sym} 800 -50 0 0 {name=l36 sig_type=std_logic lab=b1}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=rfb
w=10e-6
l=0.96e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 800 130 800 150 {lab=fb}
C {lab_pin.sym} 800 150 0 0 {name=l37 sig_type=std_logic lab=fb}
N 800 30 800 70 {lab=fbm}
C {lab_pin.sym} 800 50 0 0 {name=l38 sig_type=std_logic lab=fbm}
T {sets f_ser to 1.6 GHz with L_FB,
below the 2.3 GHz unstable band;
kept small, since R_C1 makes it
Miller-multiplied in the bias loop} 900 -40 0 0 0.25 0.25 {}
T {31 ohm plus 17 ohm of L_FB damp f_ser,
keep Re Z(b1) > 0 from 0.1 to 8 GHz} 740 190 0 0 0.25 0.25 {}
