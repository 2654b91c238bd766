* three fingers of one pmos, alternating drain and source, beside one nmos and a capacitor
.subckt fingers vdd gnd out g
X0 out g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1.5p ps=7u w=5u l=4u pre_layout=0
X1 vdd g out vdd sg13_lv_pmos ad=1.5p pd=7u as=1p ps=5u w=5u l=4u pre_layout=0
X2 out g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1.5p ps=7u w=4.95u l=4u pre_layout=0
X3 out g gnd gnd sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X4 vdd g out vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=2u pre_layout=0
Cw0 out gnd 2e-15
.ends fingers
