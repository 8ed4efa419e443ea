* mixer and IF amplifier
.param frf1=5.21g frf2=5.22g flo=5.19g arf=5m alo=0.15 rlna=150

* supplies and bias references
vsupply vdd 0 {vdd}
vmixer vdd vdd_mixer 0
vifamp vdd vdd_ifamp 0
ibmixer vdd ib_mixer 100u
ibifamp vdd ib_ifamp 100u

* lna output stand-in, two tones for 20 and 30 MHz
vrf1 rf_src1 0 sin({vdd} {arf} {frf1} 0 0 0)
vrf2 rf_src rf_src1 sin(0 {arf} {frf2} 0 0 0)
rlna rf_src rf {rlna}

* divider output stand-in, biased at its CML level
vlop lo_p_src 0 sin({vdd-0.25} {alo} {flo} 0 0 0)
vlon lo_n_src 0 sin({vdd-0.25} {alo} {flo} 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
clop lo_p 0 30f
clon lo_n 0 30f

* blocks under test
xmixer rf lo_p lo_n if_p if_n ib_mixer vdd_mixer 0 mixer
xifamp if_p if_n out_p out_n ib_ifamp vdd_ifamp 0 ifamp

* output load
rload out_p out_n 10k
cload out_p out_n 1p

.options method=gear reltol=1e-4
.tran 2p 130n 20n 2p

.control
set num_threads=1
save rf xmixer.gate if_p if_n out_p out_n i(vmixer) i(vifamp)
run
set wr_singlescale
set wr_vecnames
wrdata mixer_ifamp.dat v(rf) v(xmixer.gate) v(if_p) v(if_n) v(out_p) v(out_n) i(vmixer) i(vifamp)
.endc
.end
