v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -260 0 0 {name=p1 lab=c1}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=b2}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=c2}
C {opin.sym} -200 -170 0 0 {name=p4 lab=out}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=gnd}
C {iopin.sym} -200 -110 0 0 {name=p6 lab=e2}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=q2a
model=npn13G2
spiceprefix=X
Nx=10}
N 120 -230 120 -250 {lab=c2}
C {lab_pin.sym} 120 -250 0 0 {name=l6 sig_type=std_logic lab=c2}
N 80 -200 60 -200 {lab=b2}
C {lab_pin.sym} 60 -200 0 0 {name=l7 sig_type=std_logic lab=b2}
N 120 -170 120 -150 {lab=e2}
C {lab_pin.sym} 120 -150 0 0 {name=l8 sig_type=std_logic lab=e2}
N 120 -200 175 -200 {lab=gnd}
N 175 -200 175 -150 {lab=gnd}
C {lab_pin.sym} 175 -150 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 270 -200 0 0 {name=q2b
model=npn13G2
spiceprefix=X
Nx=10}
N 290 -230 290 -250 {lab=c2}
C {lab_pin.sym} 290 -250 0 0 {name=l10 sig_type=std_logic lab=c2}
N 250 -200 230 -200 {lab=b2}
C {lab_pin.sym} 230 -200 0 0 {name=l11 sig_type=std_logic lab=b2}
N 290 -170 290 -150 {lab=e2}
C {lab_pin.sym} 290 -150 0 0 {name=l12 sig_type=std_logic lab=e2}
N 290 -200 345 -200 {lab=gnd}
N 345 -200 345 -150 {lab=gnd}
C {lab_pin.sym} 345 -150 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 -200 0 0 {name=q2c
model=npn13G2
spiceprefix=X
Nx=10}
N 460 -230 460 -250 {lab=c2}
C {lab_pin.sym} 460 -250 0 0 {name=l14 sig_type=std_logic lab=c2}
N 420 -200 400 -200 {lab=b2}
C {lab_pin.sym} 400 -200 0 0 {name=l15 sig_type=std_logic lab=b2}
N 460 -170 460 -150 {lab=e2}
C {lab_pin.sym} 460 -150 0 0 {name=l16 sig_type=std_logic lab=e2}
N 460 -200 515 -200 {lab=gnd}
N 515 -200 515 -150 {lab=gnd}
C {lab_pin.sym} 515 -150 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 610 -200 0 0 {name=q2d
model=npn13G2
spiceprefix=X
Nx=10}
N 630 -230 630 -250 {lab=c2}
C {lab_pin.sym} 630 -250 0 0 {name=l18 sig_type=std_logic lab=c2}
N 590 -200 570 -200 {lab=b2}
C {lab_pin.sym} 570 -200 0 0 {name=l19 sig_type=std_logic lab=b2}
N 630 -170 630 -150 {lab=e2}
C {lab_pin.sym} 630 -150 0 0 {name=l20 sig_type=std_logic lab=e2}
N 630 -200 685 -200 {lab=gnd}
N 685 -200 685 -150 {lab=gnd}
C {lab_pin.sym} 685 -150 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 -200 0 0 {name=q2e
model=npn13G2
spiceprefix=X
Nx=10}
N 800 -230 800 -250 {lab=c2}
C {lab_pin.sym} 800 -250 0 0 {name=l22 sig_type=std_logic lab=c2}
N 760 -200 740 -200 {lab=b2}
C {lab_pin.sym} 740 -200 0 0 {name=l23 sig_type=std_logic lab=b2}
N 800 -170 800 -150 {lab=e2}
C {lab_pin.sym} 800 -150 0 0 {name=l24 sig_type=std_logic lab=e2}
N 800 -200 855 -200 {lab=gnd}
N 855 -200 855 -150 {lab=gnd}
C {lab_pin.sym} 855 -150 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 950 -200 0 0 {name=q2f
model=npn13G2
spiceprefix=X
Nx=10}
N 970 -230 970 -250 {lab=c2}
C {lab_pin.sym} 970 -250 0 0 {name=l26 sig_type=std_logic lab=c2}
N 930 -200 910 -200 {lab=b2}
C {lab_pin.sym} 910 -200 0 0 {name=l27 sig_type=std_logic lab=b2}
N 970 -170 970 -150 {lab=e2}
C {lab_pin.sym} 970 -150 0 0 {name=l28 sig_type=std_logic lab=e2}
N 970 -200 1025 -200 {lab=gnd}
N 1025 -200 1025 -150 {lab=gnd}
C {lab_pin.sym} 1025 -150 0 1 {name=l29 sig_type=std_logic lab=gnd}
T {60 emitters at 100 uA each (6 mA)} 60 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=re
w=10e-6
l=2.2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=4}
N 1200 -230 1200 -250 {lab=e2}
C {lab_pin.sym} 1200 -250 0 0 {name=l30 sig_type=std_logic lab=e2}
N 1200 -170 1200 -150 {lab=gnd}
C {lab_pin.sym} 1200 -150 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {13.4 ohm: gm R_E near 2.6 gives back
the gain that stage 1 took from R_FB and
R_B1, for linearity and mirror matching} 1140 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=c12
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X}
N 0 10 0 -10 {lab=c1}
C {lab_pin.sym} 0 -10 0 0 {name=l32 sig_type=std_logic lab=c1}
N 0 70 0 90 {lab=b2}
C {lab_pin.sym} 0 90 0 0 {name=l33 sig_type=std_logic lab=b2}
T {interstage coupling, sets the
stage-1 tank with L_C1} -60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 40 0 0 {name=cm
model=cap_cmim
w=48e-6
l=48e-6
m=1
spiceprefix=X}
N 300 10 300 -10 {lab=c2}
C {lab_pin.sym} 300 -10 0 0 {name=l34 sig_type=std_logic lab=c2}
N 300 70 300 90 {lab=out}
C {lab_pin.sym} 300 90 0 0 {name=l35 sig_type=std_logic lab=out}
T {series arm of the output
L-match with L_C2} 240 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=rf
w=1e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1000 -30 1000 -50 {lab=b2}
C {lab_pin.sym} 1000 -50 0 0 {name=l40 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=cf
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X}
N 1000 130 1000 150 {lab=c2}
C {lab_pin.sym} 1000 150 0 0 {name=l41 sig_type=std_logic lab=c2}
N 1000 30 1000 70 {lab=fm}
C {lab_pin.sym} 1000 50 0 0 {name=l42 sig_type=std_logic lab=fm}
T {200 ohm shunt feedback with dc block,
flattens and stabilises stage 2} 940 190 0 0 0.25 0.25 {}
