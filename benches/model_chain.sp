* giebel-rx two-tone chain at the trimmed sinker code, for the chain model
.include @header@
.include @netlist@
.include @lna@
.include @divider@
.include @giebel_rx@

* supply ramp from 0 V, reference current follows it
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
iref vdd ibias pwl(0 0 2n 100u)
ven en_pin 0 pwl(0 0 2n {vdd})
vsink2 sink2 vss pwl(0 0 2n {@bit2@*vdd})
vsink1 sink1 vss pwl(0 0 2n {@bit1@*vdd})
vsink0 sink0 vss pwl(0 0 2n {@bit0@*vdd})

* rf port: 50 ohm, two tones of @pin@ dBm available each
* The second tone starts in antiphase, so that their low-frequency content at switch-on nearly cancels.
.param emf_peak={2*sqrt(2*50*1e-3*10**(@pin@/10))}
vrf1 emf1 0 dc 0 sin(0 {emf_peak} 5.21g)
vrf2 emf emf1 dc 0 sin(0 {emf_peak} 5.22g 0 0 180)
rrf emf rf_in 50

* lo at 10.38 GHz from 50 ohm per side
vlop lo2_src_p 0 dc 0 sin(0.6 0.35 10.38g 0 0 0)
vlon lo2_src_n 0 dc 0 sin(0.6 0.35 10.38g 0 0 180)
rlop lo2_src_p lo2_p 50
rlon lo2_src_n lo2_n 50

xdut rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en_pin sink2 sink1 sink0 vss vss vss vss vdd vss giebel_rx

* IF loads
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

.options method=gear reltol=1e-4
.control
set num_threads=1
save emf emf1 if_i_p if_i_n
tran 1p 200n 90n 3p
set wr_singlescale
set wr_vecnames
let if_i = v(if_i_p) - v(if_i_n)
wrdata @data@ emf1 if_i
.endc
.end
