vco impulse sensitivity, three copies
.include @header@
.include @netlist@
@around@

* everything on at the operating point, controls shared by the copies
vdd vdd 0 {vdd}
vsel lo_sel 0 {vdd}
ven en 0 {vdd}
vtune vtune_src 0 @vtune@
rvtune vtune_src vtune 10k
cvtune vtune 0 10p
vb1 band1 0 {@band1@*vdd}
vb0 band0 0 {@band0@*vdd}

* Each copy has its own bias block on the common supply, whose other outputs stay open.
* The first copy's supply and reference currents are read for the figure of merit.
* A balanced tank at its operating point holds still, so each starts a few millivolts off, alike.
* reference copy
vdd1 vdd vdd1 0
iref1 vdd ibias1 100u
xbias1 ibias1 en ib_lna1 ib_sink1 ib_mix_i1 ib_mix_q1 ib_if_i1 ib_if_q1 ib_div1 ib1 vdd 0 bias
vref1 ib1 ib1_vco 0
xvco1 out1_p out1_n vtune band1 band0 lo_sel en ib1_vco vdd1 0 vco
xccp1 out1_p clk1_p cap_cmim w=14u l=14u
xccn1 out1_n clk1_n cap_cmim w=14u l=14u
cgp1 clk1_p 0 100f
cgn1 clk1_n 0 100f
rbp1 clk1_p clkbias 2k
rbn1 clk1_n clkbias 2k
.ic v(xvco1.tank_p)=@kick@

* copy kicked at tank_p
vdd2 vdd vdd2 0
iref2 vdd ibias2 100u
xbias2 ibias2 en ib_lna2 ib_sink2 ib_mix_i2 ib_mix_q2 ib_if_i2 ib_if_q2 ib_div2 ib2 vdd 0 bias
xvco2 out2_p out2_n vtune band1 band0 lo_sel en ib2 vdd2 0 vco
xccp2 out2_p clk2_p cap_cmim w=14u l=14u
xccn2 out2_n clk2_n cap_cmim w=14u l=14u
cgp2 clk2_p 0 100f
cgn2 clk2_n 0 100f
rbp2 clk2_p clkbias 2k
rbn2 clk2_n clkbias 2k
.ic v(xvco2.tank_p)=@kick@

* copy kicked at the common-source node
vdd3 vdd vdd3 0
iref3 vdd ibias3 100u
xbias3 ibias3 en ib_lna3 ib_sink3 ib_mix_i3 ib_mix_q3 ib_if_i3 ib_if_q3 ib_div3 ib3 vdd 0 bias
xvco3 out3_p out3_n vtune band1 band0 lo_sel en ib3 vdd3 0 vco
xccp3 out3_p clk3_p cap_cmim w=14u l=14u
xccn3 out3_n clk3_n cap_cmim w=14u l=14u
cgp3 clk3_p 0 100f
cgn3 clk3_n 0 100f
rbp3 clk3_p clkbias 2k
rbn3 clk3_n clkbias 2k
.ic v(xvco3.tank_p)=@kick@

* divider clock bias, shared
vclk clkbias 0 {0.7*vdd}

* impulse trains
@impulses@

* fixed step and trapezoidal rule as in the tuning bench
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save xvco1.tank_p xvco1.tank_n xvco1.cs xvco1.tbias xvco1.tgate xvco1.btail xvco1.sel_b xvco2.tank_p xvco2.tank_n
+ xvco3.tank_p xvco3.tank_n i(vdd1) i(vref1) xvco1.dref xvco1.far xvco1.far_b xvco1.close @n.xvco1.xmt.nsg13_lv_nmos[ids] @n.xvco1.xmbt.nsg13_lv_nmos[ids]
+ @tailcap@
tran @step@ @stop@ 0 @step@
wrdata @waves@ v(xvco1.tank_p) v(xvco1.tank_n) v(xvco1.cs) v(xvco1.tbias) v(xvco1.tgate) v(xvco1.btail) v(xvco1.sel_b)
+ v(xvco2.tank_p) v(xvco2.tank_n) v(xvco3.tank_p) v(xvco3.tank_n) i(vdd1) i(vref1)
+ v(xvco1.dref) v(xvco1.far) v(xvco1.far_b) v(xvco1.close)
+ @n.xvco1.xmt.nsg13_lv_nmos[ids] @n.xvco1.xmbt.nsg13_lv_nmos[ids] @tailcap@
.endc
.end
