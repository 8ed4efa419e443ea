* mixer transconductor Vds at the LO crossing
.param flo=5.19g alo=0.15 rlna=150

* supplies and bias references
vsupply vdd 0 {vdd}
ibmixer vdd ib_mixer 100u
ibifamp vdd ib_ifamp 100u

* quiet lna output stand-in
rlna vdd rf {rlna}

* divider output stand-in, biased at its CML level
vlop lo_p_src 0 sin({vdd-0.25} {alo} {flo} 0 0 0)
vlon lo_n_src 0 sin({vdd-0.25} {alo} {flo} 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
clop lo_p 0 30f
clon lo_n 0 30f

* mixer with its IF amplifier and load
xmixer rf lo_p lo_n if_p if_n ib_mixer vdd 0 mixer
xifamp if_p if_n out_p out_n ib_ifamp vdd 0 ifamp
rload out_p out_n 10k
cload out_p out_n 1p

.options method=gear reltol=1e-4
.tran 1p 25n 20n 1p

.control
set num_threads=1
save lo_p lo_n xmixer.common @n.xmixer.xm1.nsg13_lv_nmos[vdss]
run
set wr_singlescale
set wr_vecnames
wrdata mixer_vds.dat v(lo_p) v(lo_n) v(xmixer.common) @n.xmixer.xm1.nsg13_lv_nmos[vdss]
.endc
.end
