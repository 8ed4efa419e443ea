* cml divide-by-2
.subckt divider lo2_p lo2_n vco_p vco_n i_p i_n q_p q_n ib vdd vss

* reference diode
xmref ib ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4            ; 100 uA in, 12.5 uA/um

* clock bias
* The clock common mode is the gate of a scaled clocked tail, so it alone sets the latch current.
xmrm pbias ib vss vss sg13_lv_nmos w=8u l=0.26u ng=4          ; 100 uA
xmpd pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xmps clkbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4     ; 100 uA into the diode
xmrc clkbias clkbias vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 ; a seventh of a clocked tail
xcdec clkbias vss cap_cmim w=15u l=15u

* lo input coupling
xccp lo2_p clk_p cap_cmim w=14u l=14u                         ; 0.3 pF, passes about 3/4 of the lo to the clock gates
xccn lo2_n clk_n cap_cmim w=14u l=14u
xrbp clk_p clkbias vss rppd w=0.5u l=3.6u b=0                 ; 2 kohm, 0.75 ns with the coupling
xrbn clk_n clkbias vss rppd w=0.5u l=3.6u b=0

* on-chip lo coupling
* The VCO's buffer floats its outputs when lo_sel is low, so these add about 20 fF to the bench path.
xcvp vco_p clk_p cap_cmim w=14u l=14u                          ; 0.3 pF, as the bench path
xcvn vco_n clk_n cap_cmim w=14u l=14u

* lo wiring
xwlp lo2_p vss cparasitic c=10f
xwln lo2_n vss cparasitic c=10f
xwcp clk_p vss cparasitic c=15f
xwcn clk_n vss cparasitic c=15f

* latch loop
xmaster sq_n sq_p clk_p clk_n mi_p mi_n vdd vss cml_latch
xslave mi_p mi_n clk_n clk_p sq_p sq_n vdd vss cml_latch

* start-up offset
* Without mismatch the loop holds its balanced state exactly and divides only once rounding error has grown.
* This sink tips the master off balance from power-up and moves the nominal I/Q phase by under 0.005 degrees.
xmstart mi_n ib vss vss sg13_lv_nmos w=0.15u l=8u ng=1       ; long and narrow, 0.28 uA at every corner, 0.12 mV on the 410 ohm load

* latch wiring
xwmp mi_p vss cparasitic c=5f
xwmn mi_n vss cparasitic c=5f
xwsp sq_p vss cparasitic c=5f
xwsn sq_n vss cparasitic c=5f

* I buffer
* The mixer switch gates load each output with about 75 fF, which the latches cannot swing at ss_cold.
xmbti btail_i ib vss vss sg13_lv_nmos w=160u l=0.26u ng=80    ; 20 times the reference diode
xmbip i_n mi_p btail_i vss sg13_lv_nmos w=20u l=0.13u ng=10   ; switches 2 mA on the latch swing
xmbin i_p mi_n btail_i vss sg13_lv_nmos w=20u l=0.13u ng=10
xrbip vdd i_p vss rppd w=4u l=6u b=0                          ; 410 ohm, 0.8 V swing at 2 mA
xrbin vdd i_n vss rppd w=4u l=6u b=0

* Q buffer
xmbtq btail_q ib vss vss sg13_lv_nmos w=160u l=0.26u ng=80
xmbqp q_n sq_p btail_q vss sg13_lv_nmos w=20u l=0.13u ng=10
xmbqn q_p sq_n btail_q vss sg13_lv_nmos w=20u l=0.13u ng=10
xrbqp vdd q_p vss rppd w=4u l=6u b=0
xrbqn vdd q_n vss rppd w=4u l=6u b=0
.ends divider
