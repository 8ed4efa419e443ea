vco start-up into the divider
.include @header@
.include @netlist@
@around@

* supply ramp from 0 V, reference current follows it, no initial condition
vdd vdd 0 pwl(0 0 2n {vdd})
iref vdd ibias pwl(0 0 2n 100u)
ven en 0 pwl(0 0 2n {vdd})

* bias block as in the channel, its other outputs into resistors
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd 0 bias
rlna ib_lna 0 500
rsink ib_sink 0 4k
rmixi ib_mix_i 0 4k
rmixq ib_mix_q 0 4k
rifi ib_if_i 0 4k
rifq ib_if_q 0 4k
vsel lo_sel 0 pwl(0 0 2n {vdd})
vtune vtune 0 @vtune@
vb1 band1 0 pwl(0 0 2n {@band1@*vdd})
vb0 band0 0 pwl(0 0 2n {@band0@*vdd})

* bench lo pins left open, held at dc through 10 kohm
rlop lo2_p 0 10k
rlon lo2_n 0 10k

* vco into the divider, wired as in the channel
xvco vco_p vco_n vtune band1 band0 lo_sel en ib_vco vdd 0 vco
xwvp vco_p 0 cparasitic c=10f
xwvn vco_n 0 cparasitic c=10f
xdiv lo2_p lo2_n vco_p vco_n lo_i_p lo_i_n lo_q_p lo_q_n ib_div vdd 0 divider

* mixer switch gates, about 75 fF each with their wiring
xwip lo_i_p 0 cparasitic c=75f
xwin lo_i_n 0 cparasitic c=75f
xwqp lo_q_p 0 cparasitic c=75f
xwqn lo_q_n 0 cparasitic c=75f

* trapezoidal rule: at 0.25 ps it moves the frequency a quarter as much as gear
.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n xdiv.clk_p xdiv.clk_n lo_i_p lo_i_n lo_q_p lo_q_n
tran @step@ @stop@ 0 @step@
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let clock = v(xdiv.clk_p) - v(xdiv.clk_n)
let out_i = v(lo_i_p) - v(lo_i_n)
let out_q = v(lo_q_p) - v(lo_q_n)
set wr_singlescale
set wr_vecnames
wrdata vco_startup.txt tank clock v(xdiv.clk_p) out_i out_q
echo "vco_startup_done = 1"
.endc
.end
