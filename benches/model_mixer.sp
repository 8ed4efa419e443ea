* mixers, IF amplifiers and divider for the chain model
.include @header@
.include @netlist@
.include @divider@

* supply ramp from 0 V, reference and enable follow it
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
iref vdd ibias pwl(0 0 2n 100u)
ven en vss pwl(0 0 2n {vdd})
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd vss bias
rlna ib_lna vss 4k
rsink ib_sink vss 4k

* on-chip lo input with the vco off: its buffer's tuned load and wiring
xlvp vdd vco_p inductor l=2.2n q=10 f0=10.38g
xlvn vdd vco_n inductor l=2.2n q=10 f0=10.38g
xrvp vdd vco_p vss rppd w=2u l=15u b=0
xrvn vdd vco_n vss rppd w=2u l=15u b=0
xcvp vco_p vss cparasitic c=35f
xcvn vco_n vss cparasitic c=35f

* lo at 10.38 GHz from 50 ohm per side, as in the channel
vlop lo2_src_p 0 dc 0 sin(0.6 0.35 10.38g 0 0 0)
vlon lo2_src_n 0 dc 0 sin(0.6 0.35 10.38g 0 0 180)
rlop lo2_src_p lo2_p 50
rlon lo2_src_n lo2_n 50
xdiv lo2_p lo2_n vco_p vco_n lo_i_p lo_i_n lo_q_p lo_q_n ib_div vdd vss divider
xcploip lo_i_p vss cparasitic c=10f
xcploin lo_i_n vss cparasitic c=10f
xcploqp lo_q_p vss cparasitic c=10f
xcploqn lo_q_n vss cparasitic c=10f

* two tones of @amplitude@ V each from a stand-in for the lna output, which sits at vdd
vrf1 rf_src1 vdd dc 0 sin(0 @amplitude@ 5.21g 0 0 0)
vrf2 rf_src rf_src1 dc 0 sin(0 @amplitude@ 5.22g 0 0 0)
rrf rf_src lna_out 150
xcplna lna_out vss cparasitic c=20f

* mixers and IF amplifiers as in the channel, Q from the inverted divider output
xmixi lna_out lo_i_p lo_i_n mix_i_p mix_i_n ib_mix_i vdd vss mixer
xmixq lna_out lo_q_n lo_q_p mix_q_p mix_q_n ib_mix_q vdd vss mixer
xifi mix_i_p mix_i_n if_i_p if_i_n ib_if_i vdd vss ifamp
xifq mix_q_p mix_q_n if_q_p if_q_n ib_if_q vdd vss ifamp

* IF loads
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.control
set num_threads=1
save lna_out mix_i_p mix_i_n if_i_p if_i_n if_q_p if_q_n xmixi.gate_p xmixi.gate_n xmixq.gate_p xmixq.gate_n
tran 1p 160n 55n 3p
set wr_singlescale
set wr_vecnames
let rf = v(lna_out)
let mix_i = v(mix_i_p) - v(mix_i_n)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
let lo_i = v(xmixi.gate_p) - v(xmixi.gate_n)
let lo_q = v(xmixq.gate_p) - v(xmixq.gate_n)
let lo_side = v(xmixi.gate_p)
wrdata @data@ rf mix_i if_i if_q lo_i lo_q lo_side
.endc
.end
