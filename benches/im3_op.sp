* lna operating point and transimpedances for the linear equivalents
.include @header@
.include @netlist@
@inductor@
.include @lna@

* supply, bias currents and sinker code
vdd vdd 0 {vdd}
vss vss 0 0
ilna vdd ib_lna 100u
isink vdd ib_sink 100u
vsink2 sink2 vss {@bit2@*vdd}
vsink1 sink1 vss {@bit1@*vdd}
vsink0 sink0 vss {@bit0@*vdd}

* quiet 50 ohm port
rsource rf_in 0 50

* load: two mixer gates through their coupling capacitors (60 fF) and 20 fF of wiring
xdut rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
xcload lna_out vss cap_cmim w=7.3u l=7.3u

.control
set num_threads=1
op
@prints@

* transimpedance from each probed node to lna_out, one unit injection at a time
@transfers@
.endc
.end
