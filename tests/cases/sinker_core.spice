* lna_core devices in another order and numbering than the drawn core
.subckt lna_core gate source out sink tap ib_lna ib_sink sink2 sink1 sink0 vdd vss
X4 x vdd out vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=8.8p pd=52.4u as=8.8p ps=52.4u pre_layout=0
X9 tap vgp vss vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=8.8p pd=52.4u as=7.6p ps=43.8u pre_layout=0
X15 x g1 source vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=8.8p pd=52.4u as=8.8p ps=52.4u pre_layout=0
X16 g1 source cap_cmim l=7u w=7u
X20 vgp vgp vdd vdd sg13_lv_pmos w=656u l=0.13u ng=164 ad=127.04p pd=735.52u as=124.64p ps=718.32u pre_layout=0
X21 ib_lna ib_lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p pd=8.68u as=1.36p ps=8.68u pre_layout=0
X30 ib_sink ib_sink vss vss sg13_lv_nmos w=80u l=1u ng=40 ad=27.2p pd=187.2u as=27.2p ps=187.2u pre_layout=0
X31 vss ib_sink doff vss sg13_lv_nmos w=16u l=1u ng=8 ad=5.44p pd=37.44u as=5.44p ps=37.44u pre_layout=0
X32 d0 ib_sink vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u pre_layout=0
X33 d1 ib_sink vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.36p pd=9.36u as=1.36p ps=9.36u pre_layout=0
X34 vss ib_sink d2 vss sg13_lv_nmos w=8u l=1u ng=4 ad=2.72p pd=18.72u as=2.72p ps=18.72u pre_layout=0
X40 vgp sink0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
X41 vgp sink2 doff vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u pre_layout=0
X42 p2 sink2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
X50 vdd vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.72p pd=17.36u as=156.54p ps=1029.72u pre_layout=0
X51 vss vss vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.72p pd=17.36u as=107.32p ps=626u pre_layout=0
Cw0 d0 d1 5.016e-17
.ends lna_core
