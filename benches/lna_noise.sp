* lna noise at 5.2 GHz
.include ../circuits/lna.sp

* supply, bias currents and sinker code 111
vdd vdd 0 {vdd}
vss vss 0 0
vsink sink vss {vdd}
ilna vdd ib_lna 100u
isink vdd ib_sink 100u

* 50 ohm port, noiseless so that noise refers to a source at 290 K
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0

* load: two mixer gates through their coupling capacitors (60 fF) and 20 fF of wiring
xdut rf_in lna_out ib_lna ib_sink sink sink sink vdd vss lna
xcload lna_out vss cap_cmim w=7.3u l=7.3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(lna_out) vsource lin 5 5.1g 5.3g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
