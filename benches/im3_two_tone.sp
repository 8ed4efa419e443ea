* lna two-tone with parts held linear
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

* two tones from the 50 ohm port, each of @pin@ dBm available, with a unit ac drive for the linear check
.param emf_peak={2*sqrt(2*50*1e-3*10**(@pin@/10))}
vtone1 emf1 0 dc 0 ac 1 sin(0 {emf_peak} 5.15g)
vtone2 emf emf1 dc 0 sin(0 {emf_peak} 5.25g)
rsource emf rf_in 50

* load: two mixer gates through their coupling capacitors (60 fF) and 20 fF of wiring
xdut rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
xcload lna_out vss cap_cmim w=7.3u l=7.3u

* Skip the plain Newton operating point: with M1 held linear its gate is tied at dc only by the kit's bias
* resistor, Newton reports that node singular, and only gmin stepping converges.
.options method=gear reltol=@reltol@ noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
@op_prints@

* small-signal response on the 50 MHz grid, up to the second harmonics
ac lin 211 0.1g 10.6g
wrdata @data@.ac @ac_vectors@

save @vectors@
tran @step@ 30.05n 9.95n @step@
wrdata @data@.txt @vectors@
.endc
.end
