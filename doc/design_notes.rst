Design notes
============

Each entry records a design failure met while building the channel, with its cause and the fix. Figures name the run that showed them.

Bias
----

Reference switch starved the reference diode
  The first bias block put the enable switch (4/0.13 um) in series with the reference diode. With its source at the diode's 0.62 V, the switch had too little overdrive to carry 100 uA, and the ibias pin rose to 3.7 V in a tt operating point. The second version closed the diode's gate loop through the switch instead. At ss_cold an NMOS switch with its gate at 1.08 V cannot pass the diode's 0.63 V, so the gate charged through subthreshold current, and every block's bias drifted by 4 mV across the chain's window (bias_settle_mv 4.08 in a signoff sim of chain at ss_cold). The diode is now connected directly, and the enable pulls its gate to vss and the PMOS mirror gate to vdd. In a transient of the bias block alone at ss_cold the mirror gate no longer moves between 100 ns and 400 ns.

PMOS mirror in strong inversion
  With 8/1 um PMOS devices, the mirror gate sat 0.88 V below vdd at tt, which left little room for the outputs at ss_cold. The devices are now 20/1 um, which brings Vsg to about 0.7 V and every output within 3% of 100 uA in operating points at the three corners.

Bias output bench kept the one-finger replica
  The bias_outputs bench loads each output with a copy of its block's reference diode. When the LNA replica grew to eight fingers for 840 uA, the bench kept the one-finger copy, so the LNA output pushed 840 uA into 4 um and ran out of headroom, and ``make crossings`` printed 766 uA at tt and 575 uA at ss_hot_low. The copy now has the replica's eight fingers.

LNA and sinker
--------------

Input resonance too low
  With Lg at 10 nH the input resonated at 4.83 GHz and S11 was -6 dB at 5.2 GHz in a tt run of lna_ac. M1's Cgd and the 74 fF of the smallest cmim for Cex raise the gate loop's capacitance above the planned 89 fF. Lg is now 8.5 nH.

Sinker device drew twice its reference current
  With L = 0.13 um and about 1.2 V across it, M3 drew about twice the current of its reference device because of drain-induced barrier lowering. The reference device is six times M3's width, so M3 carries about 0.4 of the reference current, and the DAC is scaled for that.

First sinker device did nothing useful
  At 10/0.3 um and 7 to 27 uA, M3 sat in moderate inversion with almost no g3, and IIP3 moved by less than 1 dB over the codes in lna_trim at tt. Because degeneration lowers M1's effective IM3, the sinker needs only about 5 mA/V^3, which is about 2 uA in weak inversion. The DAC was rescaled to 1.5 to 2.9 uA at tt.

Current-fed sinker source remixed the difference frequency
  The plan fed M3's source from the DAC current source, so M3's second-order current at the tone spacing develops a voltage on that node and remixes, with an effective coefficient g3 [1 - 2 gm3 / (gm3 + j dw Cc)]. With the plan's gm3 near 1 mS this turns the sinker's IM3 by about 77 degrees at 100 MHz spacing. With this design's full-scale gm3 of 73 uS the same expression gives about 7 degrees at 100 MHz and 60 degrees at 10 MHz spacing. This is an analysis only, and no simulation of the current-fed version was run. M3's source is now fed from vdd through the off-core inductor Lsk (6.2 nH, Q 15), which is about 4 ohm at 100 MHz against 1/gm3 of about 14 kohm, and the DAC sets M3's current through a mirrored gate voltage bypassed to vdd.

Sinker capacitance turned the cascode node
  M3's source capacitance, seen through the 2 pF Cc, loaded node x with about 11 mS against gm2 near 10 mS, and the node's voltage lagged the inverted gate voltage by about 28 degrees with Lsk opened (hand ngspice AC run at tt). Lsk resonates that capacitance, and the sinker source now sits within 7.8 degrees of the inverted M1 gate-source voltage from 5.05 to 5.35 GHz at every corner (sinker_phase row of the signoff run: 6.37, 4.87 and 7.77 degrees at tt, ss_cold and ff_hot).

Lower and upper IM3 cancelled unequally
  The sinker's IM3 was 1.2 to 1.3 times stronger on the lower side while M1's was stronger on the upper side, which capped IIP3 near +4.1 dBm and the benefit at 5.8 dB at tt. An ideal 1 nF Cc, Lsk Q of 5 and 1000, a 100 pF gate bypass, M3's drain returned to M1's source and tones 50 MHz apart each left the imbalance in place. Detuning Lsk from 7 nH to 6.2 nH balances the two sides, and finer DAC steps (largest ratio 1.14) let a code land on the narrow optimum. The benefit at tt is 6.14 dB at code 100, which leaves little margin.

Mixer gate node singular in the operating point
  With both mixers loading lna_out, every two-tone and phase run printed "singular matrix: check node xmixi.gate" before ngspice fell back to gmin stepping, which the trim bench treats as a failed run. The plain Newton step fails at the mixer's transconductor gate, which is reached only through its coupling capacitor and a 10 kohm rhigh. The decks now set ``noopiter``, so the operating point starts with gmin stepping and no warning is printed. The operating point found is the same.

Two-tone step too coarse for the IM3
  With a 2 ps step, a copy of the LNA with every nonlinear part replaced by its small-signal equivalent showed an IM3 of -105 dBV at -30 dBm per tone, against -157 dBV with a fixed 0.5 ps step (``make im3-contributors`` at tt), because the step control follows the signal. At reltol 1e-6 the 2 ps runs moved again by up to 1.7 dB. The trimmed LNA at 2 ps and 0.5 ps differed by 0.3 dB on the lower side and 0.4 dB on the upper side at code 100. lna_two_tone then ran at a fixed 0.5 ps step, which cost four times the CPU (about 30 s a run), and now runs at a fixed 1 ps step (below).

Two-tone run slowed by the bias block
  Once the LNA benches took their currents from the bias block, one lna_two_tone run took 55 s against 37 s for the same deck with ideal sources, both run side by side at tt (code 000, -30 dBm). Both took 60111 time points and about 157000 iterations, so the 14 MOS devices of the bias block, on top of the 33 of the core and both mixers, account for the difference, and a loaded machine in CI stretched each run to about 60 s. A fixed 1 ps step halves the time points. Over every code at both levels it moved no intercept by more than 0.08 dB against 0.5 ps (exploration runs at tt, tones in phase), where a 2 ps step had moved them by 0.3 to 0.4 dB, and ``make trim-convergence`` now records the halved step beside the tighter tolerance. One run takes about 20 s alone, and lna_trim about 4 minutes at a corner. The model bench also ran its own search at every corner, 20 to 21 minutes a corner in CI. It now takes the code that benches/sinker_codes.toml records for the corner and runs only that code and code 000 at both levels, and the sinker_code row fails when lna_trim's search no longer lands on the recorded code.

Tones started in phase kicked the gate bias network
  Both tones started as sines at zero phase, whose first half cycles carry a net low-frequency charge. That charge excites the 6 ns time constant of M1's gate bias network, and the transient's tail still stood at -115 dBV in the empty bins at 5.10 and 5.30 GHz in a window from 10 ns, against -130 dBV from 20 ns and -143 dBV from 25 ns (one 50 ns run at tt, code 100, -30 dBm, windows slid by 1 ns). The intercepts read from 10 ns were off by about 0.2 dB near the chosen code and by 0.7 dB on the upper side of code 111 (10.27 against 10.99 dBm from 20 ns). The second tone now starts in antiphase, so their low-frequency content nearly cancels. The empty bins then sit at -134 dBV from 10 ns, and both sides of code 100 read within 0.02 dB of a window from 20 ns. The window still opens at 10 ns, because from 5 ns code 100 read 0.15 and 0.24 dB low, and the gate's time constant is 9.3 ns at ss_cold.

Input match near 38 ohm
  With the mixers as load (lna_ac at the three corners), S11 was -13.3, -11.5 and -8.8 dB at tt, ss_cold and ff_hot, and the S11 minimum sat at 5.1, 5.3 and 5.45 GHz. Ls rose from 0.5 to 0.7 nH, which brings the real part near 50 ohm with Lg's loss, and Lg from 8.5 to 8.7 nH, which puts the two capacitor corners on either side of 5.2 GHz. S11 is then -23.5, -12.4 and -12.9 dB on the schematic, and the LNA gain falls by 0.9 dB.

Sinker benefit collapsed at the intercept levels
  With tones of -36 and -30 dBm, reltol 1e-5 and the mixers as load, the first sinker gave 3.33 dB at code 111 at tt (signoff sim of lna_trim), and at ss_cold every code was refused for an upper IM3 slope near 2. The records below are the attempts at the 6 dB row and the 8 dB target at tt. The exploration runs are the lna_two_tone deck with one part changed, at tt with code 100 and the sinker current scaled through the DAC's input.

  1. Sinker current and Lsk (2 ps step, Ls 0.5 nH). M3 from 10 to 40 um wide and Lsk from 5.6 to 6.9 nH. The best figure over both sides and both levels was 2.49 dBm at Lsk 5.95 nH and twice the first M3 current, a benefit of 5.65 dB. At every Lsk the lower side wanted less current than the upper side, and at higher currents the lower side's intercept at -36 dBm lay up to 7 dB under its intercept at -30 dBm.
  2. Tapped Lsk and the new match (2 ps step, Ls 0.7 nH). With the sinker off the intercept rose from -3.16 to -1.64 dBm. A plain Lsk peaked at 6.6 dB (6.2 nH), a tap at 0.8 (a = 1.25) at 7.0 dB, and a tap at 0.67 at 6.9 dB. The tap made the intercept depend less on level. M3 with L = 0.26 um reversed the imbalance, so that the lower side wanted more current.
  3. Fixed 0.5 ps step and re-centred DAC. The 0.5 ps runs moved the lower side's optimum below the DAC's range, so the reference grew from 640 to 872 um and the tap settled at 1.18 and 4.72 nH. The benefit is 7.04 dB at code 100, with every code from 010 to 110 at 6.0 dB or more, and 6.92 dB at ff_hot (signoff sim of lna_trim at both corners, schematic).

  The 8 dB target is not reached. The limit is the imbalance between the sides: at code 000 the lower IM3 is about 1.5 dB weaker than the upper (-101.7 against -100.2 dBV at -36 dBm), because the cascode device's share of the IM3 partly cancels M1's on the lower side and adds to it on the upper side (``make im3-contributors``), while the sinker's IM3 is nearly equal on both sides. No single sinker current cancels both sides fully.

Sinker adds IM3 at ss_cold
  At ss_cold the trim keeps code 000 (+2.03 dBm), because every code lowers the intercept, to between -1.38 and -2.61 dBm (signoff sim of lna_trim at ss_cold, schematic, DAC at 13 to 19 units). The runs that hold one part linear at a time and split the IM3 at lna_out into each device's share (``make im3-contributors``, schematic core with the first-cut 80 fF load in place of the mixers) give two causes. M1 sits at a Vds of 0.37 V there against 0.55 V at tt, which nearly doubles its vgs^2 vds cross term, so its third-order current falls from 882 to 367 nA and an opposing second-order term of 430 nA nearly cancels the rest. M1's IM3 then lies 129 to 147 degrees from the cube of its vgs, and the cascode device M2 becomes the largest share with the sinker off. The sinker's IM3 then lies within 16 to 55 degrees of M1's and about 90 degrees from M2's, so it adds at code 100. With the mixers as load, an exploration run at ss_cold with a quarter of code 001's sinker current reached +5.3 dBm against +2.0 dBm with the sinker off, so a much weaker sinker does help there. The DAC stays centred on tt and its mismatch spread, so ss_cold records code 000.

Linear stand-ins for the IM3 split
  The first linear stand-ins for the kit resistors took r3_cmc's r_ac value, which leaves out the contact resistance (168 ohm against 203 ohm for the load resistor), so the resistors now get their value from a small AC fixture run. The MOS stand-ins needed PSP's gate resistance, or the AC response was 0.04 dB and 0.2 degrees off. Holding M1 or M2 linear alone breaks the cascode's tracking, so node x follows the other device's inverse characteristic and the IM3 rises to -74 dBV; only the pair, or each device's share of the output IM3, attributes the IM3 cleanly.

Cascode device limits the cancellation
  The same record shows that the imbalance between the lower and upper IM3 comes from M2. Its nonlinear channel current leaks at node x through the admittance that the Cc and Lsk branch leaves, and that transimpedance turns across the band (22.3 ohm at -40 degrees at 5.05 GHz, 25.2 ohm at -14 degrees at 5.35 GHz, from an AC run at tt). M2's share therefore sits 127 degrees from M1's on the lower side and 72 degrees on the upper side, while the sinker's share follows M1's phase within 8 degrees. M1's own share differs by less than 1 dB between the sides. This is a diagnosis only and is not fixed.

Gate bias too slow when cold
  The 15 kohm gate bias resistor gave a time constant of 11.6 ns at ss_cold. It is now 12 kohm, which gives 9.3 ns there and 5.9 ns at tt.

Sinker gate settled too slowly
  The sinker gate's 1 pF bypass was charged by the DAC's 1.5 to 3 uA, so after power-up it was still 124 mV from its final level in the chain's window at ss_cold (bias_settled row, signoff run at ss_cold). The reference device and the DAC now run at four times the current (240 um reference, 2.2 uA units) and the bypass is 0.25 pF, ten times M3's gate. The drift is now 0.035 mV at ss_cold, and the tt benefit moved from 6.14 dB to 6.21 dB (signoff sim of chain at ss_cold and lna_trim at tt).

Sinker trimmed against mixers that did not switch
  lna_trim loaded the LNA with both mixers whose LO pins sat on one DC node at the divider's balanced level, so the switching pairs never commutated, which the chip never does while it receives. With the divider clocked by the bench LO, as in the channel, the mixers put third-order products onto lna_out about as large as the LNA's own with the sinker off, and the sinker, which acts at the cascode node, cannot cancel them. At tt on the extracted core the best code fell from +6.38 dBm (code 011, LO held) to +1.39 dBm (code 001), against -1.33 dBm at code 000, on the worse IM3 side at -30 dBm per tone (exploration runs of the whole channel, gear at a 1 ps cap, reltol 1e-5, window 30 to 130 ns). The trim bench now runs the whole channel with the on-chip LO off, the divider clocked by the bench LO, both IF amplifiers and their 10 kohm and 1 pF loads, and reads the IM3 over 100 ns, whole periods of both tones and of the 5.19 GHz LO.

Channel trim runs too long for CI
  One two-tone run of the whole channel took 430 s at the old settings (gear, reltol 1e-5, a 1 ps cap, 130 ns), against about 15 s for the LNA and the held mixers over 30 ns, so the thirteen trims of twelve runs each would have needed about 19 CPU-hours. At reltol 1e-5 the truncation control held the step near 1 ps whatever the cap (1, 2 and 4 ps caps ran in 374, 326 and 345 s and read within 0.03 dB). At reltol 1e-4 the step sits at its cap. With the on-chip VCO replaced by a passive stand-in of its off buffer, the trapezoidal rule with an 8 ps cap read both IM3 sides at code 000 within 0.05 dB of the old settings in 148 s, and with trtol 30 and a 10 ps cap within 0.16 dB in 99 s. With the VCO itself in the deck, off, the run took 1.4 times as long at the same settings (152 against 106 s at code 011), and at trtol 30 with a 10 ps cap it took 90 s, so the deck keeps the VCO and runs at trtol 30 with a 10 ps cap. Against a 1 ps gear step at reltol 1e-5 in the same deck (564 s), that setting reads code 011 at tt 0.24 dB high on the lower side and 0.28 dB high on the upper. Windows that start 10, 15, 20 and 30 ns after the operating point read within 0.06 dB of each other at code 001, so the run now stops at 110 ns. The trim climbs from the recorded code instead of running every code, runs four ngspice processes at a time, and a mismatch sample runs only the recorded code and code 000 at -30 dBm. Even so, the clean-clone CI run of 9a962a4 took 52.1 minutes and 355 CPU-minutes against 21.7 and 157 before, because about 50 channel runs (three corners, the schematic core and ten samples) join the model and VCO benches, and the samples and the schematic trim start only after the locked rows' runs. CI stays over its 30-minute aim until the trim's runs get cheaper.

Mixer input attempts against the switching mixers
  Three changes to the mixer input were tried at tt on the extracted core, each in exploration runs of the whole channel at -30 dBm per tone, worse IM3 side, with gear at a 2 ps cap and reltol 1e-4 (the third with the trapezoidal rule at an 8 ps cap). In all three the lower IM3 side (5.05 GHz) stayed between about +1 and +3 dBm at the best codes, and none reached 6 dB of benefit.

  1. A cascode device of the transconductor's size, its gate held at 0.75 V by an ideal source: the LO leakage onto lna_out fell by 25 dB, code 000 read -1.97 dBm and the best code (011) +2.24 dBm, a benefit of 4.2 dB.
  2. The mixer's input coupling cut from 180 to 45 fF, with the LNA's tuning capacitor raised from 73 to 108 fF to keep the tank centred: code 000 read 0.00 dBm and the best code (001) +0.14 dBm, because the lower side now fell with every code.
  3. The cascode's gate at 0.87 V and the switch gates at vdd: the upper side reached +8.8 to +10.0 dBm, but the lower side peaked at +2.97 dBm (code 010) against -0.73 dBm at code 000, a benefit of 3.7 dB. The transconductor's drain sat at only 0.23 V.

  Both cascodes also need 0.1 to 0.2 V more headroom than the mixer has at ss_cold (mixer_headroom margin 0.19 V), so the mixer is kept as it was, and the sinker_benefit, sinker_benefit_schematic and sinker_benefit_mismatch rows stay open with the trim's figures. That the lower side stays put while the upper side follows the code points at the sinker's side imbalance (design review, case K4) as much as at the mixers.

Layout
------

Script runs that failed looked successful
  KLayout returns exit code 0 on SystemExit and left the previous GDS in place. The layout script now raises RuntimeError, which exits 1, and deletes the old GDS before it draws.

First DRC runs
  The kit's deck found an off-grid resistor placed at a computed midpoint (every coordinate now snaps to 5 nm), a TopMetal1 notch between the g1 link and Cex's plate (TM1.b), PMOS PCells 0.6 um apart in the reference row (pSD.b, fixed with one pSD over the row), a via stack 0.48 um from Cgp's MIM (MIM.e, moved to 1.52 um), the DAC row's centre more than 20 um from its end taps (LU.b, fixed with a ptap strip under the row) and a switch's source drop 0.56 um from a unit drain drop on the same bus (M2.b and M3.b, clearance raised to 0.65 um).

Gate node loaded by the first floorplan
  With an M2 bridge for g1, a long TopMetal1 link and g1 routed beside source, S11 on the extracted core was -7.73 dB at ss_cold (signoff run of signoff/lna_core.toml). Runs at ss_cold with single coupling capacitors removed gave about 0.47 dB/fF for gate to vss, 0.38 for g1 to x, 0.25 for g1 to vss and 0.2 for g1 to source. g1 is now one Metal5 strip stacked to each gate bar, Cex sits 2 um clear of it, and source is taken at the row end, which gave -8.03 dB. Cblock's bottom plate still puts 3.4 fF on g1.

Extracted core eight times slower
  Magic writes every finger as its own device, 321 MOS fingers against 21 schematic devices, and a two-tone run took 240 s against 32 s on the schematic at the 0.5 ps step. At that speed lna_trim on the extraction ran out of its 30 minute limit after six of eight codes. The kit's model also divides the fringe capacitance per width by ng, so each lone finger gets the fringe of a one-finger transistor, and the per-finger netlist gave 0.7 dB less LNA gain than the same netlist with its fingers merged. ``make extract`` now runs ``signoff extract`` and scripts/merge_fingers.py, which merges the fingers of each device into one multi-finger device with the summed width and junction areas and keeps every extracted capacitor. Both configurations simulate that netlist through their extracted key. A merged two-tone run takes 32 s.

Match and sinker tap re-centred on the extraction
  On the merged extraction S11 was -19.8, -16.1 and -10.3 dB at tt, ss_cold and ff_hot, because the extracted devices carry less overlap capacitance than the schematic's pre-layout model. Lg rose from 8.7 to 8.95 nH. The sinker's lower side then wanted less current than the upper at code 100, so the tap moved from 1.18 and 4.72 nH to 1.22 and 4.88 nH. Exploration runs of lna_two_tone on the extraction at tt gave 7.44 dB at code 100, with codes 010 to 110 at 6.4 dB or more.

Sinker DAC too narrow for the mismatch spread
  Over 10 fixed-seed samples at tt (signoff sim of lna_trim with --samples 10), the schematic with the DAC at 13 to 19 units gave benefits from 5.21 to 7.19 dB. Sample 9 chose code 111 at 5.21 dB, and its lower side peaked at +3.8 dBm near code 100 while its upper side still rose at code 111, so that sample's optimum lies outside the range and its best figure is near 6 dB. On the extraction the same run was stopped after seven samples, which gave 5.93 to 7.47 dB, and sample 6 chose code 001, below which its optimum lay. The offset was cut from twelve to eight units and the reference from 872 to 656 um, which keeps code 100 at the same current and widens the span from 1.46 to 1.67, with steps of 1.11 at most. With the wider span (``make sinker-mismatch``, doc/results/sinker_mismatch.txt) the nominal benefit is 7.48 dB at code 100, and seven of ten samples meet 6 dB. Samples 1, 3 and 6 choose code 001 at 4.91, 2.37 and 3.85 dB, so their optimum lies below the lowest code, while samples 8 and 10 choose code 111. The chosen codes span the whole DAC, so the spread of the optimum over mismatch is wider than the 1.67 that seven codes at steps of 1.11 can cover. The row stays open with its worst sample. Finding which device's mismatch moves the optimum this far (M1's bias replica and the cascode device are the first candidates) is the next step.

No sinker current meets 6 dB in three mismatch samples
  To tell a DAC that is too narrow from a row that no trim can meet, exploration runs swept the sinker current continuously past both ends of the DAC in the samples at its ends. They are lna_two_tone decks on the merged extraction at tt with the kit's mismatch models and the row's seeds, with only the bench's ib_sink current scaled, and lna_trim's own intercept code (about 150 runs at reltol 1e-5). They first reproduced the record: sample 3 gave 0.51 dBm at code 000 and 2.88 dBm at code 001, and samples 1, 6, 8 and 10 agreed within 0.01 dB at their recorded codes. The best benefit at any current was 5.92 dB in sample 1 (at 7.7 units, 5.87 dB at reltol 1e-6), 3.93 dB in sample 3 (5.8 to 5.9 units) and 4.85 dB in sample 6 (7.4 units). In samples 3 and 6 the upper IM3 side's own best lies under the target (4.45 and 4.90 dBm against 6.51 and 6.05 dBm), and in sample 1 the lower and upper sides peak about 3.5 units apart. Above code 111, samples 8 and 10 gain at most 0.11 and 0.27 dB before the upper IM3 slope passes 3.5 and the intercept is refused. A wider or finer DAC therefore cannot meet the row. Meeting it needs a second setting that moves the upper-side cancellation apart from the lower side, or less mismatch in whatever sets the asymmetry between the sides, which these runs did not identify. The row stays open with its recorded worst sample.

Sinker benefit follows M1's current
  With the LNA benches fed from the bias block in place of ideal 100 uA sources, M1 ran at 0.968 mA at tt and the trim chose code 110 at 7.23 dB (signoff sim of lna_trim at tt, extracted core with a one-finger replica). Exploration runs of lna_two_tone on that extraction at tt, with a small current added to or taken from ib_lna and every code at both levels, gave the benefit against M1's current:

  ========== ========== =========== ============
  M1 (mA)    best code  IIP3 (dBm)  benefit (dB)
  ========== ========== =========== ============
  0.910      111        2.69        5.79
  1.026      100        6.03        7.59
  1.084      010        5.89        6.67
  1.142      001        4.43        4.45
  ========== ========== =========== ============

  Below the plateau the lower IM3 side stops near +3.4 dBm at every code, and above it both sides peak at or under code 001 with a low peak. A run of sample 2 with 25 and 45 % less DAC current peaked at 5.08 and 4.14 dBm, so a DAC reaching lower does not help there. The plateau is about 12 % of M1's current wide, and the operating points of the row's ten samples spread M1's current from 0.873 to 1.047 mA with the one-finger replica, with samples 3 and 6 lowest. The replica now has eight fingers of M1's width (32 um, 840 uA from the bias block), which narrows the spread and centres M1 at 1.0 mA. The kit draws a 2 nm length error per instance whatever its size, and at L = 0.13 um that part of the spread between M1 and its replica does not shrink with the replica's area.

Replica cascode copy does not fit at 1.2 V
  A replica that sees M1's drain voltage needs a copy of M2 between the replica's drain and its diode node, so the diode node sits at M1's Vgs while the copy's source sits at vdd less M2's Vgs. At tt these are 0.60 and 0.55 V (0.63 V with a wider M2), so the copy would have no drain-source voltage. The replica stays a plain diode, and M1's current at ss_cold (0.84 mA against 1.0 mA at tt) comes partly from the difference between the replica's Vds of 0.67 V and M1's of 0.38 V.

Wider cascode device defeats the sinker
  M1 keeps only 0.38 V of Vds at ss_cold, and a wider M2 at lower overdrive raises node x. A DC run at ss_cold gave node x at 0.364, 0.405, 0.432 and 0.467 V for M2 at 40, 60, 80 and 120 um with an ideal 0.97 mA sink, and an M2 whose body is tied to its source gave 0.399 V at 40 um. Three recorded attempts, each an exploration run of lna_two_tone on the merged extraction at tt with M2 widened in the netlist, Lsk retuned for the sinker phase and the DAC current scaled to the lower drive at node x, lost the sinker:

  1. M2 at 120 um, Lsk 4.5 nH (sinker phase 4.9 degrees, node x 0.453 V at ss_cold), DAC current doubled: benefit 2.21 dB at code 111. Every code from 001 to 111 lay within 0.35 dB.
  2. M2 at 120 um with the old Lsk of 6.1 nH: benefit 1.03 dB.
  3. M2 at 80 um, Lsk 5.6 nH (phase 3.1 degrees), DAC current 1.5 times: benefit 2.35 dB.

  The intercept hardly moves with the sinker current, so the LNA's IM3 no longer lies along the sinker's. The drive at node x does not explain this. In operating points at tt on the merged extraction, gm2 is 9.2, 11.6 and 13.2 mS for M2 at 40, 80 and 120 um, so cancellation needs (gm2'/gm2)^3 = 2.0 and 3.0 times the sinker's g3, close to the 1.5 and 2 times the current that the attempts gave. A scaled sinker alone therefore cannot be the missing piece, and the phase of the wider cascode's own IM3 share is the next suspect. A narrower M2 (20 um, Lsk 7.2 nH) put node x at 0.31 V at ss_cold and made every code add IM3 at tt, as at ss_cold. The cascode device stays at 40 um, M1's Vds at ss_cold stays at 0.38 V, and the lna_headroom row is open with that figure. A triple-well M2 with its body on node x gains only 35 mV, and Magic's extraction of the kit's isolated well was not tried.

Longer sinker mirror devices cancelled less
  M3 and its reference at L = 0.16 and 0.2 um, with the DAC current raised to keep the optimum inside the codes, gave 6.34 and 5.14 dB at tt against 7.65 dB at L = 0.13 um (exploration runs on the extraction with the four-finger replica). Both IM3 sides stopped lower. M3 stays at 0.13 um, where the DAC covers its mismatch, because the DAC step of 1.11 is three times the sinker current's spread.

Sinker over mismatch after the replica change
  Three recorded attempts at the sinker_benefit_mismatch row, each over the row's seeds 1 to 10 at tt with every code at both levels, on the merged extraction with the bias block:

  1. Replica of four fingers (420 uA), Lsk 6.0 nH, with the bias block's reference devices at four times their area: nominal 7.69 dB, eight of ten samples met, worst 5.26 dB (sample 2, code 001, M1 at 1.080 mA) and 5.85 dB (sample 3, code 110, 0.944 mA).
  2. The same with M1 4 % higher and the DAC 10 % lower: samples 0, 2, 3, 5 and 7 gave 7.16, 3.78, 6.77, 7.38 and 7.63 dB, so the high-current sample fell as the low one rose.
  3. Replica of eight fingers (840 uA), Lsk 6.0 nH: nominal 7.81 dB, nine of ten met, worst 5.42 dB (sample 8, code 110, IIP3 2.11 dBm), samples 6 and 10 at code 001.

  The larger bias reference left the spread of M1's current as it was (0.944 to 1.080 mA against 0.942 to 1.065 mA, operating points of the ten samples), so it was not kept. Attempt 3 is the design. Its own signoff run over the row's samples, which draw differently from the exploration runs because the netlist changed, met eight of ten, with sample 5 at 4.17 dB and sample 8 at 5.45 dB (``make sinker-mismatch``, doc/results/sinker_mismatch.txt). The spread of M1's current still reaches both edges of the plateau, and the trim cannot move the floor at either edge. Meeting the row needs a plateau wider than M1's current spread, which the sizes tried here did not give.

Device shares leave most of the spread unexplained
  ``make sinker-sensitivity`` on the final design (doc/results/sinker_sensitivity.txt, 304 two-tone runs on the bench with the 1 ps step and antiphase tones) gave each device its own spread over four seeds. The largest shares of the IM3 at code 011 are the bias block's reference mirror (0.75 dB), both mixers (0.80 dB), M1 (0.64 dB) and its replica (0.56 dB). Their root-sum-square is 1.55 dB against a spread of 3.36 dB over the row's ten samples, and 2.78 dB once the single-device shares are scaled to a one-sigma threshold draw, so the shares do not explain the spread on their own. The replays do. Moving the bias mirror, M1 and the replica together by their drawn threshold, mobility, width and length reproduced both misses (5.01 against 4.23 dB in sample 5, 5.09 against 5.50 dB in sample 8), while each alone met 6 dB in sample 5. All three set M1's current, and the mismatch record shows the chosen code falling as that current rises (code 111 at 0.931 mA, 011 at 1.005 to 1.020 mA, 001 at 1.027 to 1.081 mA), with the misses at both ends. What moves the optimum is therefore M1's current, through whichever device draws it. The mixers' draws, which the script cannot replay, and the passives (0.41 dB) add to the residual. Making M1 less sensitive to its own current is left to the stage that brings the sinker to every corner.

Extraction needed its merged netlist first
  With the merged netlist as the extracted key of signoff/lna_core.toml, ``signoff extract`` on that configuration checks the merged file before it writes Magic's netlist, so a changed layout failed with "is not an extraction of this cell" and a clean build failed with "there is no file". ``make extract`` now runs Magic's extraction through layout/extract.toml, which lists the core without the key, and merges its fingers afterwards.

Recorded runs
-------------

Nominal records ran the mismatch samples too
  Once the sinker_benefit_mismatch row existed, ``signoff sim`` of lna_trim at one corner also ran that row's ten samples, including at ss_cold and ff_hot where ``--corner`` replaces the row's own corners. The convergence and sweep records therefore started 11 trims each. The record scripts now pass ``--samples 0`` unless they ask for samples.

Mismatch record stopped on its own misses
  ``signoff sim`` exits non-zero when a sample misses the row, and the first ``make sinker-mismatch`` stopped there without writing its table. The script now accepts that exit, reads every sample's figures and fails only where one is missing, and ``--tables`` writes the table again from the last run.

Channel slow to rest after a ramp with en low
  The first enable run ramped the supply as chain does, with en low and the edge at 20 ns, and its post script refused it because ib_mix_i fell 43 mV in the 10 ns before the edge (0.415 to 0.372 V, tt). With en low nothing holds the bias outputs at vss, so the ramp couples them up to 0.1 to 0.5 V and only the block diodes' subthreshold current drains them. A 100 ns check run drew 3.0 mA at 3 ns, 229 uA at 10 ns, 69 uA at 20 ns and 15.9 uA at 97 ns, against 0.54 uA at rest. The standby and enable benches now start from the DC state with en low, which a long standby reaches. An NMOS from each bias output to vss, gated by the inverted enable, would clamp them, but it is not built or simulated.

Idle divider bias creeps at ss_cold
  The enable bench first refused ss_cold because a bias node drifted 1.879 mV in the 50 ns before the edge (ib_div, 102.9 to 104.7 mV). With en low the idle divider's bias node creeps up under the LO and only leakage opposes it at -40 C. That pre-edge check is the bench's own and now allows 5 mV. A run with the edge at 300 ns (0.819 mV of drift) gave the same IF settling time, 45 ns, and a bias settling time within one 0.5 ns step.

One-period windows refused
  The enable bench measures the IF in 50 ns windows, one 20 MHz period, and phasor refused some of them as incoherent because rounding left 0.9999999999999994 cycles, under its bare one-cycle minimum. The minimum now has the same 1e-3 tolerance as the whole-cycle test, with a test of that window.

Divider
-------

First cut did not divide
  The first latches had 8 to 12 um devices at 100 to 190 uA/um, which needed about 0.85 V of gate-source voltage and left 0.13 V on the tail. The clock-bias replica was a tail copy driven by a PMOS source and set the clock bias at 1.0 V. The pairs are now 24 um wide, and the replica is a diode over a resistor, which sets the clock bias at 0.84 to 0.89 V.

Three stacked devices starve the tail at 1.08 V
  At ss_cold each latch tail gets about 1.3 mA instead of 2.5 mA, and the swing with a capacitive stand-in load was only 0.27 to 0.29 V. The two items below worked around it, and the note on the latch current's two definitions records how the latch itself was changed.

Mixers load the latches too heavily
  Each output sees about 75 fF of switch gate behind the mixer's coupling capacitors. The latches alone gave 0.14 V at the switch gates at ss_cold and 0.21 V at tt. A 2 mA CML buffer for each of I and Q now drives the mixers, inside the 4 mA that the power budget holds for buffers.

Slow and hot crossing stopped dividing
  At ss, 85 C and 1.08 V, with a starved tail and 280 ohm loads, the holding loop had too little gain and the output decayed within about 4 ns. The latch loads are now 410 ohm.

Testbench start-up
  A divide-by-2 without mismatch sits at its balance point in simulation. An initial condition on the buffer outputs could not reach the latches, so the first benches set it on the master latch outputs. That initial condition was removed later (see the next note).

Divider needed its initial condition
  Run from the supply ramp with no initial condition (divider_iq, 15 ns, tt, 20 samples), every sample failed with "the 5.19 GHz tone holds under half of the output power", because the divider started only at 13.2 to 14.4 ns. The 100 uA clock-bias replica charges about 1 pF (the 0.34 pF decoupling and both 0.3 pF LO couplings through 2 kohm), so the clock bias reaches about 0.7 V only at 13 ns at tt. Without mismatch the master's output difference also stayed at exactly 0 V until division grew out of rounding error. A long, narrow NMOS (0.15/8 um) now sinks 0.28 uA from the master's mi_n, a 0.12 mV offset on the 410 ohm load, which moves the nominal I/Q phase by under 0.005 degrees (a 1.6 uA sink moved it by 0.026 degrees and a 16 uA sink by 0.237 degrees). divider_iq now runs to 40 ns and measures from 32.7 ns. ``make divider-startup`` records every run at the three corners, nominal and 20 samples each, in doc/results/divider_startup.txt: all 63 runs divide, and the LO reaches half its final amplitude at 13.5 to 14.6 ns at tt, 17.0 to 18.9 ns at ss_cold and 11.2 to 12.3 ns at ff_hot. The chain and two_tone benches no longer set an initial condition. Their sideband figures fell from 107 to 118 dB to 84 to 92 dB, which is what the divider's small nominal phase error gives.

Bias outputs about 10 % low at the ss corners
  The bias block alone (benches/bias_outputs.sp, run by ``make crossings``) gives 90.1 to 92.9 uA at ss_cold and 88.8 to 91.2 uA at ss, 85 C and 1.08 V, where the earlier note on the PMOS mirror said every output was within 3 % of 100 uA. The NMOS turn device sits only 85 mV above its saturation voltage at ss_cold and passes 93.1 uA, and the PMOS outputs run with 0.41 V across them against 0.73 V on their reference. No row misses there and the ss_cold chain meets every row, so the block is not changed. A wider turn pair is the fix if a later block needs the accuracy.

Latch current had two definitions
  The latch tail was mirrored 25 times from the reference diode (2.5 mA), while the clock-bias replica, one clock finger over 1.75 kohm, pinned the tail node near 0.14 to 0.18 V. At ss and 1.08 V the tail then ran in triode at about 60 mV, the latch drew about 1.3 mA and the LO at the switch gates fell from 0.42 to 0.32 V. About a dozen variants that kept a separate tail in saturation (1.07 to 1.36 mA, 330 to 410 ohm loads, 32 to 48 um data pairs, a 0.26 um data pair) either left the tail 0.10 to 0.16 V above ground against a Vdsat of 0.145 V at ss_cold, or stayed balanced for the whole 40 ns at tt, because the swing of 0.38 to 0.45 V gave the holding pair too little loop gain. The clock devices are now the tails, one under each pair with its source at vss, and the clock bias is the gate of a diode-connected finger (3.4 um, a seventh of a clocked tail) fed 100 uA. That diode alone sets the latch current, 0.50, 0.68 and 0.88 mA per tail at balance at ss_cold, tt and ff_hot. The clocked tails leave saturation at the clock peaks, where they act as switches (Vds - Vdsat averages +25 mV at ss_cold and +113 mV at tt over a cycle, hand runs in the divider's exploration testbench). In divider_iq at the bench LO the LO at the switch gates rose at every corner and crossing (0.4453 V at tt against 0.4244 V, 0.3285 V at ss_cold against 0.3243 V), the divider's supply current stayed at 7.05 mA at tt, and the divider starts about 4 ns earlier.

Divider sensitivity and the on-chip LO coupling
  ``make divider-sensitivity`` bisects the bench LO six times at 10.38 GHz and records the least clock-gate amplitude that still divides in doc/results/divider_sensitivity.txt and benches/divider_sensitivity.toml. The first record, taken before the VCO's coupling capacitors were added to the clock nodes, gave 0.047 V at tt and 0.128 V at ss, 85 C and 1.08 V. With the coupling and the VCO's tuned buffer load off, the bench LO reaches the clock gates with more swing (0.316 V against 0.252 V at tt), because the buffer's inductor turns the extra capacitance inductive at 10.38 GHz. Without an LO the divider stays at its balance point at every corner and crossing, so it does not self-oscillate.

Mixer and IF amplifier
----------------------

Receiver intercept and noise budget
  This budget was written before the mixer and IF amplifier were resized for the receiver's stretch goals. Its figures for the first-cut blocks come from the model bench of the clean-clone CI run of 4c0b059 and from exploration runs at tt that split the same waveforms at the mixer output. Every amplitude is referred to lna_out, where the model's mixer input sits, and G is the LNA's gain from the incident voltage to lna_out at 5.21 GHz (5.92 at tt, 5.85 at ff_hot).

  Intercepts add as 1/A^2 = 1/A_lna^2 + (G/A_post)^2, with 1/A_post^2 = 1/A_mix^2 + (G_mix/A_if)^2. A receiver IIP3 of -10 dBm is 0.1 V incident. The LNA's 0.66 V at tt (+6.4 dBm, 100 MHz spacing) leaves A_post of at least 0.60 V at lna_out. The first cut reached 0.22 V: the mixer alone 0.59 V (IM3 at its own output) and the IF amplifier 0.50 V at its input, or 0.24 V at lna_out through the mixer's gain of 2.16. The IF amplifier therefore set 86 % of the post-LNA IM3.

  The model's added noise factor follows F - F_lna = k (e_post/G)^2, with e_post in nV/rtHz at lna_out and k = 6.7 at tt and 6.1 at ff_hot (4c0b059: e_post 2.59 and 3.46 nV/rtHz, cascaded NF 4.77 and 6.20 dB against the LNA's 2.54 and 3.07 dB). A cascaded NF of 3.5 dB allows 0.44 of added factor at tt (e_post 1.59 nV/rtHz) and only 0.21 at ff_hot (1.05 nV/rtHz), where the first cut's noise is 1.34 times its tt value, so ff_hot binds and asks for about 0.8 nV/rtHz at tt. In the held-LO noise run at tt the transconductor gave 58 % of the output noise power, the loads 26 %, the switches 7 %, the LO bias replica 5 % and the IF amplifier 6.5 %. The IF amplifier's noise reaches the output without the double-sideband folding, so it counts as e_if / (sqrt(2) G_mix) at lna_out.

  The budget by block at tt, for -10 dBm and 3.5 dB, is:

  ================ ============== ================ =============== =====================
  Block            IM3 share      Intercept        Noise share     Noise at lna_out
  ================ ============== ================ =============== =====================
  LNA              2 %            0.66 V incident  (F_lna 1.80)    ..
  Mixer            40 %           0.95 V           60 %            1.23 nV/rtHz
  IF amplifier     58 %           0.79 V x G_mix   40 %            1.0 nV/rtHz
  ================ ============== ================ =============== =====================

  Both rows ask the same of a block whatever the LNA's gain, because intercept and noise are both referred to the input. The mixer must improve its ratio of intercept to noise from 2.4e8 to 7.7e8 per rtHz and the IF amplifier from 2.5e8 (0.50 V against 2.03 nV/rtHz at its input) to about 5.6e8. Current scales that ratio only as its square root, so with about 7 mA left under 25 mW the gain must come from degeneration and bias point, and the ff_hot figure is not expected to be met.

  Against this budget the channel of the clean-clone CI run of e2ae8c1 gives a receiver IIP3 of -16.41, -17.14 and -16.82 dBm and a cascaded NF (double sideband) of 4.86, 4.87 and 6.48 dB at tt, ss_cold and ff_hot, so both stretch goals are still missed. The mixer and IF amplifier together reach 0.29 V (-10.78 dBV) at lna_out at tt, where the IF amplifier, now at 0.66 V at its input, still sets about three quarters of the post-LNA IM3 and the first-cut mixer's 0.59 V the rest. Their noise of 2.67 nV/rtHz at lna_out is mostly the mixer's transconductor and loads. The notes below record what was tried on each block.

IF amplifier limited by its headroom
  The first attempts at the budget's IF amplifier ran in a testbench with an ideal differential drive at the mixer's common mode, two tones at 20 and 30 MHz and a 10 kohm and 1 pF load (exploration runs, tt, common mode 0.85 V, tones of 20 and 40 mV). The first cut gave 12.0 dB, an input intercept of 0.50 V and 2.03 nV/rtHz. A 2 mA tail with 60 ohm of degeneration and 500 ohm loads reached 1.26 V at 2.67 nV/rtHz (4.7e8 per rtHz) but only 7.9 dB of gain. With 30 ohm the gain was 9.75 dB, and the tail left saturation at ss_cold with the mixer's common mode at 0.68 V. A tail at 1.4 uA/um kept a Vdsat near 0.12 V at -40 C, and an L = 0.25 um pair came within 6 to 56 mV of triode at ff_hot with the common mode at 1.02 V, where its intercept fell to 0.24 to 0.30 V. The loads can drop at most about 0.5 V before the pair leaves saturation at ff_hot, and the gain row then leaves room for only about 10 ohm of degeneration, because each further 15 ohm costs about 0.7 dB. The amplifier is now an L = 0.15 um pair at 1.9 mA with 10 ohm of rhigh degeneration and 530 ohm loads: 11.8 dB, 0.66 V and 1.82 nV/rtHz at tt (3.6e8 per rtHz), against the budget's 5.6e8. At ss_cold with the mixer's common mode 0.35 V below vdd its tail sits 3 mV under its saturation voltage, which the gain and intercept do not yet show.

Mixer intercept set by the switching pair
  The mixer attempts ran with the bench LO raised to 0.20 V at the switch gates, as the divider gives, and a 150 ohm stand-in for lna_out (exploration runs, tt, tones of 10 and 20 mV at 5.21 and 5.22 GHz, intercepts referred to lna_out, noise from .noise runs with the LO frozen at 8 phases). The first cut reached 0.64 V and 2.43 nV/rtHz. At 2.8 mA with 96 um switches and 250 ohm loads the noise fell to 1.70 nV/rtHz and the intercept to 0.38 V. A harder LO (0.27 V) and 162 um switches left it at 0.37 V. The same mixer with a linear transconductor reached 0.88 V, and the transconductor alone with its drain held reached 1.05 V, so the intercept comes from the switches steering the transconductor's second-order current near the crossings. Source inductance is the lever that raised it: 0.5, 1 and 2 nH gave 0.42, 0.51 and 0.83 V, but 2 nH left 2.3 dB of gain from lna_out, far under the mixer_gain row at the bench LO. A 525 ohm bleed from vdd to the common node carries 1.4 mA past the switches, so the loads can be 400 ohm at the same drop, which bought 3.4 dB of gain and 20 % less noise. With the bleed, 1.5 and 2 nH met the intercept better (0.52 and 0.62 V) but missed the row at the bench LO at ff_hot. Every point lies near 0.3 V of intercept per nV/rtHz of noise, against 0.26 for the first cut and 0.9 for the budget. The best candidate was 119 um at 2.95 mA with 1 nH, the bleed and 63 um switches: 9.5 dB from lna_out, 0.40 V and 1.29 nV/rtHz, which the next note explains was not kept. A trap for the second-order products near 10.4 GHz at the common node, or a mixer_gain row taken at the channel's LO level, would leave room for more inductance.

Rebuilt mixer broke the sinker
  The degenerated transconductor presents a real part at its gate, and each candidate mixer loaded lna_out with about 127 fF and 450 ohm at tt against 50 fF and 7.9 kohm for the first cut. With the old 5.2 nH load and its 200 ohm resistor the LNA gain fell to 8.0 dB (lna_ac at tt). With the resistor removed and Ld at 2.2 nH, so that the two mixers damp the tank, the gain came back to 13.1, 11.6 and 13.8 dB at tt, ss_cold and ff_hot, and the LNA's input noise at tt fell from 0.798 to 0.717 nV/rtHz. The sinker then stopped working: lna_trim at tt put every code between -3.22 and -3.18 dBm, against -3.89 dBm at code 000, a benefit of 0.71 dB against the 6 dB that the specification requires (signoff sim of lna_trim at the three corners, extracted core). In single-level two-tone runs at -30 dBm at tt with the 2.2 nH tank, the first-cut mixer gave -1.88 dBm on the worse side at code 100, the candidate with its coupling cut to 180 fF gave -0.32 dBm, and the candidate without its source inductor -9.48 dBm, so the mixer's own input adds IM3 at lna_out that the sinker, which acts at the cascode node, cannot cancel, and the lighter tank adds more. The first-cut mixer and the LNA tank are therefore kept, and the rebuilt IF amplifier alone went into the channel. A mixer input that keeps the sinker rows must hold its gate's nonlinear current away from lna_out, for example with a cascoded or buffered gate, and the LNA trim must be rerun with it.

Mixer benches did not reach the inductor cell
  With the candidate mixer's source inductor in place, mixer_ifamp and mixer_vds failed with "unknown subckt" for the inductor, because signoff supplies only the cells that a deck instantiates itself. A copy of the LNA's load tank (Ld and its Ctune) now stood in for lna_out in both decks during the trial, and the decks went back to the 150 ohm stand-in when the first-cut mixer was kept.

Switches did not commutate
  The first mixer had 18 um switches at 25 uA/um and 410 ohm loads, and its gain was 0.1 dB in a tt run of mixer_ifamp. With about 0.26 V differential at their gates the switches did not steer the current. The switches are now 48 um wide and the loads 810 ohm, and the IF amplifier was reworked so that the larger load drop still fits.

IF amplifier gain short by 4.5 dB
  An L = 0.13 um input pair sat at 0.25 V of Vds, so its output conductance took a large share of the load, and the loaded gain was 11.5 dB against 16 dB expected. The pair now has L = 0.25 um and is sized from the mixer's load drop, which puts the IF output common mode near 0.8 V rather than the planned 0.6 V.

Mirror currents spread with Vds
  Short mirrors gave a transconductor current of 0.74 to 0.96 mA and an IF tail of 1.23 mA at ff_hot, which pushed the IF input pair toward triode. The IF tail mirror now uses L = 1 um. The mixer mirror at L = 0.13 um still spreads by about -12 % and +7 % over the corners.

Wider switches gave little
  72 um switches gained only 0.4 to 0.7 dB over 48 um for 50 % more LO load, because the RF current lost to the common node's capacitance grows with them. The switches stay at 48 um.

VCO
---

Series switch starved the VCO's reference
  The first VCO passed its 100 uA reference through an NMOS switch gated by lo_sel. At ss_cold the switch's source sat at the diode's 0.47 V, so its gate drive was under its threshold, the ibias node of the hand testbench rose to 5.8 V and the tail drew 0.6 mA, and the VCO did not start within 12 ns. The start-up sink's gate also hung on that node. A PMOS switch now passes the reference, an NMOS holds the tail gate low when lo_sel is low, and the start-up sink takes its gate from the tail bias.

Tank tied to the divider lost half its swing
  With the tank coupled through 0.3 pF and a transmission gate straight onto the clock nodes, the tank's differential swing fell from 1.0 to 0.41 V and the clock gates saw 0.075 V per side (hand runs at tt). The clock bias then sat at 0.85 V, where the NMOS of the gate had no drive, and the clock nodes carry the 2 kohm bias resistors and the bench path. A buffer pair now takes the tank's voltage on its gates, so the tank sees 30 fF, and the transmission gate is gone.

Resistive buffer load too slow
  A resistive buffer load of 150 to 250 ohm with 2 to 3 mA gave only 0.14 to 0.18 V per side at the clock gates, because the clock input's capacitance of about 0.1 pF behind the coupling sets a pole under 10 GHz. The buffer load is now a 2.2 nH inductor with Q 10 at 10.38 GHz, which gives 0.37 to 0.41 V per side from 1 mA (vco_startup, recorded tuning). Its off state is a resonator that the bench LO drives through the coupling, which raised the bench LO at the clock gates (previous note).

Band step larger than the varactor's range at ss_cold
  With a 38 fF bank unit (3.4 to 3.8 % a step) and vtune limited to 0.2 to 0.88 V at 1.08 V, 10.38 GHz fell at vtune 0.31 V in one band and 0.84 V in the next at ss_cold (vco_tune). The unit is now 24 fF, about 2 % a step, and every corner tunes between 0.43 and 0.62 V.

Tuning stand-in disagreed with the divider
  The first tuning bench loaded the VCO with a stand-in of the divider's clock input (0.3 pF into 100 fF and 2 kohm). With the resistive buffer it agreed with the divider within 0.3 MHz, but the tuned buffer load carries the clock input's reactance back to the tank through the buffer's gate-drain capacitance, and the start-up bench with the divider then ran 35 MHz above the tuned 10.38 GHz. vco_tune now runs the VCO into the divider, fed by the bias block, and measures from 18 ns, where the frequency has stopped drifting to within about 1 MHz (the frequency rose 3.8 MHz between 10 and 28 ns at ss_cold as the divider's bias settled). A tuning run takes about 45 s instead of 20 s.

Bias block slow to start
  In the first run of the channel on the VCO, the tank started only at 20 ns, because the bias block's mirror gate took 22 ns at tt and 28 ns at ss_cold to reach 90 % of its outputs' current: 100 uA charged about 2.6 pF of PMOS gates. The NMOS turn device and the PMOS reference diode are now four times wider, so 400 uA charges the gates in 8 ns at tt and 9 ns at ss_cold, with the outputs unchanged to within 0.02 % (97.4 uA and 812 uA at tt, transients of the bias block alone). It costs 0.36 mW. The VCO now reaches 90 % of its amplitude at 11.0 to 11.9 ns from the supply ramp (vco_startup with the bias block).

Reference chain set the phase noise
  The first phase-noise estimate at tt was -102.55 dBc/Hz at 1 MHz against the -104 dBc/Hz row, with 85.5 % from the tail and its bias (vco_phase_noise at tt, VCO with its 5/0.5 um diode at 100 uA mirrored 20 times into a 100/0.5 um tail). The tail device alone, with its gate held, gave -116.1 dBc/Hz. The diode's low-frequency noise, mirrored 20 times, moves the frequency through the tail current (about 70 MHz per mA, the mean of the common-source node's ISF). The bias block now gives the VCO 400 uA, the diode is 40/1 um, the tail 200/1 um (ratio 5). That gave -104.12 dBc/Hz at tt with the bias block's own mirror still left out, and 78.6 % still from the tail path once the bias block's output was counted. The tail gates now sit behind a 2.4 Mohm rhigh resistor, whose capacitor is the gates themselves (about 4 pF, 17 kHz).

Filter capacitor slowed the start and coupled the supply
  A 4 pF PMOS capacitor from the tail gates to vdd pre-charged them with the supply ramp, which started the VCO at 3 ns but overshot its amplitude by 15 % and would couple supply noise into the tail. A 3.8 pF MIM capacitor to vss instead charged only from the 400 uA reference, and the VCO then reached 90 % at 20.5 ns at tt and 0.67 V of amplitude at ff_hot, because the bypass opened before the gates were charged (vco_startup). The filter now uses the gate capacitance alone, with a larger resistor. A rising lo_sel or en closes an NMOS bypass across the resistor for about 20 ns through a 36 ns RC and two inverters.

Phase-noise benches read across the bypass opening
  The phase-noise bench first took its period from 10 to 14.5 ns and its impulses from 12 ns, while the filter's bypass was still closed. Its reference copy then ran 0.257 % off the period that placed the impulses, which the ISF code refused. Every VCO bench now measures after 28 ns, when the bypass has opened.

Buffer pulled the tank through its gate-drain capacitance
  With a 16 um buffer pair and the tuned load alone, the VCO's frequency followed the clock input's capacitance: 10.442, 10.341, 10.427 and 10.489 GHz with 50, 100, 150 and 250 fF in a stand-in, and the stand-in then ran 41 MHz below the VCO driving the divider. An 8 um pair and an 800 ohm de-Q resistor across each buffer inductor narrowed that to 10.554 to 10.570 GHz over 50 to 150 fF (hand runs of the phase-noise bench's period deck at tt), with 0.22 V per side left at the clock gates at tt.

ISF impulses cut the fixed step
  The first impulse source, a PWL current source with its corners on the step grid, still made ngspice cut the next step to a tenth, down to 0.01 ps after the corner at 2 ns, because every corner of an independent source is a breakpoint. The ISF code now writes the same table as a B source with i = pwl(time, ...), which sets no breakpoints. The B source's pwl extends its last slope, so the table ends on a flat segment. Tightening reltol to 1e-6 also cut the step to 8.7 fs at the first impulse, so the decks keep the default tolerances.

Full charge at the common-source node cut the step
  With the tank's 2 fC into cs and no tail capacitor, cs jumped by tens of mV and ngspice cut its step, so the ISF code refused the run. The impulses into cs carry a tenth of the tank's charge. A short run at a tenth of the charge with the capacitor gave the same cs ISF within 0.0002 except at the first impulse (0.078 against 0.084). At 1 and 1.25 ns apart the cs impulses had not settled, so they are 1.5 ns apart, and the bench checks both the amplitude left at the next impulse and the ISF read from the last 30 % and 50 % of each gap.

Impulse phases drifted with the earlier steps
  Reading each impulse's phase against the unperturbed copy alone gave an ISF offset that grew with the charge (-0.027 at +1 % of q_max, -0.056 at +2 %), because the perturbed copy runs ahead by the sum of the earlier steps. Each phase is now read against the unperturbed crossings moved by the shift measured just before that impulse. On the ideal tank the fit is then cos 1.0000, sin -0.0121 and offset 0.0000 for every charge, and L(f) lands 0.03 dB under k T / (R C^2 V0^2 (2 pi f)^2) at 100 kHz, 1 MHz and 10 MHz (tests/test_phase_noise.py).

VCO benches pushed CI past 30 minutes
  The first clean-clone CI with the VCO benches was stopped after 19 minutes with chain_vco, vco_tune and vco_startup not yet started, so it would have ended well past 30 minutes. vco_tune ran its band search and secant with the divider, nine runs of about a minute at each corner. It now chooses the band on the VCO alone into the phase-noise bench's stand-in (about 10 MHz from the VCO into the divider at tt) and starts the secant with the divider at the recorded vtune, which needs two runs with the divider when the record holds (3.8 minutes at ss_cold). The clean-clone CI of commit 5cfb998 still took 34.5 minutes (195 CPU-minutes), with two design runs beside it for part of the time. The three chain_vco runs, about 10 minutes each at the fixed 0.25 ps step, started only 25 minutes in, behind the model bench and the lna_trim samples. The sign-off command starts runs in the order of the rows, so the configuration now lists the phase noise, the channel on the VCO and the sinker's mismatch samples first. The VCO benches start from the operating point with the tail filter settled and the tank kicked, so the tuning runs read from 6 ns instead of 28 ns and the channel on the VCO stops at 70 ns instead of 90 ns. vco_tune starts from the recorded band and vtune, the phase-noise bench runs its two estimates side by side at tt, and the model bench runs two ngspice processes at a time and leaves its code 000 runs to the model records. The clean-clone CI of commit 1b31dd2 took 21.7 minutes and 157 CPU-minutes.

Gear's error on the oscillator's frequency
  With second-order gear at a fixed 0.25 ps, halving the step moved the VCO's frequency by 0.68 MHz, against 0.18 MHz with the trapezoidal rule (hand runs at tt, VCO with the divider stand-in). Every deck that runs the VCO uses the trapezoidal rule.

Frequency measurement outside its window
  vco_tune first counted 61 periods from 10 ns in a run that stopped at 16 ns, which band 10 at about 10 GHz could not fit. It now counts 51 periods in a 6 ns window.

Stopped transient kept stopping
  chain_vco stops its transient at 20 ns to read the LO frequency, moves the RF tone to 20 MHz above half of it, and resumes. Without ``delete all`` before ``resume`` the stop condition fired again at once and the run ended at 20 ns (a test deck of two sources).

Whole-period windows in the start-up bench
  The divider's swing and quadrature were first read over a fixed 5 ns window, which phasor refused as incoherent at 10.38 GHz. The window now holds a whole number of output periods ending at 30 ns.

Edge kick missed slow ramps and en
  The first fast start of the tail filter coupled the rising edges of en and lo_sel through 0.1 pF each into a 180 kohm node, which closed an NMOS bypass for about 20 ns. A ramp slower than about 60 ns never reached the inverter's threshold, so on a 1 us supply ramp at ss_cold the tail gates charged through the 2.4 Mohm filter alone and the tank had not started 3 us later, and en low left the VCO running with lo_sel high. The select gate is now a NAND of en and lo_sel, and the bypass follows a settle detector that compares the tail gates with the bias diode, so it depends on levels only.

Detector threshold set by the drain voltages
  The first detector had its tail-gate device 25 % wider than its diode reference, meant to trip about 10 mV under the diode. DC sweeps of a current pulled from the tail gates showed the bypass closing only 36 to 40 mV under the diode at the three corners, because the comparison runs in moderate inversion with unequal drain voltages. The width ratio is now 4.3 to 4, which trips at 16.8, 15.7 and 14.1 mV at ss_cold, tt and ff_hot (hand DC sweeps of the VCO on the bias block).

Filter leakage against the detector's threshold
  The tail gates sit a few millivolts under the diode when settled, because gate leakage and the filter-emptying switch draw current through the 2.4 Mohm resistor: 6.9 mV at ff_hot with the switch, 3.5 mV without it, and 16 mV with a 1/1 um switch (hand operating points). The switch is gone, and the filter now empties through the bypass, which is held closed while the VCO is off, into the diode's off switch.

Detector preset low started the VCO late at ss_cold
  With the detector's node held low while the VCO was off, the bypass waited about 10 ns at ss_cold for 1 uA of detector current to charge that node, and an NMOS switch gated at vdd and a PMOS gated at vss barely conduct near the diode's 0.5 V there. The tank started at 25 ns (vco_startup from en, ss_cold). The node is now held high while the VCO is off, so the bypass is closed when the VCO starts, and the transmission gate is 40 um and 80 um wide with the PMOS well on the diode.

Bypass charge left the tail gates low
  The wide bypass, switched off by 0.13 um inverters, put its channel charge onto the tail gates and left them about 30 mV low, just above the detector's threshold, where it reacts slowly. The start took 23.3 ns at ff_hot (vco_startup from en). Long-channel drivers now turn the bypass off over tens of nanoseconds, so the charge drains into the diode, and the gates sit within 2.2 mV of the diode at the reading at every corner (vco_startup from en: 14.2, 14.0 and 14.8 ns at tt, ss_cold and ff_hot).

Band bank used at both ends at the crossings
  With 24 and 48 fF band units and 16 um varactors, the VCO tuned in band 00 at ss, 85 C and 1.08 V and in band 11 at ff, 85 C and 1.08 V, so nothing was left for the drawn core's wiring. A first resize (38 fF unit, 18 um varactors) left band 11 at 10.111 GHz at vtune 0.2 V at ss with bcs passives, 42 MHz short of 3 % under 10.38 GHz (make vco-range). The unit is now 44 fF with 21 um varactors and a 178 fF fixed capacitor, and band 00 reaches 3 % above and band 11 3 % below 10.38 GHz at every corner and crossing (doc/results/vco_range.txt).

Buffer short of 6 dB at ss, 85 C and 1.08 V
  The 1 mA buffer with an 800 ohm de-Q resistor gave 0.188 V per side at the clock gates at ss_cold, under 6 dB over the 0.135 V that the divider needs at the hot slow crossing. At 1.1 mA into a 2 kohm de-Q resistor it gave 0.290 V there, 5.2 dB over the divider's 0.159 V once the divider's bench took its currents from the bias block (vco_startup at ss_cold with temp=85 at that crossing's tuning). At 1.3 mA it gives 0.331 V, and the VCO's current at tt is 3.68 mA (vco_tune). The larger swing on the buffer's tuned load raises its drain above vdd, which the stage that brings the VCO inside the kit's voltage limits takes up.

Divider drawn on by the bench LO with en low
  With en low the divider's clock bias floats, and a bench LO on lo2_p and lo2_n pumps it to about 0.15 V through the 2 kohm bias resistors, so the clocked tails conduct at the clock peaks: the supply current with the bench LO running and en low is 111 uA at tt and 457 uA at ff_hot, against 1.0 and 35 uA at DC (make standby). Nothing oscillates. The divider has no en input to hold its clock bias at vss, so this is not fixed, and the datasheet gives both figures.

A measure named with "error" failed the run
  The tuning deck's average of tgate - tbias was first called filter_error, and the batch runner, which voids a run whose log contains "error", failed every tuning run. It is now filter_offset.

Top level
---------

Image on the wrong side
  The first tt chain run put the 5.21 GHz tone at -20 MHz in I+jQ (sideband_db -90.9 dB), because the divider's Q output leads its I output. The Q mixer now takes the inverted divider output, so Q lags I and an RF above the LO lands at +20 MHz.

Chain model
-----------

Held LO saturated the IF amplifier
  The first noise estimate of the mixer and IF amplifier held the I mixer's switch gates 0.21 V either side of their bias, as at the LO's peak. The whole transconductor current then flowed into one load, which put a 0.65 V step across the DC-coupled IF amplifier input, and its gain in the .ac run was 0.007 instead of 4 (benches/model_mixer_noise.sp at tt). Two DC sources between the mixer output and the IF amplifier input now take half the step out of each side, set from an operating point run inside the deck. They carry the signal and noise unchanged, and the IF amplifier input offset is 1 uV.

Held transconductor passed its gate network's noise
  With the LO held, the transconductor amplifies the 10 kohm gate resistor's noise at 20 MHz straight to the IF, and the output noise read 185 nV/rtHz at tt. In the channel the switching LO moves that noise to 5.19 GHz, where the coupling capacitor shunts it to lna_out. The deck now grounds the transconductor gate for AC (100 pF), which leaves the channel noise of the transconductor, switch, loads and IF amplifier: 31.4 nV/rtHz at tt. This is an estimate, because ngspice has no periodic noise analysis. The noise at the LO crossings was not in it at first (see "Held LO left out the crossings").

Held LO left out the crossings
  The held-LO noise run counted the transconductor, loads and IF amplifier with the switches fully steered, and left out the switching pair's noise near the LO crossings, where both switches conduct. The deck now freezes the switch gates at the LO's values at 16 evenly spaced phases of one period, taken from the mixer transient, and averages the output noise power. At tt with the first-cut IF amplifier the phases gave 30.4 to 35.7 nV/rtHz, the mean 32.9 nV/rtHz against 31.5 nV/rtHz held at the peak, and the cascaded NF rose from 4.77 to 4.91 dB (model bench at tt, exploration run). The gate stays grounded for AC, and the transconductor's flicker noise at 20 MHz is still counted, which the LO moves away in the channel.

Frozen LO values merged into one
  The first frozen-LO deck listed the gate values for ngspice's ``compose`` separated by spaces, and ngspice read "0.0 -0.1 -0.207" as one expression, so the third phase was held at -0.307 V and the loop stopped after three phases. Each value is now written in parentheses.

Noise plot names in ngspice
  ngspice numbers its plots across every analysis of a deck, so after an op and an .ac run the noise spectrum was not in noise1 and the deck failed on a missing vector. The decks now take the spectrum with ``setplot previous`` after the noise run.

Noise figure estimator read high
  The model's first NF estimator divided the output noise with every source on by the output noise with the source alone. With the LNA's input noise set for F = 2 it read 3.54 dB against 3.01 dB (10 to 30 MHz, 20 us), because of the few bins in the band and the cross term between the source and the LNA noise in one realisation. The two runs now share the source's noise sequence, so their difference is the added noise alone, and F = 1 + P(added) / P(source). The model prints the scatter of its estimate. The tests use a 10 MHz to 1 GHz band, which gives about 4000 bins.

Model quadrature turned the other way
  The model's LO first made Q lag I by 90 degrees, so an RF tone above the LO landed at -20 MHz in I+jQ, where the channel puts it at +20 MHz. The model bench measures Q 90.00 degrees ahead of I at the switch gates (the Q mixer takes the inverted divider output), so the model's Q LO now leads I by 90 degrees plus the phase error.

IF amplifier fault missed ss_cold
  The planted fault that halves the IF amplifier's load resistors was first written as failing the ifamp_gain row at every corner. Its run gave 8.50, 10.13 and 7.07 dB at tt, ss_cold and ff_hot, so ss_cold still met 10 dB, where the gain without the fault has 3.8 dB of margin. The fault fails the row at tt and ff_hot, which is enough to catch it, and its description says so. The rebuilt IF amplifier has less margin, and its half-length loads give 9.28 dB at ss_cold, so that fault fails the row at every corner (7.28 dB at ff_hot, signoff sim of mixer_ifamp on a patched copy).

Chain intercept at ss_cold moved with its window
  Sliding the model bench's 100 ns chain window from a start of 95 to 200 ns in a 300 ns run at ss_cold moved the chain's intercept between -17.40 and -18.02 dBm, with the upper IM3 slope at 2.7 to 2.9 and no trend, while tt and ff_hot settled within 0.01 dB from 65 and 40 ns. The window stays at 100 ns, and the ss_cold figure carries about 0.3 dB. No row reads it, because rx_iip3_agreement holds at tt only.

Frozen-LO noise followed the placement of its phases
  Moving the 16 frozen LO phases of the mixer noise run by a fraction of their spacing changed the mixer's output noise by up to 0.11 dB at tt and 0.22 dB at ff_hot (exploration runs of the model's mixer decks), so the 16-phase average carries that much of the cascaded noise figure's uncertainty. The mixer window was therefore not shortened, which would have moved the phases.

Model's LNA intercept refused with the mixers switching
  When the model bench took its LNA two-tone from the new trim bench, with both mixers switching, the sign-off run failed at ss_cold: at the receiver's tones (5.21 and 5.22 GHz, IF 20 and 30 MHz) the lower IM3 side at 5.20 GHz had a slope of 2.36. The 10 MHz difference product at the IF returns through the switches to lna_out at the LO plus 10 MHz, which is that IM3 bin, so a second-order term sat in it. The model's LNA block run keeps the mixers' LO held at the divider's balanced level, and the IM3 that the switching mixers add stays in the transistor chain that the model is compared with.
