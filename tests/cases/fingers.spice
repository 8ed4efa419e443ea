* three fingers of one device, one alone, a capacitor
.subckt cell a b c vss
X0 a b c vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=0.5p pd=3u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 a c vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 a b cap_cmim l=7u w=7u
Cw0 a b 1.5e-17
.ends cell
