giebel-rx standby: supply current with en low
.include ../circuits/lna.sp
.include ../circuits/divider.sp
.include ../circuits/giebel_rx.sp

* supply up, en held low
* The reference current comes from its own source at the supply voltage, so that vdd carries the channel's current alone.
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_supply 0 {vdd}
iref ref_supply ibias 100u
ven en_pin 0 0
vsink sink vss {vdd}

* rf port: 50 ohm, 2 mV incident at 5.21 GHz
vrf emf 0 dc 0 sin(0 4m 5.21g)
rrf emf rf_in 50

* lo at 10.38 GHz from 50 ohm per side
vlop lo2_src_p 0 dc {lo_bias} sin({lo_bias} {lo_amp} 10.38g 0 0 0)
vlon lo2_src_n 0 dc {lo_bias} sin({lo_bias} {lo_amp} 10.38g 0 0 180)
rlop lo2_src_p lo2_p 50
rlon lo2_src_n lo2_n 50
.param lo_bias=0.6 lo_amp=0.35

* channel with sinker code 111
xdut rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en_pin sink sink sink vss vss vss vss vdd vss giebel_rx

* if loads: 10 kohm in parallel with 1 pF across each pair
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.control
set num_threads=1

* dc: supply and reference currents in uA
op
let standby_ua = -1e6*i(vdd)
let ibias_ua = -1e6*i(vref)
let ibias_mv = 1e3*v(ibias)
let total_ua = standby_ua + ibias_ua
echo "standby_ua = $&standby_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_mv = $&ibias_mv"
echo "total_ua = $&total_ua"

* lo and rf running, long enough for the idle divider tails to reach their level
save emf if_i_p if_i_n if_q_p if_q_n i(vdd) i(vref) xdut.lo_i_p xdut.lo_i_n xdut.lo_q_p xdut.lo_q_n xdut.xdiv.mi_p xdut.xdiv.mi_n xdut.ib_lna xdut.ib_div xdut.xlna.xcore.g1
tran 1p 300n 0 3p
set wr_singlescale
set wr_vecnames
wrdata standby.txt emf if_i_p if_i_n if_q_p if_q_n i(vdd) i(vref) xdut.lo_i_p xdut.lo_i_n xdut.lo_q_p xdut.lo_q_n xdut.xdiv.mi_p xdut.xdiv.mi_n xdut.ib_lna xdut.ib_div xdut.xlna.xcore.g1
echo "standby_done = 1"
.endc
.end
