* cml latch
.subckt cml_latch d_p d_n clk_p clk_n q_p q_n vdd vss

* loads
xrp vdd q_p vss rppd w=4u l=6u b=0       ; 410 ohm, sets the hold loop gain at ss and 85 C
xrn vdd q_n vss rppd w=4u l=6u b=0

* sampling pair
xmdp q_n d_p sample vss sg13_lv_nmos w=24u l=0.13u ng=12   ; minimum length, a longer pair kept the loop balanced at start-up
xmdn q_p d_n sample vss sg13_lv_nmos w=24u l=0.13u ng=12

* holding pair
xmhp q_n q_p hold vss sg13_lv_nmos w=12u l=0.13u ng=6      ; half the sampling pair, so the latch still toggles at ss
xmhn q_p q_n hold vss sg13_lv_nmos w=12u l=0.13u ng=6

* clocked tails
* Each pair has its own tail, gated by the clock, so that only two devices stand under the loads at 1.08 V.
* The clock bias diode in the divider sets their current, and no other device limits it.
xmcp sample clk_p vss vss sg13_lv_nmos w=24u l=0.13u ng=12  ; 7 times the clock bias diode, 0.7 mA at balance
xmcn hold clk_n vss vss sg13_lv_nmos w=24u l=0.13u ng=12
.ends cml_latch
