* lna noise at 5.2 GHz
.include ../circuits/lna.sp

* supply and sinker code 111
vdd vdd 0 {vdd}
vss vss 0 0
vsink sink vss {vdd}

* bias block from the bench reference, as in the channel
ven en vss {vdd}
iref vdd ibias 100u
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd vss bias
rifi ib_if_i vss 4k
rifq ib_if_q vss 4k
rdiv ib_div vss 4k
rvco ib_vco vss 1k

* 50 ohm port, noiseless so that noise refers to a source at 290 K
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0

xdut rf_in lna_out ib_lna ib_sink sink sink sink vdd vss lna
* load: both mixers at transistor level, LO held at the divider's balanced output level
xmixi lna_out lo lo if_i_p if_i_n ib_mix_i vdd_mix vss mixer
xmixq lna_out lo lo if_q_p if_q_n ib_mix_q vdd_mix vss mixer
rlo lo_level lo 205
xcpout lna_out vss cparasitic c=20f

* divider output stand-in: both buffer sides at balance, 410 ohm each
vlo lo_level 0 {vdd-0.41}
vmix vdd_mix 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(lna_out) vsource lin 5 5.1g 5.3g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
