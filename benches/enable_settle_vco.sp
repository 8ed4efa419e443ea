giebel-rx enable settling on the on-chip lo
.include @header@
.include @netlist@
.include @lna@
.include @divider@
.include @giebel_rx@

* supply, reference, lo_sel, band and vtune steady from the dc state with en low
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
vsink sink vss {vdd}
vsel lo_sel vss {vdd}
vtune vtune_src vss @vtune@
rvtune vtune_src vtune 10k
cvtune vtune vss 10p
vb1 band1 vss {@band1@*vdd}
vb0 band0 vss {@band0@*vdd}

* en rises in 100 ps
ven en_pin 0 pwl(0 0 @en_at@ 0 @en_done@ {vdd})

* bench lo pins left open, held at dc through 10 kohm
rlop lo2_p vss 10k
rlon lo2_n vss 10k

* rf port: 50 ohm, 2 mV incident, at 5.21 GHz until the lo frequency is known
vrf emf 0 dc 0 sin(0 4m 5.21g)
rrf emf rf_in 50

* channel with sinker code 111
xdut rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en_pin sink sink sink vtune band1 band0 lo_sel vdd vss giebel_rx

* if loads: 10 kohm in parallel with 1 pF across each pair
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

* trapezoidal rule at the fixed step of the decks that hold the vco
.options method=trap reltol=1e-4
.control
set num_threads=1
save emf en_pin if_i_p if_i_n if_q_p if_q_n vtune xdut.xvco.tank_p xdut.xvco.tank_n xdut.xvco.tgate xdut.xvco.tbias xdut.ib_lna xdut.ib_sink xdut.ib_mix_i xdut.ib_mix_q xdut.ib_if_i xdut.ib_if_q xdut.ib_div xdut.xlna.xcore.g1 xdut.xlna.xcore.vgp

* measure the lo once the vco runs, then move the rf tone 20 MHz above half of it and go on
stop when time > @measure@
tran @step@ @stop@ 0 @step@
let tank = v(xdut.xvco.tank_p) - v(xdut.xvco.tank_n)
meas tran first when tank=0 rise=1 td=@lo_from@
meas tran last when tank=0 rise=@periods@ td=@lo_from@
let lo_freq = (@periods@ - 1) / (last - first)
let rf_freq = lo_freq / 2 + 20e6
echo "lo_freq_run = $&lo_freq"
echo "rf_freq_run = $&rf_freq"
alter @vrf[sin] = [ 0 4m $&rf_freq ]
delete all
resume

let tank = v(xdut.xvco.tank_p) - v(xdut.xvco.tank_n)
let out_i = v(if_i_p) - v(if_i_n)
let out_q = v(if_q_p) - v(if_q_n)
let filter = v(xdut.xvco.tgate) - v(xdut.xvco.tbias)
set wr_singlescale
set wr_vecnames
wrdata enable_settle_vco.txt emf en_pin out_i out_q tank vtune filter xdut.ib_lna xdut.ib_sink xdut.ib_mix_i xdut.ib_mix_q xdut.ib_if_i xdut.ib_if_q xdut.ib_div xdut.xlna.xcore.g1 xdut.xlna.xcore.vgp xdut.xvco.tbias
echo "enable_settle_vco_done = 1"
.endc
.end
