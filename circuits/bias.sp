* bias reference and enable
.subckt bias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd vss

* enable inverter
xmpi en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmni en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference diode
xmnref ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2          ; long for mirror accuracy
xmnoff ibias en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; takes the reference current when off

* NMOS to PMOS turn
xmnturn pref ibias vss vss sg13_lv_nmos w=16u l=1u ng=8        ; 400 uA, charges the mirror gates in 8 ns where 100 uA took 22 ns
xmpref pref pref vdd vdd sg13_lv_pmos w=80u l=1u ng=16          ; four times a 100 uA output, vsg near 0.7 v
xmpoff pref en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; gate to vdd when off

* 840 uA into the lna replica, 400 uA into the vco, 100 uA into every other block's diode
xmplna ib_lna pref vdd vdd sg13_lv_pmos w=168u l=1u ng=32
xmpsink ib_sink pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmpmixi ib_mix_i pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmpmixq ib_mix_q pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmpifi ib_if_i pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmpifq ib_if_q pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmpdiv ib_div pref vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xmpvco ib_vco pref vdd vdd sg13_lv_pmos w=80u l=1u ng=16          ; 400 uA, so that the VCO's mirror needs a ratio of only 5
.ends bias
