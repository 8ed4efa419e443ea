* lna core with folded pmos imd sinker
.subckt lna_core gate source out sink tap ib_lna ib_sink sink2 sink1 sink0 vdd vss

* input device and cascode
xcblock gate g1 cap_cmim w=14.1u l=14.1u                  ; 0.3 pF dc block inside the input resonance
xcex g1 source cap_cmim w=7u l=7u                         ; 74 fF, Cgs1 + Cex near 127 fF for the match
xm1 x g1 source vss sg13_lv_nmos w=40u l=0.13u ng=10      ; 1 mA, gm/Id near 10, below the g3 zero
xm2 out vdd x vss sg13_lv_nmos w=40u l=0.13u ng=10        ; gm2 near gm1

* input bias replica, eight fingers of M1
xmb ib_lna ib_lna vss vss sg13_lv_nmos w=32u l=0.13u ng=8 ; 840 uA sets M1 at 1.0 mA, a third of a finger's threshold spread
xcb ib_lna vss cap_cmim w=14.1u l=14.1u                   ; keeps replica noise off the gate
xrb ib_lna g1 vss rhigh w=0.5u l=4u b=0                   ; 12 kohm, 6 ns with the dc block

* sinker, ac-coupled to the cascode node
* M3 sits on a tap of the off-core Lsk, so it sees 0.8 of the sinker node's swing. Its current is
* 2.4 times larger for the same third-order current at x, which cuts its fifth-order share by 1.6.
xcc x sink cap_cmim w=36.5u l=36.5u                       ; 2 pF, bottom plate on the sinker side
xm3 vss vgp tap vdd sg13_lv_pmos w=40u l=0.13u ng=10      ; weak inversion, 3.9 to 6.5 uA over the codes at tt

* sinker gate reference, bypassed to vdd
xmref vgp vgp vdd vdd sg13_lv_pmos w=656u l=0.13u ng=164  ; 16 times M3, which gains 2.6 times from its larger Vsd
xcgp vgp vdd cap_cmim w=12.9u l=12.9u                     ; 0.25 pF beside the reference's own 0.6 pF

* sinker dac: eight offset units with any bit set, then 1, 2 and 4 units
* Steps of 1.11 at most over a span of 1.67 cover the mismatch spread of M3 at tt.
xmdn ib_sink ib_sink vss vss sg13_lv_nmos w=80u l=1u ng=40  ; 100 uA over 40 unit fingers
xmu0 d0 ib_sink vss vss sg13_lv_nmos w=2u l=1u ng=1         ; unit, 2.5 uA
xms0 vgp sink0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmu1 d1 ib_sink vss vss sg13_lv_nmos w=4u l=1u ng=2
xms1 vgp sink1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmu2 d2 ib_sink vss vss sg13_lv_nmos w=8u l=1u ng=4
xms2 vgp sink2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmuo doff ib_sink vss vss sg13_lv_nmos w=16u l=1u ng=8 
xmso0 vgp sink0 doff vss sg13_lv_nmos w=2u l=0.13u ng=1
xmso1 vgp sink1 doff vss sg13_lv_nmos w=2u l=0.13u ng=1
xmso2 vgp sink2 doff vss sg13_lv_nmos w=2u l=0.13u ng=1

* code 000 pulls the sinker gate to vdd
xmp0 vgp sink0 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp1 p1 sink1 p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 p2 sink2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_core
