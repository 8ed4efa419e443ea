* lna gain, resonance and noise for the chain model
.include @header@
.include @netlist@
.include @lna@

* supply, enable and sinker code
vdd vdd 0 {vdd}
vss vss 0 0
ven en vss {vdd}
vsink2 sink2 vss {@bit2@*vdd}
vsink1 sink1 vss {@bit1@*vdd}
vsink0 sink0 vss {@bit0@*vdd}

* bias block from the bench reference, as in the channel
iref vdd ibias 100u
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd vss bias
rifi ib_if_i vss 4k
rifq ib_if_q vss 4k
rdiv ib_div vss 4k
rvco ib_vco vss 1k

* 50 ohm port, noiseless so that noise refers to a source at 290 K
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0
xdut rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
xcplna lna_out vss cparasitic c=20f

* load: both mixers, LO held at the divider's balanced output level
xmixi lna_out lo lo if_i_p if_i_n ib_mix_i vdd vss mixer
xmixq lna_out lo lo if_q_p if_q_n ib_mix_q vdd vss mixer
vlo lo_level 0 {vdd-0.41}
rlo lo_level lo 205

* Skip the plain Newton operating point: it finds the mixer gate node singular and only gmin stepping converges.
.options noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 601 2g 8g
let gain = v(lna_out)/0.5
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata @data@.ac gain_re gain_im
noise v(lna_out) vsource lin 5 5.19g 5.23g
setplot previous
wrdata @data@.noise inoise_spectrum
.endc
.end
