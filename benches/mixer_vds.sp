* mixer transconductor Vds at the LO crossing
.include ../circuits/divider.sp
.param rlna=150
.param lo_freq=10.38g lo_amp=0.35 lo_bias=0.6

* supply ramp from 0 V, reference current and enable follow it
vsupply vdd 0 pwl(0 0 2n {vdd})
iref vdd ibias pwl(0 0 2n 100u)
ven en 0 pwl(0 0 2n {vdd})

* bias block as in the channel, the lna's and vco's outputs into resistors
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd 0 bias
rlnabias ib_lna 0 500
rsink ib_sink 0 4k
rvco ib_vco 0 1k

* quiet lna output stand-in
rlna vdd rf {rlna}

* bench lo into the divider, 0.35 V peak per side from 50 ohm
vlop lo_src_p 0 sin({lo_bias} {lo_amp} {lo_freq} 0 0 0)
vlon lo_src_n 0 sin({lo_bias} {lo_amp} {lo_freq} 0 0 180)
rlop lo_src_p lo2_p 50
rlon lo_src_n lo2_n 50

* on-chip lo input with the vco off: its buffer's tuned load and wiring
xlvp vdd vco_p inductor l=2.2n q=10 f0=10.38g
xlvn vdd vco_n inductor l=2.2n q=10 f0=10.38g
xrvp vdd vco_p 0 rppd w=2u l=15u b=0
xrvn vdd vco_n 0 rppd w=2u l=15u b=0
xcvp vco_p 0 cparasitic c=35f
xcvn vco_n 0 cparasitic c=35f

* divider and its wiring to the mixers
xdiv lo2_p lo2_n vco_p vco_n lo_i_p lo_i_n lo_q_p lo_q_n ib_div vdd 0 divider
xwip lo_i_p 0 cparasitic c=10f
xwin lo_i_n 0 cparasitic c=10f
xwqp lo_q_p 0 cparasitic c=10f
xwqn lo_q_n 0 cparasitic c=10f

* I mixer with its IF amplifier and load
xmixer rf lo_i_p lo_i_n if_p if_n ib_mix_i vdd 0 mixer
xifamp if_p if_n out_p out_n ib_if_i vdd 0 ifamp
rload out_p out_n 10k
cload out_p out_n 1p

* Q mixer and IF amplifier, driven from the inverted divider output as in the channel
xmixq rf lo_q_n lo_q_p if_q_p if_q_n ib_mix_q vdd 0 mixer
xifq if_q_p if_q_n out_q_p out_q_n ib_if_q vdd 0 ifamp
rloadq out_q_p out_q_n 10k
cloadq out_q_p out_q_n 1p

* The window opens long after the divider's LO is up, 7 to 17 ns after the ramp.
* A 1 ps step moved the margin by 0.1 mV at tt and ss_cold against this 2 ps one.
.options method=gear reltol=1e-4
.tran 2p 45n 40n 2p

.control
set num_threads=1
save lo_i_p lo_i_n xmixer.common @n.xmixer.xm1.nsg13_lv_nmos[vdss]
run
set wr_singlescale
set wr_vecnames
wrdata mixer_vds.dat v(lo_i_p) v(lo_i_n) v(xmixer.common) @n.xmixer.xm1.nsg13_lv_nmos[vdss]
.endc
.end
