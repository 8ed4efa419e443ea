* lna block two-tone for the chain model
.include @header@
.include @netlist@
@around@
.include @lna@

* supply and sinker code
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

* two tones from the 50 ohm port, each of @pin@ dBm available
* Start the tones in antiphase, so that their low-frequency content at switch-on nearly cancels.
* In phase they kick the 6 ns gate bias network, and the intercepts read in a window from 10 ns
* were up to 0.7 dB off.
.param emf_peak={2*sqrt(2*50*1e-3*10**(@pin@/10))}
vtone1 emf1 0 dc 0 sin(0 {emf_peak} @tone1@)
vtone2 emf emf1 dc 0 sin(0 {emf_peak} @tone2@ 0 0 180)
rsource emf rf_in 50

* The model takes the LNA as a block, so the mixers' LO is held at the divider's balanced level
* and their own IM3 on lna_out stays with the mixer block and the chain.
xdut rf_in lna_out ib_lna ib_sink sink2 sink1 sink0 vdd vss lna
xmixi lna_out lo lo if_i_p if_i_n ib_mix_i vdd_mix vss mixer
xmixq lna_out lo lo if_q_p if_q_n ib_mix_q vdd_mix vss mixer
rlo lo_level lo 205
xcpout lna_out vss cparasitic c=20f

* divider output stand-in: both buffer sides at balance, 410 ohm each
vlo lo_level 0 {vdd-0.41}
vmix vdd_mix 0 {vdd}

* Skip the plain Newton operating point: it finds the mixer gate node singular and only gmin stepping converges.
.options method=gear reltol=@reltol@ noopiter
.control
set num_threads=1
save lna_out
* Keep the step fixed, because step control that follows the signal fakes IM3.
* The model bench runs it at 1 ps, which reads every intercept within 0.1 dB of 0.5 ps.
tran @step@ @stop@ 9.95n @step@
set wr_singlescale
set wr_vecnames
wrdata @data@ lna_out
.endc
.end
