* lna sinker path phase, gain and noise at one code
.include @header@
.include @netlist@
@inductor@
.include @lna@

* supply, sinker code, and a separate supply for the bias currents
vdd vdd 0 {vdd}
vss vss 0 0
vbias biasvdd 0 {vdd}
ilna biasvdd ib_lna 100u
isink biasvdd ib_sink 100u
vsink2 sink2 vss {@bit2@*vdd}
vsink1 sink1 vss {@bit1@*vdd}
vsink0 sink0 vss {@bit0@*vdd}

* 50 ohm port, noiseless so that noise refers to a source at 290 K
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0

* load: two mixer gates through their coupling capacitors (60 fF) and 20 fF of wiring
xdut rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
xcload lna_out vss cap_cmim w=7.3u l=7.3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vdd)
echo "supply current $&supply A"

* sinker drive against M1's own gate-source voltage, 180 degrees when ideal
ac lin 7 5.05g 5.35g
let vgs1 = v(xdut.xcore.g1) - v(xdut.source)
let phase_x = 180/pi*cph(v(xdut.xcore.x)/vgs1) 
let phase_sink = 180/pi*cph(v(xdut.sink)/vgs1)
let ratio_x = mag(v(xdut.xcore.x)/vgs1)
let gain = db(v(lna_out)/0.5)
wrdata @data@.ac phase_x phase_sink ratio_x gain

noise v(lna_out) vsource lin 7 5.05g 5.35g
setplot noise1
wrdata @data@.noise inoise_spectrum
.endc
.end
