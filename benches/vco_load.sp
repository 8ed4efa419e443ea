* vco surroundings as in the channel

* bias block from the reference pin, its lna, sinker and if outputs into resistors
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd 0 bias
rlna ib_lna 0 500
rsink ib_sink 0 4k
rifi ib_if_i 0 4k
rifq ib_if_q 0 4k

* vtune through the output impedance of the loop filter that the datasheet assumes
rvtune vtune_src vtune 10k
cvtune vtune 0 10p

* bench lo pins left open, held at dc through 10 kohm
rlop lo2_p 0 10k
rlon lo2_n 0 10k

* divider, wired as in the channel
xwvp vco_p 0 cparasitic c=10f
xwvn vco_n 0 cparasitic c=10f
xdiv lo2_p lo2_n vco_p vco_n lo_i_p lo_i_n lo_q_p lo_q_n ib_div vdd 0 divider
xwip lo_i_p 0 cparasitic c=10f
xwin lo_i_n 0 cparasitic c=10f
xwqp lo_q_p 0 cparasitic c=10f
xwqn lo_q_n 0 cparasitic c=10f

* both mixers on a quiet lna output, their if outputs into the if amplifiers' input capacitance
rlnaload vdd lna_out 150
xclnaout lna_out 0 cap_cmim w=26u l=26u
xmixi lna_out lo_i_p lo_i_n mix_i_p mix_i_n ib_mix_i vdd 0 mixer
xmixq lna_out lo_q_n lo_q_p mix_q_p mix_q_n ib_mix_q vdd 0 mixer
xcifip mix_i_p 0 cap_cmim w=5.8u l=5.8u
xcifin mix_i_n 0 cap_cmim w=5.8u l=5.8u
xcifqp mix_q_p 0 cap_cmim w=5.8u l=5.8u
xcifqn mix_q_n 0 cap_cmim w=5.8u l=5.8u
