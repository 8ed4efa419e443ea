vco start-up from en, into the divider and both mixers
.include @header@
.include @netlist@
@around@
.include @load@

* supply, reference and lo_sel settled with en low, then en rising with a 100 ps edge
vdd vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 pwl(0 0 @en_at@ 0 @en_done@ {vdd})
vsel lo_sel 0 {vdd}
vtune vtune_src 0 @vtune@
vb1 band1 0 {@band1@*vdd}
vb0 band0 0 {@band0@*vdd}

* vco at the recorded band and vtune
xvco vco_p vco_n vtune band1 band0 lo_sel en ib_vco vdd 0 vco

* trapezoidal rule: at 0.25 ps it moves the frequency a quarter as much as gear
.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n xdiv.clk_p xdiv.clk_n lo_i_p lo_i_n lo_q_p lo_q_n xvco.tgate xvco.tbias
tran @step@ @stop@ 0 @step@
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let clock = v(xdiv.clk_p) - v(xdiv.clk_n)
let out_i = v(lo_i_p) - v(lo_i_n)
let out_q = v(lo_q_p) - v(lo_q_n)
let filter = v(xvco.tgate) - v(xvco.tbias)
set wr_singlescale
set wr_vecnames
wrdata vco_startup.txt tank clock v(xdiv.clk_p) out_i out_q filter
echo "vco_startup_done = 1"
.endc
.end
