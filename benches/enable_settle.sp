giebel-rx enable settling: en rises after the supply is steady
.include ../circuits/lna.sp
.include ../circuits/divider.sp
.include ../circuits/giebel_rx.sp

* supply and reference current steady, en low
* The run starts from the DC state with en low, which a long standby reaches. After a supply ramp the floating
* bias outputs are left near 0.4 V and leak down over microseconds, which no run here could wait for.
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
vsink sink vss {vdd}

* en rises in 100 ps at t_en, once the lo has pumped the idle divider tails near their standby level
* The run ends 300 ns after the edge, so that the last 100 ns give the final values.
ven en_pin 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
.param t_en=150n
.csparam t_stop={t_en + 300n}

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
save emf en_pin if_i_p if_i_n xdut.ib_lna xdut.ib_sink xdut.ib_mix_i xdut.ib_mix_q xdut.ib_if_i xdut.ib_if_q xdut.ib_div xdut.xlna.xcore.g1 xdut.xlna.xcore.vgp
tran 1p $&t_stop 0 3p
set wr_singlescale
set wr_vecnames
wrdata enable_settle.txt emf en_pin if_i_p if_i_n xdut.ib_lna xdut.ib_sink xdut.ib_mix_i xdut.ib_mix_q xdut.ib_if_i xdut.ib_if_q xdut.ib_div xdut.xlna.xcore.g1 xdut.xlna.xcore.vgp
echo "enable_settle_done = 1"
.endc
.end
