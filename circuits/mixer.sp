* single-balanced active mixer
.subckt mixer rf lo_p lo_n if_p if_n ib vdd vss

* bias mirror
xmb ib ib vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 ; 100 uA reference, same fingers as m1, 1:9

* rf transconductor
xcrf rf gate cap_cmim w=11u l=11u ; 180 fF, four times the gate of m1
xrg gate ib vss rhigh w=0.5u l=3u b=0 ; 10 kohm, settles the gate in about 2 ns
xm1 common gate vss vss sg13_lv_nmos w=30.6u l=0.13u ng=18 ; 0.85 mA, gm/Id near 9, gate near 40 fF

* switch bias replica
* Hold the switch gates 0.12 V below vdd, so that common sits one switch Vgs lower
* and m1 keeps Vdsat + 0.1 V at the LO crossing even at 1.08 V and -40 C.
xrrep vdd lo_bias vss rppd w=1u l=9u b=0 ; 2.4 kohm, 0.12 V step
xmdrep lo_bias lo_bias common_rep vss sg13_lv_nmos w=6u l=0.13u ng=2 ; one switch at the crossing, 1:8
xmtrep common_rep ib vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ; m1 at 1:18, 50 uA

* lo coupling
xclp lo_p gate_p cap_cmim w=13u l=13u ; 250 fF against 65 fF of switch gate
xcln lo_n gate_n cap_cmim w=13u l=13u
xrlp gate_p lo_bias vss rhigh w=0.5u l=1.5u b=0 ; 5 kohm, 1.6 ns settling
xrln gate_n lo_bias vss rhigh w=0.5u l=1.5u b=0

* switching pair
xmsp if_n gate_p common vss sg13_lv_nmos w=48u l=0.13u ng=16 ; 9 uA/um at the crossing, gm/Id near 13
xmsn if_p gate_n common vss sg13_lv_nmos w=48u l=0.13u ng=16

* loads and IF filter
xrlp_load vdd if_p vss rppd w=2u l=6u b=0 ; 810 ohm, 0.35 V drop
xrln_load vdd if_n vss rppd w=2u l=6u b=0
xcif if_p if_n cap_cmim w=30u l=30u ; 1.35 pF across, 70 MHz differential pole

* wire loads
xwrf rf vss cparasitic c=10f
xwgate gate vss cparasitic c=5f
xwlop lo_p vss cparasitic c=10f
xwlon lo_n vss cparasitic c=10f
xwgp gate_p vss cparasitic c=5f
xwgn gate_n vss cparasitic c=5f
xwcommon common vss cparasitic c=5f
.ends
