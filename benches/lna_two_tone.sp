* lna two-tone in the channel at one sinker code
.include @header@
.include @netlist@
@around@
.include @lna@
.include @divider@
.include @giebel_rx@

* supply, enable and sinker code, pins through 100 ohm
vdd vdd 0 {vdd}
vss vss 0 0
ven en_src vss {vdd}
ren en_src en 100
vsink2 sink2_src vss {@bit2@*vdd}
vsink1 sink1_src vss {@bit1@*vdd}
vsink0 sink0_src vss {@bit0@*vdd}
rsink2 sink2_src sink2 100
rsink1 sink1_src sink1 100
rsink0 sink0_src sink0 100
iref vdd ibias 100u

* on-chip lo off: lo_sel, bands and vtune low
rsel lo_sel vss 100
rband1 band1 vss 100
rband0 band0 vss 100
rvtune vtune vss 10k

* bench lo at 10.38 GHz from 50 ohm per side, so that the mixers switch as they do in the channel
vlop lo2_src_p 0 dc 0 sin(0.6 0.35 10.38g 0 0 0)
vlon lo2_src_n 0 dc 0 sin(0.6 0.35 10.38g 0 0 180)
rlop lo2_src_p lo2_p 50
rlon lo2_src_n lo2_n 50

* two tones from the 50 ohm port, each of @pin@ dBm available
* Start the tones in antiphase, so that their low-frequency content at switch-on nearly cancels.
* In phase they kick the gate bias network of M1.
.param emf_peak={2*sqrt(2*50*1e-3*10**(@pin@/10))}
vtone1 emf1 0 dc 0 sin(0 {emf_peak} @tone1@)
vtone2 emf emf1 dc 0 sin(0 {emf_peak} @tone2@ 0 0 180)
rsource emf rf_in 50

* whole channel with its if loads of 10 kohm in parallel with 1 pF
xdut rf_in lo2_p lo2_n if_i_p if_i_n if_q_p if_q_n ibias en sink2 sink1 sink0 vtune band1 band0 lo_sel vdd vss giebel_rx
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

* Skip the plain Newton operating point: it finds the mixer gate node singular and only gmin stepping converges.
.options method=trap reltol=@reltol@ trtol=30 noopiter
.control
set num_threads=1
save xdut.lna_out if_i_p if_i_n
* Let the trapezoidal rule take steps up to 10 ps with a loose truncation limit, which halves the
* run time. Both IM3 sides read up to 0.3 dB higher than with a 1 ps gear step at reltol 1e-5.
tran @step@ @stop@ @save_from@ @step@
let lna_out = v(xdut.lna_out)
let if_i = v(if_i_p) - v(if_i_n)
set wr_singlescale
set wr_vecnames
wrdata @data@ lna_out if_i
.endc
.end
