vco at one band and vtune, loaded as on the chip
.include @header@
.include @netlist@
@around@
.include @load@

* supply, reference and controls at dc
vdd vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}
vsel lo_sel 0 {vdd}
vb1 band1 0 {@band1@*vdd}
vb0 band0 0 {@band0@*vdd}
vtune vtune_src 0 @vtune@

* vco into the divider and both mixers
xvco vco_p vco_n vtune band1 band0 lo_sel en ib_vco vdd 0 vco

* Pull one tank node below the other in the operating point, so that the oscillation starts at once.
.ic v(xvco.tank_p)=@kick@

* trapezoidal rule: at 0.25 ps it moves the frequency a quarter as much as gear
.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n xdiv.clk_p xdiv.clk_n vtune vco_p vco_n
tran @step@ @stop@ 0 @step@
set wr_singlescale
set wr_vecnames
wrdata @name@.txt v(xvco.tank_p) v(xvco.tank_n) v(xdiv.clk_p) v(xdiv.clk_n) v(vtune) v(vco_p) v(vco_n)
echo "vco_range_done = 1"
.endc
.end
