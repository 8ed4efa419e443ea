vco period before the impulse run
.include @header@
.include @netlist@
@around@

* supply ramp from 0 V, reference current follows it, no initial condition
vdd vdd 0 pwl(0 0 2n {vdd})
iref vdd ib pwl(0 0 2n 400u)
vsel lo_sel 0 pwl(0 0 2n {vdd})
ven en 0 pwl(0 0 2n {vdd})
vtune vtune 0 @vtune@
vb1 band1 0 pwl(0 0 2n {@band1@*vdd})
vb0 band0 0 pwl(0 0 2n {@band0@*vdd})

* vco into the divider clock stand-in, as in the impulse run
xvco out_p out_n vtune band1 band0 lo_sel en ib vdd 0 vco
xccp out_p clk_p cap_cmim w=14u l=14u
xccn out_n clk_n cap_cmim w=14u l=14u
cgp clk_p 0 100f
cgn clk_n 0 100f
rbp clk_p clkbias 2k
rbn clk_n clkbias 2k
vclk clkbias 0 {0.7*vdd}

.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n
tran @step@ @stop@ 0 @step@
let tank = v(xvco.tank_p) - v(xvco.tank_n)
meas tran first when tank=0 rise=1 td=@start@
meas tran last when tank=0 rise=@periods@ td=@start@
let freq = (@periods@ - 1) / (last - first)
print freq
meas tran amplitude max tank from=@start@ to=@stop@
.endc
.end
