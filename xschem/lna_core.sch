v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -230 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -200 0 0 {name=p3 lab=iref1}
C {ipin.sym} -360 -170 0 0 {name=p4 lab=iref2}
C {ipin.sym} -360 -140 0 0 {name=p5 lab=inb}
C {iopin.sym} -360 -110 0 0 {name=p6 lab=fb}
C {iopin.sym} -360 -80 0 0 {name=p7 lab=c1}
C {iopin.sym} -360 -50 0 0 {name=p8 lab=c2}
C {opin.sym} -360 -20 0 0 {name=p9 lab=out}
C {iopin.sym} -360 10 0 0 {name=p10 lab=vc1}
C {iopin.sym} -360 40 0 0 {name=p11 lab=vc2}
C {ipin.sym} -360 70 0 0 {name=p12 lab=en}
C {lna_in.sym} 0 0 0 0 {name=xin}
C {lna_out.sym} 420 0 0 0 {name=xout}
C {lna_bias.sym} 210 280 0 0 {name=xbias}
N -150 0 -170 0 {lab=inb}
C {lab_pin.sym} -170 0 0 0 {name=l10 sig_type=std_logic lab=inb}
N 0 60 0 80 {lab=fb}
C {lab_pin.sym} 0 80 0 0 {name=l11 sig_type=std_logic lab=fb}
N 60 60 60 80 {lab=gnd}
C {lab_pin.sym} 60 80 0 0 {name=l12 sig_type=std_logic lab=gnd}
N 150 0 225 0 {lab=c1}
N 225 0 300 0 {lab=c1}
C {lab_pin.sym} 225 0 0 0 {name=l13 sig_type=std_logic lab=c1}
N 420 -60 420 -80 {lab=c2}
C {lab_pin.sym} 420 -80 0 0 {name=l14 sig_type=std_logic lab=c2}
N 540 0 560 0 {lab=out}
C {lab_pin.sym} 560 0 0 1 {name=l15 sig_type=std_logic lab=out}
N 450 60 450 80 {lab=gnd}
C {lab_pin.sym} 450 80 0 0 {name=l16 sig_type=std_logic lab=gnd}
N 490 60 490 80 {lab=e2}
C {lab_pin.sym} 490 80 0 1 {name=l27 sig_type=std_logic lab=e2}
N 90 260 70 260 {lab=iref1}
C {lab_pin.sym} 70 260 0 0 {name=l17 sig_type=std_logic lab=iref1}
N 90 300 70 300 {lab=iref2}
C {lab_pin.sym} 70 300 0 0 {name=l18 sig_type=std_logic lab=iref2}
N 210 360 210 380 {lab=gnd}
C {lab_pin.sym} 210 380 0 0 {name=l19 sig_type=std_logic lab=gnd}
N 180 200 180 140 {lab=b1}
N 180 140 -60 140 {lab=b1}
N -60 140 -60 60 {lab=b1}
C {lab_pin.sym} -60 140 0 0 {name=l20 sig_type=std_logic lab=b1}
N 240 200 240 140 {lab=b2}
N 240 140 390 140 {lab=b2}
N 390 140 390 60 {lab=b2}
C {lab_pin.sym} 390 140 0 0 {name=l21 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 750 180 0 0 {name=cu
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
N 750 150 750 130 {lab=vdd}
C {lab_pin.sym} 750 130 0 0 {name=l22 sig_type=std_logic lab=vdd}
N 750 210 750 230 {lab=gnd}
C {lab_pin.sym} 750 230 0 0 {name=l23 sig_type=std_logic lab=gnd}
T {2 pF undamped beside
the damped pair} 690 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 140 0 0 {name=cd
model=cap_cmim
w=58e-6
l=58e-6
m=4
spiceprefix=X}
N 1000 110 1000 90 {lab=vdd}
C {lab_pin.sym} 1000 90 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 240 0 0 {name=rd
w=30e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1000 270 1000 290 {lab=gnd}
C {lab_pin.sym} 1000 290 0 0 {name=l25 sig_type=std_logic lab=gnd}
N 1000 170 1000 210 {lab=dm}
C {lab_pin.sym} 1000 190 0 0 {name=l26 sig_type=std_logic lab=dm}
T {20 pF damped by 6.7 ohm,
near sqrt(1 nH / 20 pF)} 940 330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=rc1
w=10e-6
l=4.7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1250 -30 1250 -50 {lab=vdd}
C {lab_pin.sym} 1250 -50 0 0 {name=l28 sig_type=std_logic lab=vdd}
N 1250 30 1250 50 {lab=vc1}
C {lab_pin.sym} 1250 50 0 0 {name=l29 sig_type=std_logic lab=vc1}
T {R_C1 130 ohm: drops V_CE1 by I_C1 R_C1,
0.4 V hot where bv1 is lowest;
10 um wide for 4.4 mA} 1190 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1250 140 0 0 {name=cv1
model=cap_cmim
w=30e-6
l=30e-6
m=4
spiceprefix=X}
N 1250 110 1250 90 {lab=vc1}
C {lab_pin.sym} 1250 90 0 0 {name=l30 sig_type=std_logic lab=vc1}
N 1250 170 1250 190 {lab=gnd}
C {lab_pin.sym} 1250 190 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {5.4 pF: RF ground at the
supply end of L_C1} 1190 210 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=rc2
w=20e-6
l=2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 1500 -30 1500 -50 {lab=vdd}
C {lab_pin.sym} 1500 -50 0 0 {name=l32 sig_type=std_logic lab=vdd}
N 1500 30 1500 50 {lab=vc2}
C {lab_pin.sym} 1500 50 0 0 {name=l33 sig_type=std_logic lab=vc2}
T {R_C2 30 ohm: 0.22 V off V_CE2 hot;
20 um wide for 10 mA} 1440 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 140 0 0 {name=cv2
model=cap_cmim
w=30e-6
l=30e-6
m=4
spiceprefix=X}
N 1500 110 1500 90 {lab=vc2}
C {lab_pin.sym} 1500 90 0 0 {name=l34 sig_type=std_logic lab=vc2}
N 1500 170 1500 190 {lab=gnd}
C {lab_pin.sym} 1500 190 0 0 {name=l35 sig_type=std_logic lab=gnd}
T {5.4 pF: RF ground at the
supply end of L_C2} 1440 210 0 0 0.25 0.25 {}
N 90 330 70 330 {lab=en}
C {lab_pin.sym} 70 330 0 0 {name=l36 sig_type=std_logic lab=en}
N 280 200 280 180 {lab=vdd}
C {lab_pin.sym} 280 180 0 1 {name=l37 sig_type=std_logic lab=vdd}
