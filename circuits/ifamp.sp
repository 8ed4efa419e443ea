* IF amplifier
.subckt ifamp in_p in_n out_p out_n ib vdd vss

* tail mirror
xmb ib ib vss vss sg13_lv_nmos w=20u l=1u ng=2 ; 100 uA reference, 5 uA/um, ib near 0.39 V
xmt tail ib vss vss sg13_lv_nmos w=200u l=1u ng=20 ; 1 mA tail, long against the Vds spread of the mirror

* input pair
xm1 out_n in_p tail vss sg13_lv_nmos w=150u l=0.25u ng=30 ; 3.3 uA/um, gm/Id near 17
xm2 out_p in_n tail vss sg13_lv_nmos w=150u l=0.25u ng=30

* loads
xrp vdd out_p vss rppd w=2u l=5.6u b=0 ; 760 ohm, 0.38 V drop
xrn vdd out_n vss rppd w=2u l=5.6u b=0
.ends
