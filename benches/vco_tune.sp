vco tuning point, vco into the divider and both mixers
.include @header@
.include @netlist@
@around@
.include @load@

* everything on at the operating point, so the tail filter starts settled
vdd vdd 0 {vdd}
iref vdd ibias 100u
ven en 0 {vdd}
vsel lo_sel 0 {vdd}
vtune vtune_src 0 @vtune@
vb1 band1 0 {@band1@*vdd}
vb0 band0 0 {@band0@*vdd}

* vco at the band and vtune under test, its supply and reference currents read
vvco vdd vdd_vco 0
vref ib_vco ib_vco_in 0
xvco vco_p vco_n vtune band1 band0 lo_sel en ib_vco_in vdd_vco 0 vco

* A balanced tank at its operating point holds still, so one side starts a few millivolts off.
.ic v(xvco.tank_p)=@kick@

* trapezoidal rule: at 0.25 ps it moves the frequency a quarter as much as gear
.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n xvco.tgate xvco.tbias i(vvco) i(vref)
tran @step@ @stop@ 0 @step@
let tank = v(xvco.tank_p) - v(xvco.tank_n)
meas tran first when tank=0 rise=1 td=@start@
meas tran last when tank=0 rise=@periods@ td=@start@
let freq = (@periods@ - 1) / (last - first)
print freq
meas tran amplitude max tank from=@start@ to=@stop@
let supply = i(vvco) + i(vref)
meas tran current avg supply from=@start@ to=@stop@
let filter = v(xvco.tgate) - v(xvco.tbias)
meas tran filter_offset avg filter from=@start@ to=@stop@
.endc
.end
