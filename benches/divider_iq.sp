* divider i/q phase
.include ../circuits/divider.sp

* supply ramp from 0 V, reference current and enable follow it
* The divider starts by itself once the bias block has turned on. Its clock bias charges about 1 pF from ib_div,
* so the LO at the mixers reaches half its final amplitude 7 to 17 ns after the ramp.
vsup vdd 0 pwl(0 0 2n {vdd})
vbias biasvdd 0 pwl(0 0 2n {vdd})
iref biasvdd ibias pwl(0 0 2n 100u)
ven en 0 pwl(0 0 2n {vdd})

* bias block as in the channel, the outputs of the other blocks into resistors
* The bias block has its own supply, and its outputs into the divider and the mixers pass 0 V sources,
* so supply_ma still holds those three blocks with their reference currents.
xbias ibias en ib_lna ib_sink ib_mix_i_out ib_mix_q_out ib_if_i ib_if_q ib_div ib_vco biasvdd 0 bias
rlna ib_lna 0 500
rsink ib_sink 0 4k
rifi ib_if_i 0 4k
rifq ib_if_q 0 4k
rvco ib_vco 0 1k
vrefdiv ib_div ib 0
vrefmixi ib_mix_i_out ib_mix_i 0
vrefmixq ib_mix_q_out ib_mix_q 0

* lo source, 0.35 V peak per side from 50 ohm
* Each sine starts at its offset, so the input coupling capacitors hold none of the swing at the start.
.param lo_freq=10.38g lo_amp=0.35 lo_bias=0.6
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

* divider
xdiv lo2_p lo2_n vco_p vco_n lo_i_p lo_i_n lo_q_p lo_q_n ib vdd 0 divider

* wiring to the mixers
xwip lo_i_p 0 cparasitic c=10f
xwin lo_i_n 0 cparasitic c=10f
xwqp lo_q_p 0 cparasitic c=10f
xwqn lo_q_n 0 cparasitic c=10f

* quiet lna output stand-in, shared like lna_out
rrf vdd rf 150
xcrf rf 0 cap_cmim w=26u l=26u

* both mixers with the if amplifier input as load
xmixi rf lo_i_p lo_i_n if_i_p if_i_n ib_mix_i vdd 0 mixer
xmixq rf lo_q_p lo_q_n if_q_p if_q_n ib_mix_q vdd 0 mixer
xcifip if_i_p 0 cap_cmim w=5.8u l=5.8u
xcifin if_i_n 0 cap_cmim w=5.8u l=5.8u
xcifqp if_q_p 0 cap_cmim w=5.8u l=5.8u
xcifqn if_q_n 0 cap_cmim w=5.8u l=5.8u

.options method=gear reltol=1e-4
.save v(xmixi.gate_p) v(xmixi.gate_n) v(xmixq.gate_p) v(xmixq.gate_n) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vsup)
.save i(vrefdiv) i(vrefmixi) i(vrefmixq)
.save v(xdiv.clk_p) v(xdiv.clk_n) v(lo2_p) v(lo2_n) v(lo_src_p) v(lo_src_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 40n 0 2p
let lo_i = v(xmixi.gate_p) - v(xmixi.gate_n)
let lo_q = v(xmixq.gate_p) - v(xmixq.gate_n)
let supply = -i(vsup) + i(vrefdiv) + i(vrefmixi) + i(vrefmixq)
let out_i = v(lo_i_p) - v(lo_i_n)
let out_q = v(lo_q_p) - v(lo_q_n)
wrdata divider_iq.dat lo_i lo_q supply out_i out_q

* lo at the clock gates and at the divider input, for the sensitivity record
wrdata divider_clock.dat v(xdiv.clk_p) v(xdiv.clk_n) v(lo2_p) v(lo2_n) v(lo_src_p) v(lo_src_n)
.endc
.end
