vco start-up from a slow supply ramp, into the divider and both mixers
.include @header@
.include @netlist@
@around@
.include @load@

* supply, reference, lo_sel and vtune ramped together from 0 V, en with them or later
vdd vdd 0 pwl(0 0 @ramp@ {vdd})
iref vdd ibias pwl(0 0 @ramp@ 100u)
vsel lo_sel 0 pwl(0 0 @ramp@ {vdd})
ven en 0 pwl(0 0 @en_start@ 0 @en_done@ {vdd})
vtune vtune_src 0 pwl(0 0 @ramp@ @vtune@)
vb1 band1 0 pwl(0 0 @ramp@ {@band1@*vdd})
vb0 band0 0 pwl(0 0 @ramp@ {@band0@*vdd})

* vco at the recorded band and vtune
xvco vco_p vco_n vtune band1 band0 lo_sel en ib_vco vdd 0 vco

.options method=trap reltol=1e-4
.control
set num_threads=1
save xvco.tank_p xvco.tank_n xvco.tgate xvco.tbias
tran @step@ @stop@ 0 @step@
let tank = v(xvco.tank_p) - v(xvco.tank_n)
let filter = v(xvco.tgate) - v(xvco.tbias)

* final amplitude, then the first time the tank reaches 90 % of it after the ramp
meas tran final max tank from=@final_from@ to=@stop@
let level = 0.9 * final
meas tran reached when tank=$&level rise=1
meas tran filter_at find filter at=$&reached
echo "final_amplitude = $&final"
echo "reached_s = $&reached"
echo "filter_at_mv = $&filter_at"
echo "vco_ramp_done = 1"
.endc
.end
