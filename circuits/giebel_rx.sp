* giebel-rx receive channel
.subckt giebel_rx rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en sink2 sink1 sink0 vtune band1 band0 lo_sel vdd vss

* bias and enable
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd vss bias

* lna with sinker
xlna rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
xcplna lna_out vss cparasitic c=20f                 ; lna to both mixers

* on-chip lo, off and bypassed with lo_sel low
xvco vco_p vco_n vtune band1 band0 lo_sel en ib_vco vdd vss vco
xcpvp vco_p vss cparasitic c=10f                    ; vco to divider
xcpvn vco_n vss cparasitic c=10f

* quadrature lo
xdiv lo2_p lo2_n vco_p vco_n lo_i_p lo_i_n lo_q_p lo_q_n ib_div vdd vss divider
xcploip lo_i_p vss cparasitic c=10f
xcploin lo_i_n vss cparasitic c=10f
xcploqp lo_q_p vss cparasitic c=10f
xcploqn lo_q_n vss cparasitic c=10f

* mixers and if amplifiers
xmixi lna_out lo_i_p lo_i_n mix_i_p mix_i_n ib_mix_i vdd vss mixer
* Q is driven from the inverted divider output so that Q lags I, and an RF above the LO lands at +f_IF in I+jQ.
xmixq lna_out lo_q_n lo_q_p mix_q_p mix_q_n ib_mix_q vdd vss mixer
xifi mix_i_p mix_i_n if_i_p if_i_n ib_if_i vdd vss ifamp
xifq mix_q_p mix_q_n if_q_p if_q_n ib_if_q vdd vss ifamp
.ends giebel_rx
