* mixer and IF amplifier noise and poles with the LO frozen, for the chain model
.include @header@
.include @netlist@

* supply, reference and enable
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 100u
ven en vss {vdd}
xbias ibias en ib_lna ib_sink ib_mix_i ib_mix_q ib_if_i ib_if_q ib_div ib_vco vdd vss bias
rlna ib_lna vss 4k
rsink ib_sink vss 4k
rdiv ib_div vss 4k
rvco ib_vco vss 1k

* quiet, noiseless stand-in for the lna output
rrf vdd lna_out 150 noisy=0
xcplna lna_out vss cparasitic c=20f

* Both mixers load lna_out. ngspice has no periodic noise analysis, so the I mixer's switch gates are
* frozen at the LO's values at evenly spaced phases of one period, and the noise power is averaged.
xmixi lna_out lo_i lo_i mix_i_p mix_i_n ib_mix_i vdd vss mixer
xmixq lna_out lo_q lo_q mix_q_p mix_q_n ib_mix_q vdd vss mixer
vholdp xmixi.gate_p xmixi.lo_bias dc 0
vholdn xmixi.lo_bias xmixi.gate_n dc 0
* Held, the transconductor would pass its gate network's noise at 20 MHz straight to the IF, which the
* switching LO moves to 5.19 GHz in the channel, so its gate is grounded for AC.
cquiet xmixi.gate vss 100p
vloi lo_i vss {vdd-0.41}
vloq lo_q vss {vdd-0.41}

* The held LO puts the whole mixer current into one load. These sources take the DC step out of the
* IF amplifier input, which would otherwise sit fully switched, and leave the signal and noise as they are.
vshiftp mix_i_p in_i_p dc 0
vshiftn mix_i_n in_i_n dc 0

* IF amplifiers and their loads
xifi in_i_p in_i_n if_i_p if_i_n ib_if_i vdd vss ifamp
xifq mix_q_p mix_q_n if_q_p if_q_n ib_if_q vdd vss ifamp
rli if_i_p if_i_n 10k
cli if_i_p if_i_n 1p
rlq if_q_p if_q_n 10k
clq if_q_p if_q_n 1p

* test current across the I mixer output, for its pole and the IF amplifier's
itest mix_i_n mix_i_p dc 0 ac 1

.options noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* poles with the LO held at its peak
alter vholdp dc = @peak@
alter vholdn dc = @peak@
op
let shift = (v(mix_i_p) - v(mix_i_n))/2
let unshift = -shift
alter vshiftp dc = $&shift
alter vshiftn dc = $&unshift
op
let balance = v(in_i_p) - v(in_i_n)
echo "IF amplifier input offset $&balance V"
ac dec 40 1meg 10g
let z_mix = mag(v(mix_i_p) - v(mix_i_n))
let a_if = mag((v(if_i_p) - v(if_i_n))/(v(mix_i_p) - v(mix_i_n)))
wrdata @data@.ac z_mix a_if

* output noise at 20 MHz at each frozen phase, the IF amplifier input rebalanced each time
setplot const
compose holds values @holds@
let count = length(holds)
let index = 0
while index < count
  let hold = holds[index]
  alter vholdp dc = $&hold
  alter vholdn dc = $&hold
  alter vshiftp dc = 0
  alter vshiftn dc = 0
  op
  let shift = (v(mix_i_p) - v(mix_i_n))/2
  let unshift = -shift
  alter vshiftp dc = $&shift
  alter vshiftn dc = $&unshift
  noise v(if_i_p, if_i_n) itest lin 3 19meg 21meg
  setplot previous
  let density = onoise_spectrum[1]
  echo "frozen phase $&const.index: gates held $&const.hold V, output noise $&density V/rtHz"
  setplot const
  let index = index + 1
end
.endc
.end
