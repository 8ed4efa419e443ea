giebel-rx standby with the on-chip lo selected
.include @header@
.include @netlist@
.include @lna@
.include @divider@
.include @giebel_rx@

* supply up, en held low, lo_sel high
* The reference current comes from its own source at the supply voltage, so that vdd carries the channel's current alone.
vdd vdd 0 {vdd}
vss vss 0 0
vref ref_supply 0 {vdd}
iref ref_supply ibias 100u
ven en_pin 0 0
vsink sink vss {vdd}
vsel lo_sel vss {vdd}

* band and vtune at the recorded point, vtune through the loop filter's impedance
vtune vtune_src vss @vtune@
rvtune vtune_src vtune 10k
cvtune vtune vss 10p
vb1 band1 vss {@band1@*vdd}
vb0 band0 vss {@band0@*vdd}

* bench lo pins left open, held at dc through 10 kohm
rlop lo2_p vss 10k
rlon lo2_n vss 10k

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

* The transient starts tank_p a few millivolts off, the kick that starts the vco in its own decks, so the run
* shows the tank dying away rather than holding still at a balance point.
.ic v(xdut.xvco.tank_p)=@kick@

* trapezoidal rule at the fixed step of the decks that hold the vco
.options method=trap reltol=1e-4
.control
set num_threads=1

* dc: supply and reference currents
op
let standby_ua = -1e6*i(vdd)
let ibias_ua = -1e6*i(vref)
let ibias_mv = 1e3*v(ibias)
let total_ua = standby_ua + ibias_ua
let tgate_dc_mv = 1e3*v(xdut.xvco.tgate)
echo "standby_ua = $&standby_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_mv = $&ibias_mv"
echo "total_ua = $&total_ua"
echo "tgate_dc_mv = $&tgate_dc_mv"

* rf running, with the tank kicked at the start
save emf i(vdd) i(vref) xdut.xvco.tank_p xdut.xvco.tank_n xdut.vco_p xdut.vco_n xdut.xdiv.clk_p xdut.xdiv.clk_n xdut.lo_i_p xdut.lo_i_n xdut.lo_q_p xdut.lo_q_n xdut.xdiv.mi_p xdut.xdiv.mi_n if_i_p if_i_n if_q_p if_q_n xdut.xvco.tgate xdut.ib_div xdut.xlna.xcore.g1
tran @step@ @stop@ 0 @step@
let tank = v(xdut.xvco.tank_p) - v(xdut.xvco.tank_n)
let buffer = v(xdut.vco_p) - v(xdut.vco_n)
let clock = v(xdut.xdiv.clk_p) - v(xdut.xdiv.clk_n)
let lo_i = v(xdut.lo_i_p) - v(xdut.lo_i_n)
let lo_q = v(xdut.lo_q_p) - v(xdut.lo_q_n)
let latch = v(xdut.xdiv.mi_p) - v(xdut.xdiv.mi_n)
let out_i = v(if_i_p) - v(if_i_n)
let out_q = v(if_q_p) - v(if_q_n)
set wr_singlescale
set wr_vecnames
wrdata standby_vco.txt emf i(vdd) i(vref) tank buffer clock lo_i lo_q latch out_i out_q xdut.xvco.tgate xdut.ib_div xdut.xlna.xcore.g1
echo "standby_vco_done = 1"
.endc
.end
