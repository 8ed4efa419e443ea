* IF amplifier
.subckt ifamp in_p in_n out_p out_n ib vdd vss

* tail mirror
xmb ib ib vss vss sg13_lv_nmos w=25u l=1u ng=5 ; 100 uA reference, 4 uA/um
xmt tail ib vss vss sg13_lv_nmos w=400u l=1u ng=40 ; 1:16, 1.9 mA tail at tt, 0.12 V Vdsat at ss_cold

* input pair
* Keep l at 0.15 um. Shorter devices sit about 40 mV higher in Vgs at ss_cold and push
* the tail out of saturation at the low end of the mixer common mode.
xm1 out_n in_p source_p vss sg13_lv_nmos w=160u l=0.15u ng=32 ; 6 uA/um, 0.45 pF per side against 1.35 pF across the mixer
xm2 out_p in_n source_n vss sg13_lv_nmos w=160u l=0.15u ng=32

* degeneration
* Use rhigh here because its negative tempco and wide process spread lower the
* degeneration at ff_hot and raise it at ss_cold, which narrows the gain spread.
xrsp source_p tail vss rhigh w=50u l=0.96u b=0 m=3 ; 10 ohm, all the gain above 11 dB allows
xrsn source_n tail vss rhigh w=50u l=0.96u b=0 m=3

* loads
xrlp vdd out_p vss rppd w=4u l=7.9u b=0 ; 530 ohm, 0.5 V drop, limited by the pair at ff_hot and high common mode
xrln vdd out_n vss rppd w=4u l=7.9u b=0
.ends
