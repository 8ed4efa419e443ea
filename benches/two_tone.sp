giebel-rx two-tone: tones at 5.21 and 5.22 GHz
.include ../circuits/lna.sp
.include ../circuits/divider.sp
.include ../circuits/giebel_rx.sp

* supply ramp from 0 V, reference current follows it
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
iref vdd ibias pwl(0 0 2n 100u)
ven en_pin 0 pwl(0 0 2n {vdd})
vsink0 sink0 vss pwl(0 0 2n {vdd})

* rf port: 50 ohm, two tones of 2 mV incident (-44 dBm), then 4 mV (-38 dBm)
vrf1 emf tone2 dc 0 sin(0 4m 5.21g)
vrf2 tone2 0 dc 0 sin(0 4m 5.22g)
rrf emf rf_in 50

* lo at 10.38 GHz from 50 ohm per side
vlop lo2_src_p 0 dc 0 sin({lo_bias} {lo_amp} 10.38g 0 0 0)
vlon lo2_src_n 0 dc 0 sin({lo_bias} {lo_amp} 10.38g 0 0 180)
rlop lo2_src_p lo2_p 50
rlon lo2_src_n lo2_n 50
.param lo_bias=0.6 lo_amp=0.35

* channel at the sinker code recorded for tt (001)
xdut rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en_pin vss vss sink0 vss vss vss vss vdd vss giebel_rx

* if loads: 10 kohm in parallel with 1 pF across each pair
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.control
set num_threads=1
save emf if_i_p if_i_n if_q_p if_q_n xdut.ib_lna xdut.ib_sink xdut.ib_mix_i xdut.ib_mix_q xdut.ib_if_i xdut.ib_if_q xdut.ib_div xdut.xlna.xcore.g1 xdut.xlna.xcore.vgp
tran 1p 200n 90n 3p
set wr_singlescale
set wr_vecnames
wrdata two_tone.txt emf if_i_p if_i_n if_q_p if_q_n xdut.ib_lna xdut.ib_sink xdut.ib_mix_i xdut.ib_mix_q xdut.ib_if_i xdut.ib_if_q xdut.ib_div xdut.xlna.xcore.g1 xdut.xlna.xcore.vgp

* second level for the receiver intercept
alter @vrf1[sin] = [ 0 8m 5.21g ]
alter @vrf2[sin] = [ 0 8m 5.22g ]
tran 1p 200n 90n 3p
wrdata two_tone_38dbm.txt emf if_i_p if_i_n
echo "two_tone_done = 1"
.endc
.end
