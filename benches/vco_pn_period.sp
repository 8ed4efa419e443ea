vco period before the impulse run
.include @header@
.include @netlist@
@around@

* everything on at the operating point, so the tail filter starts settled
vdd vdd 0 {vdd}
iref vdd ibias 100u
vsel lo_sel 0 {vdd}
ven en 0 {vdd}
vtune vtune_src 0 @vtune@
rvtune vtune_src vtune 10k
cvtune vtune 0 10p
vb1 band1 0 {@band1@*vdd}
vb0 band0 0 {@band0@*vdd}

* bias block, its other outputs into resistors
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib vdd 0 bias
rlna ib_lna 0 500
rsink ib_sink 0 4k
rmixi ib_mix_i 0 4k
rmixq ib_mix_q 0 4k
rifi ib_if_i 0 4k
rifq ib_if_q 0 4k
rdiv ib_div 0 4k

* vco into the divider clock stand-in, as in the impulse run
xvco out_p out_n vtune band1 band0 lo_sel en ib vdd 0 vco
xccp out_p clk_p cap_cmim w=14u l=14u
xccn out_n clk_n cap_cmim w=14u l=14u
cgp clk_p 0 100f
cgn clk_n 0 100f
rbp clk_p clkbias 2k
rbn clk_n clkbias 2k
vclk clkbias 0 {0.7*vdd}

* A balanced tank at its operating point holds still, so one side starts a few millivolts off.
.ic v(xvco.tank_p)=@kick@

.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n xvco.tgate xvco.tbias
tran @step@ @stop@ 0 @step@
let tank = v(xvco.tank_p) - v(xvco.tank_n)
meas tran first when tank=0 rise=1 td=@start@
meas tran last when tank=0 rise=@periods@ td=@start@
let freq = (@periods@ - 1) / (last - first)
print freq
meas tran amplitude max tank from=@start@ to=@stop@
let filter = v(xvco.tgate) - v(xvco.tbias)
meas tran filter_offset avg filter from=@start@ to=@stop@
.endc
.end
