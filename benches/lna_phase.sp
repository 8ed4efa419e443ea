* lna sinker path phase, gain and noise at one code
.include @header@
.include @netlist@
@around@
.include @lna@

* supply, sinker code, and a separate supply for the bias block
vdd vdd 0 {vdd}
vss vss 0 0
vbias biasvdd 0 {vdd}
vsink2 sink2 vss {@bit2@*vdd}
vsink1 sink1 vss {@bit1@*vdd}
vsink0 sink0 vss {@bit0@*vdd}

* bias block from the bench reference, as in the channel
ven en vss {vdd}
iref biasvdd ibias 100u
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco biasvdd vss bias
rifi ib_if_i vss 4k
rifq ib_if_q vss 4k
rdiv ib_div vss 4k
rvco ib_vco vss 1k

* 50 ohm port, noiseless so that noise refers to a source at 290 K
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 noisy=0

xdut rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
* load: both mixers at transistor level, LO held at the divider's balanced output level
xmixi lna_out lo lo if_i_p if_i_n ib_mix_i vdd_mix vss mixer
xmixq lna_out lo lo if_q_p if_q_n ib_mix_q vdd_mix vss mixer
rlo lo_level lo 205
xcpout lna_out vss cparasitic c=20f

* divider output stand-in: both buffer sides at balance, 410 ohm each
vlo lo_level 0 {vdd-0.41}
vmix vdd_mix 0 {vdd}

* Skip the plain Newton operating point: it finds the mixer gate node singular and only gmin stepping converges.
.options noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vdd)
echo "supply current $&supply A"
let m1_vds = v(xdut.xcore.x) - v(xdut.source)
echo "m1 drain-source voltage $&m1_vds V"

* sinker drive against M1's own gate-source voltage, 180 degrees when ideal
ac lin 7 5.05g 5.35g
let vgs1 = v(xdut.xcore.g1) - v(xdut.source)
let phase_x = 180/pi*cph(v(xdut.xcore.x)/vgs1) 
let phase_sink = 180/pi*cph(v(xdut.tap)/vgs1)
let ratio_x = mag(v(xdut.xcore.x)/vgs1)
let gain = db(v(lna_out)/0.5)
wrdata @data@.ac phase_x phase_sink ratio_x gain

noise v(lna_out) vsource lin 7 5.05g 5.35g
setplot noise1
wrdata @data@.noise inoise_spectrum
.endc
.end
