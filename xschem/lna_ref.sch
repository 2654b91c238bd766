v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=gnd}
C {opin.sym} -400 -240 0 0 {name=p3 lab=iref1}
C {opin.sym} -400 -210 0 0 {name=p4 lab=iref2}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=gnd_start}
T {delta-VBE core: 2 against 16 npn13G2, the loop amplifier holds a and b equal} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=mpa
l=4u
w=80u
ng=16
m=1
as=15.3p
ad=13.6p
ps=96.12u
pd=85.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 -220 20 -200 {lab=pa}
C {lab_pin.sym} 20 -200 0 0 {name=l1 sig_type=std_logic lab=pa}
N -20 -250 -40 -250 {lab=gl}
C {lab_pin.sym} -40 -250 0 0 {name=l2 sig_type=std_logic lab=gl}
N 20 -280 20 -300 {lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 -250 40 -250 {lab=vdd}
C {lab_pin.sym} 40 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA branch, one tenth of an output:\nsame L, density and finger as the outputs} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=mpb
l=4u
w=80u
ng=16
m=1
as=15.3p
ad=13.6p
ps=96.12u
pd=85.44u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 420 -220 420 -200 {lab=pb}
C {lab_pin.sym} 420 -200 0 0 {name=l5 sig_type=std_logic lab=pb}
N 380 -250 360 -250 {lab=gl}
C {lab_pin.sym} 360 -250 0 0 {name=l6 sig_type=std_logic lab=gl}
N 420 -280 420 -300 {lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 420 -250 440 -250 {lab=vdd}
C {lab_pin.sym} 440 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=rsa
w=0.5e-6
l=23e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 0 -180 0 -200 {lab=pa}
C {lab_pin.sym} 0 -200 0 0 {name=l9 sig_type=std_logic lab=pa}
N 0 -120 0 -100 {lab=a}
C {lab_pin.sym} 0 -100 0 0 {name=l10 sig_type=std_logic lab=a}
T {drops the core's V_SD between\nthe two outputs' V_SD} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=rsb
w=0.5e-6
l=23e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 400 -180 400 -200 {lab=pb}
C {lab_pin.sym} 400 -200 0 0 {name=l11 sig_type=std_logic lab=pb}
N 400 -120 400 -100 {lab=b}
C {lab_pin.sym} 400 -100 0 0 {name=l12 sig_type=std_logic lab=b}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=qa1
model=npn13G2
spiceprefix=X
Nx=1}
N 20 -30 20 -50 {lab=a}
C {lab_pin.sym} 20 -50 0 0 {name=l13 sig_type=std_logic lab=a}
N -20 0 -40 0 {lab=a}
C {lab_pin.sym} -40 0 0 0 {name=l14 sig_type=std_logic lab=a}
N 20 30 20 50 {lab=gnd}
C {lab_pin.sym} 20 50 0 0 {name=l15 sig_type=std_logic lab=gnd}
N 20 0 40 0 {lab=gnd}
C {lab_pin.sym} 40 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=qa2
model=npn13G2
spiceprefix=X
Nx=1}
N 180 -30 180 -50 {lab=a}
C {lab_pin.sym} 180 -50 0 0 {name=l17 sig_type=std_logic lab=a}
N 140 0 120 0 {lab=a}
C {lab_pin.sym} 120 0 0 0 {name=l18 sig_type=std_logic lab=a}
N 180 30 180 50 {lab=gnd}
C {lab_pin.sym} 180 50 0 0 {name=l19 sig_type=std_logic lab=gnd}
N 180 0 200 0 {lab=gnd}
C {lab_pin.sym} 200 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {separate instances: each draws its own\n10 % area sigma, so the groups average it} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -150 0 0 {name=rptat
w=1.5e-6
l=29.71e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
N 800 -180 800 -200 {lab=b}
C {lab_pin.sym} 800 -200 0 0 {name=l21 sig_type=std_logic lab=b}
N 800 -120 800 -100 {lab=m}
C {lab_pin.sym} 800 -100 0 0 {name=l22 sig_type=std_logic lab=m}
T {delta VBE across 5.5 kohm with rtc sets 10 uA;\ncontacts 0.9 % of the body} 860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -150 0 0 {name=rtc
w=0.5e-6
l=23.5e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 1200 -180 1200 -200 {lab=m}
C {lab_pin.sym} 1200 -200 0 0 {name=l23 sig_type=std_logic lab=m}
N 1200 -120 1200 -100 {lab=e}
C {lab_pin.sym} 1200 -100 0 0 {name=l24 sig_type=std_logic lab=e}
T {6 % of the resistance in rsil (+3100 ppm/K)\ncancels the npn's nf tempco (tnf 150 ppm/K)} 1260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=qb1
model=npn13G2
spiceprefix=X
Nx=1}
N 420 70 420 50 {lab=e}
C {lab_pin.sym} 420 50 0 0 {name=l25 sig_type=std_logic lab=e}
N 380 100 360 100 {lab=e}
C {lab_pin.sym} 360 100 0 0 {name=l26 sig_type=std_logic lab=e}
N 420 130 420 150 {lab=gnd}
C {lab_pin.sym} 420 150 0 0 {name=l27 sig_type=std_logic lab=gnd}
N 420 100 440 100 {lab=gnd}
C {lab_pin.sym} 440 100 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 100 0 0 {name=qb2
model=npn13G2
spiceprefix=X
Nx=1}
N 580 70 580 50 {lab=e}
C {lab_pin.sym} 580 50 0 0 {name=l29 sig_type=std_logic lab=e}
N 540 100 520 100 {lab=e}
C {lab_pin.sym} 520 100 0 0 {name=l30 sig_type=std_logic lab=e}
N 580 130 580 150 {lab=gnd}
C {lab_pin.sym} 580 150 0 0 {name=l31 sig_type=std_logic lab=gnd}
N 580 100 600 100 {lab=gnd}
C {lab_pin.sym} 600 100 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 100 0 0 {name=qb3
model=npn13G2
spiceprefix=X
Nx=1}
N 740 70 740 50 {lab=e}
C {lab_pin.sym} 740 50 0 0 {name=l33 sig_type=std_logic lab=e}
N 700 100 680 100 {lab=e}
C {lab_pin.sym} 680 100 0 0 {name=l34 sig_type=std_logic lab=e}
N 740 130 740 150 {lab=gnd}
C {lab_pin.sym} 740 150 0 0 {name=l35 sig_type=std_logic lab=gnd}
N 740 100 760 100 {lab=gnd}
C {lab_pin.sym} 760 100 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 100 0 0 {name=qb4
model=npn13G2
spiceprefix=X
Nx=1}
N 900 70 900 50 {lab=e}
C {lab_pin.sym} 900 50 0 0 {name=l37 sig_type=std_logic lab=e}
N 860 100 840 100 {lab=e}
C {lab_pin.sym} 840 100 0 0 {name=l38 sig_type=std_logic lab=e}
N 900 130 900 150 {lab=gnd}
C {lab_pin.sym} 900 150 0 0 {name=l39 sig_type=std_logic lab=gnd}
N 900 100 920 100 {lab=gnd}
C {lab_pin.sym} 920 100 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1040 100 0 0 {name=qb5
model=npn13G2
spiceprefix=X
Nx=1}
N 1060 70 1060 50 {lab=e}
C {lab_pin.sym} 1060 50 0 0 {name=l41 sig_type=std_logic lab=e}
N 1020 100 1000 100 {lab=e}
C {lab_pin.sym} 1000 100 0 0 {name=l42 sig_type=std_logic lab=e}
N 1060 130 1060 150 {lab=gnd}
C {lab_pin.sym} 1060 150 0 0 {name=l43 sig_type=std_logic lab=gnd}
N 1060 100 1080 100 {lab=gnd}
C {lab_pin.sym} 1080 100 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=qb6
model=npn13G2
spiceprefix=X
Nx=1}
N 1220 70 1220 50 {lab=e}
C {lab_pin.sym} 1220 50 0 0 {name=l45 sig_type=std_logic lab=e}
N 1180 100 1160 100 {lab=e}
C {lab_pin.sym} 1160 100 0 0 {name=l46 sig_type=std_logic lab=e}
N 1220 130 1220 150 {lab=gnd}
C {lab_pin.sym} 1220 150 0 0 {name=l47 sig_type=std_logic lab=gnd}
N 1220 100 1240 100 {lab=gnd}
C {lab_pin.sym} 1240 100 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1360 100 0 0 {name=qb7
model=npn13G2
spiceprefix=X
Nx=1}
N 1380 70 1380 50 {lab=e}
C {lab_pin.sym} 1380 50 0 0 {name=l49 sig_type=std_logic lab=e}
N 1340 100 1320 100 {lab=e}
C {lab_pin.sym} 1320 100 0 0 {name=l50 sig_type=std_logic lab=e}
N 1380 130 1380 150 {lab=gnd}
C {lab_pin.sym} 1380 150 0 0 {name=l51 sig_type=std_logic lab=gnd}
N 1380 100 1400 100 {lab=gnd}
C {lab_pin.sym} 1400 100 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1520 100 0 0 {name=qb8
model=npn13G2
spiceprefix=X
Nx=1}
N 1540 70 1540 50 {lab=e}
C {lab_pin.sym} 1540 50 0 0 {name=l53 sig_type=std_logic lab=e}
N 1500 100 1480 100 {lab=e}
C {lab_pin.sym} 1480 100 0 0 {name=l54 sig_type=std_logic lab=e}
N 1540 130 1540 150 {lab=gnd}
C {lab_pin.sym} 1540 150 0 0 {name=l55 sig_type=std_logic lab=gnd}
N 1540 100 1560 100 {lab=gnd}
C {lab_pin.sym} 1560 100 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 220 0 0 {name=qb9
model=npn13G2
spiceprefix=X
Nx=1}
N 420 190 420 170 {lab=e}
C {lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=e}
N 380 220 360 220 {lab=e}
C {lab_pin.sym} 360 220 0 0 {name=l58 sig_type=std_logic lab=e}
N 420 250 420 270 {lab=gnd}
C {lab_pin.sym} 420 270 0 0 {name=l59 sig_type=std_logic lab=gnd}
N 420 220 440 220 {lab=gnd}
C {lab_pin.sym} 440 220 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 220 0 0 {name=qb10
model=npn13G2
spiceprefix=X
Nx=1}
N 580 190 580 170 {lab=e}
C {lab_pin.sym} 580 170 0 0 {name=l61 sig_type=std_logic lab=e}
N 540 220 520 220 {lab=e}
C {lab_pin.sym} 520 220 0 0 {name=l62 sig_type=std_logic lab=e}
N 580 250 580 270 {lab=gnd}
C {lab_pin.sym} 580 270 0 0 {name=l63 sig_type=std_logic lab=gnd}
N 580 220 600 220 {lab=gnd}
C {lab_pin.sym} 600 220 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 720 220 0 0 {name=qb11
model=npn13G2
spiceprefix=X
Nx=1}
N 740 190 740 170 {lab=e}
C {lab_pin.sym} 740 170 0 0 {name=l65 sig_type=std_logic lab=e}
N 700 220 680 220 {lab=e}
C {lab_pin.sym} 680 220 0 0 {name=l66 sig_type=std_logic lab=e}
N 740 250 740 270 {lab=gnd}
C {lab_pin.sym} 740 270 0 0 {name=l67 sig_type=std_logic lab=gnd}
N 740 220 760 220 {lab=gnd}
C {lab_pin.sym} 760 220 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 220 0 0 {name=qb12
model=npn13G2
spiceprefix=X
Nx=1}
N 900 190 900 170 {lab=e}
C {lab_pin.sym} 900 170 0 0 {name=l69 sig_type=std_logic lab=e}
N 860 220 840 220 {lab=e}
C {lab_pin.sym} 840 220 0 0 {name=l70 sig_type=std_logic lab=e}
N 900 250 900 270 {lab=gnd}
C {lab_pin.sym} 900 270 0 0 {name=l71 sig_type=std_logic lab=gnd}
N 900 220 920 220 {lab=gnd}
C {lab_pin.sym} 920 220 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1040 220 0 0 {name=qb13
model=npn13G2
spiceprefix=X
Nx=1}
N 1060 190 1060 170 {lab=e}
C {lab_pin.sym} 1060 170 0 0 {name=l73 sig_type=std_logic lab=e}
N 1020 220 1000 220 {lab=e}
C {lab_pin.sym} 1000 220 0 0 {name=l74 sig_type=std_logic lab=e}
N 1060 250 1060 270 {lab=gnd}
C {lab_pin.sym} 1060 270 0 0 {name=l75 sig_type=std_logic lab=gnd}
N 1060 220 1080 220 {lab=gnd}
C {lab_pin.sym} 1080 220 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 220 0 0 {name=qb14
model=npn13G2
spiceprefix=X
Nx=1}
N 1220 190 1220 170 {lab=e}
C {lab_pin.sym} 1220 170 0 0 {name=l77 sig_type=std_logic lab=e}
N 1180 220 1160 220 {lab=e}
C {lab_pin.sym} 1160 220 0 0 {name=l78 sig_type=std_logic lab=e}
N 1220 250 1220 270 {lab=gnd}
C {lab_pin.sym} 1220 270 0 0 {name=l79 sig_type=std_logic lab=gnd}
N 1220 220 1240 220 {lab=gnd}
C {lab_pin.sym} 1240 220 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1360 220 0 0 {name=qb15
model=npn13G2
spiceprefix=X
Nx=1}
N 1380 190 1380 170 {lab=e}
C {lab_pin.sym} 1380 170 0 0 {name=l81 sig_type=std_logic lab=e}
N 1340 220 1320 220 {lab=e}
C {lab_pin.sym} 1320 220 0 0 {name=l82 sig_type=std_logic lab=e}
N 1380 250 1380 270 {lab=gnd}
C {lab_pin.sym} 1380 270 0 0 {name=l83 sig_type=std_logic lab=gnd}
N 1380 220 1400 220 {lab=gnd}
C {lab_pin.sym} 1400 220 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1520 220 0 0 {name=qb16
model=npn13G2
spiceprefix=X
Nx=1}
N 1540 190 1540 170 {lab=e}
C {lab_pin.sym} 1540 170 0 0 {name=l85 sig_type=std_logic lab=e}
N 1500 220 1480 220 {lab=e}
C {lab_pin.sym} 1480 220 0 0 {name=l86 sig_type=std_logic lab=e}
N 1540 250 1540 270 {lab=gnd}
C {lab_pin.sym} 1540 270 0 0 {name=l87 sig_type=std_logic lab=gnd}
N 1540 220 1560 220 {lab=gnd}
C {lab_pin.sym} 1560 220 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=mp1
l=4u
w=792u
ng=160
m=1
as=136.3p
ad=134.6p
ps=857u
pd=846.4u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1820 -220 1820 -200 {lab=iref1}
C {lab_pin.sym} 1820 -200 0 0 {name=l89 sig_type=std_logic lab=iref1}
N 1780 -250 1760 -250 {lab=gl}
C {lab_pin.sym} 1760 -250 0 0 {name=l90 sig_type=std_logic lab=gl}
N 1820 -280 1820 -300 {lab=vdd}
C {lab_pin.sym} 1820 -300 0 0 {name=l91 sig_type=std_logic lab=vdd}
N 1820 -250 1840 -250 {lab=vdd}
C {lab_pin.sym} 1840 -250 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {800/4 um at 0.5 uA/sq: 1.5 % over 0.15 to 0.24 V\nat -40 C (2.2 % at 2 um); out1 1 % narrower\nbecause mirror 1's node sits lower} 1860 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=mp2
l=4u
w=800u
ng=160
m=1
as=137.7p
ad=136p
ps=865.1u
pd=854.4u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2220 -220 2220 -200 {lab=iref2}
C {lab_pin.sym} 2220 -200 0 0 {name=l93 sig_type=std_logic lab=iref2}
N 2180 -250 2160 -250 {lab=gl}
C {lab_pin.sym} 2160 -250 0 0 {name=l94 sig_type=std_logic lab=gl}
N 2220 -280 2220 -300 {lab=vdd}
C {lab_pin.sym} 2220 -300 0 0 {name=l95 sig_type=std_logic lab=vdd}
N 2220 -250 2240 -250 {lab=vdd}
C {lab_pin.sym} 2240 -250 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=mn1
l=2u
w=20u
ng=4
m=1
as=5.1p
ad=3.4p
ps=32.04u
pd=21.36u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 870 20 850 {lab=d1}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=d1}
N -20 900 -40 900 {lab=b}
C {lab_pin.sym} -40 900 0 0 {name=l98 sig_type=std_logic lab=b}
N 20 930 20 950 {lab=t}
C {lab_pin.sym} 20 950 0 0 {name=l99 sig_type=std_logic lab=t}
N 20 900 40 900 {lab=gnd}
C {lab_pin.sym} 40 900 0 1 {name=l100 sig_type=std_logic lab=gnd}
T {40 um2 a side keeps the offset\nnear 1 mV of the 54 mV delta VBE} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=mn2
l=2u
w=20u
ng=4
m=1
as=5.1p
ad=3.4p
ps=32.04u
pd=21.36u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 420 870 420 850 {lab=gl}
C {lab_pin.sym} 420 850 0 0 {name=l101 sig_type=std_logic lab=gl}
N 380 900 360 900 {lab=a}
C {lab_pin.sym} 360 900 0 0 {name=l102 sig_type=std_logic lab=a}
N 420 930 420 950 {lab=t}
C {lab_pin.sym} 420 950 0 0 {name=l103 sig_type=std_logic lab=t}
N 420 900 440 900 {lab=gnd}
C {lab_pin.sym} 440 900 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=mpl1
l=4u
w=160u
ng=32
m=1
as=28.9p
ad=27.2p
ps=181.6u
pd=170.9u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 730 20 750 {lab=d1}
C {lab_pin.sym} 20 750 0 0 {name=l105 sig_type=std_logic lab=d1}
N -20 700 -40 700 {lab=d1}
C {lab_pin.sym} -40 700 0 0 {name=l106 sig_type=std_logic lab=d1}
N 20 670 20 650 {lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l107 sig_type=std_logic lab=vdd}
N 20 700 40 700 {lab=vdd}
C {lab_pin.sym} 40 700 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {at the core mirrors' density,\nso the output rests at their gate} 60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=mpl2
l=4u
w=160u
ng=32
m=1
as=28.9p
ad=27.2p
ps=181.6u
pd=170.9u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 420 730 420 750 {lab=gl}
C {lab_pin.sym} 420 750 0 0 {name=l109 sig_type=std_logic lab=gl}
N 380 700 360 700 {lab=d1}
C {lab_pin.sym} 360 700 0 0 {name=l110 sig_type=std_logic lab=d1}
N 420 670 420 650 {lab=vdd}
C {lab_pin.sym} 420 650 0 0 {name=l111 sig_type=std_logic lab=vdd}
N 420 700 440 700 {lab=vdd}
C {lab_pin.sym} 440 700 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=mpt
l=4u
w=40u
ng=8
m=1
as=8.5p
ad=6.8p
ps=53.4u
pd=42.72u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 820 730 820 750 {lab=nb}
C {lab_pin.sym} 820 750 0 0 {name=l113 sig_type=std_logic lab=nb}
N 780 700 760 700 {lab=gl}
C {lab_pin.sym} 760 700 0 0 {name=l114 sig_type=std_logic lab=gl}
N 820 670 820 650 {lab=vdd}
C {lab_pin.sym} 820 650 0 0 {name=l115 sig_type=std_logic lab=vdd}
N 820 700 840 700 {lab=vdd}
C {lab_pin.sym} 840 700 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {tail: copied from the cell, 1:4 below} 860 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=mnb
l=2u
w=5u
ng=1
m=1
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 820 870 820 850 {lab=nb}
C {lab_pin.sym} 820 850 0 0 {name=l117 sig_type=std_logic lab=nb}
N 780 900 760 900 {lab=nb}
C {lab_pin.sym} 760 900 0 0 {name=l118 sig_type=std_logic lab=nb}
N 820 930 820 950 {lab=gnd}
C {lab_pin.sym} 820 950 0 0 {name=l119 sig_type=std_logic lab=gnd}
N 820 900 840 900 {lab=gnd}
C {lab_pin.sym} 840 900 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=mnt
l=2u
w=40u
ng=8
m=1
as=8.5p
ad=6.8p
ps=53.4u
pd=42.72u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1220 870 1220 850 {lab=t}
C {lab_pin.sym} 1220 850 0 0 {name=l121 sig_type=std_logic lab=t}
N 1180 900 1160 900 {lab=nb}
C {lab_pin.sym} 1160 900 0 0 {name=l122 sig_type=std_logic lab=nb}
N 1220 930 1220 950 {lab=gnd}
C {lab_pin.sym} 1220 950 0 0 {name=l123 sig_type=std_logic lab=gnd}
N 1220 900 1240 900 {lab=gnd}
C {lab_pin.sym} 1240 900 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=cgl
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
N 1200 670 1200 650 {lab=gl}
C {lab_pin.sym} 1200 650 0 0 {name=l125 sig_type=std_logic lab=gl}
N 1200 730 1200 750 {lab=vdd}
C {lab_pin.sym} 1200 750 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {to vdd, so a supply step leaves V_SG alone} 1260 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=mpc
l=4u
w=8u
ng=2
m=1
as=2.72p
ad=1.36p
ps=17.36u
pd=8.68u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 730 1620 750 {lab=sn}
C {lab_pin.sym} 1620 750 0 0 {name=l127 sig_type=std_logic lab=sn}
N 1580 700 1560 700 {lab=gl}
C {lab_pin.sym} 1560 700 0 0 {name=l128 sig_type=std_logic lab=gl}
N 1620 670 1620 650 {lab=vdd}
C {lab_pin.sym} 1620 650 0 0 {name=l129 sig_type=std_logic lab=vdd}
N 1620 700 1640 700 {lab=vdd}
C {lab_pin.sym} 1640 700 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {copy of the cell current} 1660 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=mnc
l=2u
w=1u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 870 1620 850 {lab=sn}
C {lab_pin.sym} 1620 850 0 0 {name=l131 sig_type=std_logic lab=sn}
N 1580 900 1560 900 {lab=sn}
C {lab_pin.sym} 1560 900 0 0 {name=l132 sig_type=std_logic lab=sn}
N 1620 930 1620 950 {lab=gnd}
C {lab_pin.sym} 1620 950 0 0 {name=l133 sig_type=std_logic lab=gnd}
N 1620 900 1640 900 {lab=gnd}
C {lab_pin.sym} 1640 900 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=mps
l=10u
w=0.15u
ng=1
m=1
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1820 730 1820 750 {lab=sg}
C {lab_pin.sym} 1820 750 0 0 {name=l135 sig_type=std_logic lab=sg}
N 1780 700 1760 700 {lab=gnd}
C {lab_pin.sym} 1760 700 0 0 {name=l136 sig_type=std_logic lab=gnd}
N 1820 670 1820 650 {lab=vdd}
C {lab_pin.sym} 1820 650 0 0 {name=l137 sig_type=std_logic lab=vdd}
N 1820 700 1840 700 {lab=vdd}
C {lab_pin.sym} 1840 700 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {weak pull-up} 1860 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=mns
l=2u
w=1.6u
ng=1
m=1
as=0.544p
ad=0.544p
ps=3.88u
pd=3.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1820 870 1820 850 {lab=sg}
C {lab_pin.sym} 1820 850 0 0 {name=l139 sig_type=std_logic lab=sg}
N 1780 900 1760 900 {lab=sn}
C {lab_pin.sym} 1760 900 0 0 {name=l140 sig_type=std_logic lab=sn}
N 1820 930 1820 950 {lab=gnd}
C {lab_pin.sym} 1820 950 0 0 {name=l141 sig_type=std_logic lab=gnd}
N 1820 900 1840 900 {lab=gnd}
C {lab_pin.sym} 1840 900 0 1 {name=l142 sig_type=std_logic lab=gnd}
T {sense: pulls sg low once the copy\nexceeds the pull-up} 1860 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 900 0 0 {name=mni
l=1u
w=10u
ng=2
m=1
as=3.4p
ad=1.7p
ps=21.36u
pd=10.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2220 870 2220 850 {lab=gl}
C {lab_pin.sym} 2220 850 0 0 {name=l143 sig_type=std_logic lab=gl}
N 2180 900 2160 900 {lab=sg}
C {lab_pin.sym} 2160 900 0 0 {name=l144 sig_type=std_logic lab=sg}
N 2220 930 2220 950 {lab=gnd_start}
C {lab_pin.sym} 2220 950 0 0 {name=l145 sig_type=std_logic lab=gnd_start}
N 2220 900 2240 900 {lab=gnd}
C {lab_pin.sym} 2240 900 0 1 {name=l146 sig_type=std_logic lab=gnd}
T {injector: thick oxide leaks picoamperes\nat fast, 125 C with its gate low} 2260 870 0 0 0.2 0.2 {}
