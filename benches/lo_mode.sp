giebel-rx lo mode change with the channel running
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
vsink sink vss pwl(0 0 2n {vdd})

* on-chip lo at the recorded band and vtune, selected from @on@ to @off@, vtune through the loop filter's impedance
vsel lo_sel vss pwl(0 0 @on@ 0 {@on@ + 0.1n} {vdd} @off@ {vdd} {@off@ + 0.1n} 0)
vtune vtune_src vss @vtune@
rvtune vtune_src vtune 10k
cvtune vtune vss 10p
vb1 band1 vss pwl(0 0 2n {@band1@*vdd})
vb0 band0 vss pwl(0 0 2n {@band0@*vdd})

* bench lo at 10.38 GHz from 50 ohm per side, disconnected while the vco runs
vlop lo2_src_p 0 dc 0 sin(0.6 0.35 10.38g 0 0 0)
vlon lo2_src_n 0 dc 0 sin(0.6 0.35 10.38g 0 0 180)
rlop lo2_src_p lo2_sw_p 50
rlon lo2_src_n lo2_sw_n 50
sbp lo2_sw_p lo2_p bench_on 0 benchswitch
sbn lo2_sw_n lo2_n bench_on 0 benchswitch
vbench bench_on 0 pwl(0 1 @on@ 1 {@on@ + 0.1n} 0 @off@ 0 {@off@ + 0.1n} 1)
.model benchswitch sw vt=0.5 vh=0.1 ron=0.1 roff=1g
rlop_open lo2_p vss 10k
rlon_open lo2_n vss 10k

* rf port: 50 ohm, 2 mV incident at 5.21 GHz
vrf emf 0 dc 0 sin(0 4m 5.21g)
rrf emf rf_in 50

* channel with sinker code 111
xdut rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en_pin sink sink sink vtune band1 band0 lo_sel vdd vss giebel_rx

* if loads: 10 kohm in parallel with 1 pF across each pair
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

* trapezoidal rule: at 0.25 ps it moves the frequency a quarter as much as gear
.options method=trap reltol=1e-4
.control
set num_threads=1
save emf if_i_p if_i_n if_q_p if_q_n xdut.xvco.tank_p xdut.xvco.tank_n lo_sel
tran @step@ @stop@ 0 @step@
let tank = v(xdut.xvco.tank_p) - v(xdut.xvco.tank_n)
let out_i = v(if_i_p) - v(if_i_n)
let out_q = v(if_q_p) - v(if_q_n)
set wr_singlescale
set wr_vecnames
wrdata lo_mode.txt out_i out_q tank v(lo_sel)
echo "lo_mode_done = 1"
.endc
.end
