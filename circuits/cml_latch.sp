* cml latch
.subckt cml_latch d_p d_n clk_p clk_n q_p q_n tail_bias vdd vss

* loads
xrp vdd q_p vss rppd w=4u l=6u b=0       ; 410 ohm, sets the hold loop gain at ss and 85 C
xrn vdd q_n vss rppd w=4u l=6u b=0

* sampling pair
xmdp q_n d_p sample vss sg13_lv_nmos w=24u l=0.13u ng=12   ; wide, to leave Vds for the clock pair and tail at ss
xmdn q_p d_n sample vss sg13_lv_nmos w=24u l=0.13u ng=12

* holding pair
xmhp q_n q_p hold vss sg13_lv_nmos w=12u l=0.13u ng=6      ; half the sampling pair, so the latch still toggles at ss
xmhn q_p q_n hold vss sg13_lv_nmos w=12u l=0.13u ng=6

* clock pair
xmcp sample clk_p tail vss sg13_lv_nmos w=24u l=0.13u ng=12  ; 12 times the bias replica finger
xmcn hold clk_n tail vss sg13_lv_nmos w=24u l=0.13u ng=12

* tail
* The tail runs in triode at ss and 1.08 V (about 60 mV across it at balance), so the latch then draws about 1.3 mA.
xmt tail tail_bias vss vss sg13_lv_nmos w=200u l=0.26u ng=100  ; 25 times the reference diode, wide for a low Vdsat
.ends cml_latch
