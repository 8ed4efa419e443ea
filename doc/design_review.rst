Design review
=============

The plan of giebel-rx was reviewed before design work began, by reading it against the specification and the locked limits. A second reading of the plan found two more cases in the LNA's sinker (S1 and S2). The first cut of the channel was then reviewed by reading its netlists and rerunning its benches at tt (F1 to F6), and the work on corners, mismatch, layout, model and faults was read against the built first cut (G1 to G5). The built specification was read as a whole (H1 to H8, with J1 to J5 from the plan's new sections), and the sinker rework after it (K1 to K5). H3, H5, H7, H8, J1 and K5 were then worked in the receiver intercept and noise stage, and H6, J4 and J5 in the on-chip LO stage. The landed on-chip LO was then reviewed (L1 to L7). L1, L2, L3, L5 and L7 were worked in the LO robustness stage, and L4 and L6 stay open for the stage that brings the VCO inside the kit's voltage limits. A reading of the datasheet against its records found D1, and a run of the whole channel found K6. Cases that a later stage closes name that stage and the run planned for them. The table keeps every failing case that held, with its severity, the fix that the design carries, and the test or run that covers it. Figures in the failing-case column are the review's own estimates, made by reading the plan, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - M1 at 2 mA for the 7 mS that the match sets ran at gm/Id of 3.4 per volt, in strong inversion with g3 < 0, so the weakly inverted sinker (g3 > 0) would add IM3 at every code.
     - serious
     - A 0.3 pF DC block inside the input resonance, M1 at 1 mA with gm/Id near 10, and a DC sweep of the kit device that shows g3 > 0 at M1's bias at every corner before sizing.
     - ``make g3`` writes doc/results/g3_sweep.txt (M1's bias lies below the g3 zero crossing at all three corners), and the sinker_benefit row.
   * - R2
     - The sinker DAC's step was several times the whole current that cancellation needs, the need moves 3.6 times over temperature, and a small Cc turned the sinker's IM3 by 16 to 28 degrees.
     - serious
     - Narrow M3, Cc near 2 pF, and a DAC whose codes step by a bounded ratio from an offset. S2 adds the node-x phase budget.
     - lna_trim at every corner prints the chosen code and the sinker path's phase; the lna_iip3 row.
   * - R3
     - The gain budget left out the sinker branch's share of M1's current and the mixer coupling divider, so ss_cold landed near 17 to 19.5 dB.
     - serious
     - Full-scale gm3 below 0.1 gm2, mixer coupling at least four times the transconductor's gate capacitance, 12 dB of IF gain, and gain benches at code 111.
     - The conversion_gain row at every corner, with the chain at code 111, and lna_trim's gain at the chosen code.
   * - R4
     - The NF budget took the de-Q'd load as 0.2 of noise factor where 4/(Gm^2 Rs RL) gives 0.29, and left out the sinker's shot noise.
     - serious
     - NF budget recomputed to 2.9 dB at tt.
     - The lna_nf row at every corner, at code 111.
   * - R5
     - A gate bias resistor of 23 to 28 kohm into a 1 to 1.7 pF DC block settles in 25 to 50 ns, so M1's current was still rising in the chain's window.
     - serious
     - The DC block inside the resonance brings the resistor to 15 kohm and the time constant to about 6 ns. The chain opens its window at 100 ns.
     - chain and two_tone print bias_settle_mv, the largest drift of any bias node, M1's gate or the sinker gate across the window, and chain prints gate_bias_error_mv for M1's gate alone. The project's own row bias_settled holds chain's figure to 1 mV at every corner.
   * - R6
     - With the CML output DC-coupled to the switch gates, the transconductor's drain sits at 0.13 to 0.26 V at ss_cold and falls into triode at the LO crossings.
     - serious
     - The LO is AC-coupled to the switch gates, whose DC level comes from a replica of the switch and transconductor.
     - mixer_vds prints the transconductor's Vds less its Vdsat at the LO crossing, and the project's own row mixer_headroom holds the margin to 0.1 V at every corner. ``make mixer-vds`` records doc/results/mixer_vds.txt.
   * - R7
     - One two-tone level per code lets a fifth-order term cancel the third-order residual at that level, so the trim could pick a code with a false intercept.
     - serious
     - Two levels 6 dB apart per code, each tone given as available power, an IM3 slope of 3 +/- 0.5 required, and the lower extrapolation kept.
     - tests/test_measure.py refuses a fifth-order record and slopes outside 3 +/- 0.5, and keeps the lower intercept in both orders.
   * - R8
     - An instance temp= on the source resistor does not set it to 290 K in ngspice, so at 85 C a true NF of 4.9 dB would print as 4.3 dB.
     - serious
     - Source resistor noisy=0, and F = 1 + inoise^2 / (4 k 290 K Rs).
     - tests/test_measure.py runs a matched 3 dB resistive pad at 85 C in ngspice, which must read 3.49 dB.
   * - R9
     - divider_iq's 5 ns runs ended before the LO input coupling settled, and a PULSE source starts with the whole swing across the coupling capacitors, giving 2.5 to 11 degrees of false I/Q error.
     - serious
     - A SIN LO whose offset is its bias level, measured from 7.68 ns, about ten time constants of the input coupling.
     - The iq_phase_error row with 20 samples at each corner.
   * - R10
     - The locked limits are of kind models, which runs no DRC, LVS or extraction, so the drawn core would not be checked.
     - serious
     - Once drawn, lna_core gets its layout key in the models configuration and a configuration of kind analog with one row on the core.
     - ``signoff run signoff/lna_core.toml`` (DRC, LVS, extraction and the s11 row on the drawn core), and every bench of signoff/giebel_rx.toml on the extracted core.
   * - S1
     - M4 fixed M3's average current, so M3's second-order current at the 100 MHz difference frequency developed a voltage on its source and remixed. The effective coefficient g3 [1 - 2 gm3 / (gm3 + j dw Cc)] turned the sinker's IM3 by about 77 degrees, and at 10 MHz spacing the sinker would add to M1's IM3.
     - serious
     - M3's source is fed from vdd through the off-core inductor Lsk, about 4 ohm at 100 MHz, and the DAC sets M3's current through a mirrored gate voltage bypassed to vdd.
     - The sinker_benefit row at tt (lna_trim runs two tones 100 MHz apart at two levels per code). The plan's current-fed version was analysed but not simulated.
   * - S2
     - M3's source capacitance through Cc loads the cascode node with about 11 mS against gm2 near 10 mS, so the node lags the inverted gate voltage by tens of degrees (28 degrees at tt in a hand ngspice AC run of the LNA with Lsk opened, outside CI), where a 6 dB benefit needs less than 14.5 degrees.
     - serious
     - Lsk also resonates the sinker node's capacitance near 5.2 GHz. Its value was trimmed to 6.2 nH to balance the lower and upper IM3.
     - lna_trim prints sinker_phase_deg, the largest phase error of the sinker source over 5.05 to 5.35 GHz at the chosen code, and the project's own row sinker_phase holds it to 14.5 degrees at every corner.
   * - F1
     - The sinker benefit held only under the default tolerance with tones of -42 and -36 dBm, where the IM3 at lna_out sat about 80 dB under the tones. At reltol 1e-5 and -30/-24 dBm the best valid benefit was 3.1 dB, the upper IM3 limited with the sinker on, and the intercept fell with level.
     - serious
     - The two-tone deck runs at reltol 1e-5 with a fixed step, because a 2 ps step moved the intercepts by 0.3 to 0.4 dB (exploration runs of lna_two_tone at tt) and an all-linear copy of the LNA showed a false IM3 of -105 dBV at -30 dBm with step control (``make im3-contributors``). The step is 1 ps, which ``make trim-convergence`` checks against 0.5 ps (K1). The intercept rows are read at -36 and -30 dBm. M3 sits on a tap of Lsk at 0.8 of the sinker node's swing, which lowers its fifth-order share. The input match moved to Ls = 0.7 nH, which also raised the intercept with the sinker off by 1.5 dB. The imbalance between the sides comes from the cascode device M2, whose IM3 share partly cancels M1's on the lower side and adds to it on the upper side. The benefit is 8.01 dB at tt on the extracted core in the sign-off run of the clean-clone CI of commit 4c0b059, against the 8 dB that the plan aimed at.
     - The sinker_benefit and lna_iip3 rows. ``make trim-convergence`` records every code at reltol 1e-5 and 1e-6, ``make iip3-sweep`` records IM3 against level from -42 to -21 dBm, and ``make im3-contributors`` records the runs that hold one part linear at a time.
   * - F2
     - Mismatch moved the optimum out of the DAC's reach, and in two of six samples every sinker code was refused.
     - serious
     - M3 is 40/0.13 um at 3.9 to 6.5 uA in weak inversion, mirrored 1:16 from a 656 um reference drawn common-centroid around it. The DAC gives 9 to 15 units with steps of 1.11 at most, centred on the tt optimum. With the first one-finger replica, three of ten samples missed 6 dB (worst 2.37 dB), and exploration runs that swept the sinker current past both ends of the DAC in those samples reached at best 5.92, 3.93 and 4.85 dB. H1 and K2 follow the cause to M1's current. Two of ten samples still miss with the eight-finger replica (worst 4.23 dB, ``make sinker-mismatch`` and the sign-off run of commit 4c0b059), so the row stays in signoff/pending with its worst figure.
     - The project's own row sinker_benefit_mismatch (10 fixed-seed samples at tt). ``make sinker-mismatch`` records every sample's code and benefit in doc/results/sinker_mismatch.txt, misses included.
   * - F3
     - At ss_cold every sinker code lowered the intercept, although M1's g3 is positive there as at tt.
     - serious
     - Not fixed. At ss_cold M1 runs at a Vds of 0.37 V, where its vgs^2 vds cross term nearly cancels its third-order current, so its IM3 turns by about 140 degrees and the cascode device M2 carries the largest share. A sinker at a quarter of the lowest code's current still helps there in an exploration run, but the DAC covers tt and its mismatch, and ss_cold keeps code 000. A unit current that falls several times from tt to ss_cold would let the sinker help there, and it is not built.
     - lna_trim at every corner prints the chosen code and the benefit.
   * - F4
     - The LNA benches loaded lna_out with 80 fF of cmim, a lighter and lossless load than the two mixer inputs of the channel.
     - serious
     - lna_ac, lna_noise and lna_trim load lna_out with both mixers at transistor level, their LO inputs held at the divider's balanced output level through 205 ohm, and the 20 fF of the top-level wire.
     - The s11, lna_nf, lna_iip3, sinker_benefit and lna_stability rows.
   * - F5
     - Every bench that runs the divider set an initial condition on the master latch, so nothing showed that the divider starts by itself.
     - serious
     - A 0.15/8 um NMOS sinks 0.28 uA from one master output, which tips the loop off balance at power-up and moves the nominal I/Q phase by under 0.005 degrees. No bench sets an initial condition, and divider_iq starts from a supply ramp.
     - ``make divider-startup`` records 63 runs at the three corners (nominal and 20 samples each), all dividing, in doc/results/divider_startup.txt. The iq_phase_error row.
   * - F6
     - S11 was -10.05 dB at ss_cold and ff_hot with the input's real part near 38 ohm, and the drawn core would add capacitance.
     - moderate
     - Ls = 0.7 nH brings the real part near 50 ohm with Lg's loss, and Lg = 8.7 nH centres the gate loop between the capacitor corners.
     - The s11 row in both configurations, on the extracted core.
   * - G1
     - A capacitive divider ahead of the sinker loads node x capacitively and turned the sinker path by 28 to 80 degrees, and only 1/a of M3's current returns to x.
     - serious
     - The division is a tap of Lsk, two lumped inductors (1.22 and 4.88 nH, Q 15), so the branch stays inductive. M3's current is sized for a^4 with a = 1.25.
     - The sinker_phase row, measured at the tap.
   * - G2
     - Seven codes at a ratio of 1.25 cannot span the need over temperature and mismatch, and the first DAC over-cancelled at ss_cold.
     - serious
     - The DAC covers tt and its mismatch spread, and each other corner records its own best code (F3).
     - lna_trim at every corner and the sinker_benefit_mismatch row.
   * - G3
     - A circuit fault that only moves gain moves the model and the chain together, so it fails no check.
     - serious
     - The mixer_gain (4 dB) and ifamp_gain (10 dB) rows judge mixer_ifamp at every corner, with limits from the budget's worst corner. The planted fault that halves the IF amplifier's load resistors fails ifamp_gain at tt and ff_hot and lowers the model's IF amplifier gain a0 with it.
     - The mixer_gain and ifamp_gain rows, and the fault tests/faults/ifamp_half_load.patch in the signoff run.
   * - G4
     - Once lna_core has a layout, the sinker benefit is judged on the extracted core, not on the schematic that the specification names.
     - minor
     - The extracted judgement is stricter and eases nothing. The README names the source of each figure.
     - The sinker_benefit row on the extracted core.
   * - G5
     - The sinker's mismatch run stood outside CI, although matching matters there.
     - serious
     - The project's own row sinker_benefit_mismatch in signoff/giebel_rx.toml.
     - The sinker_benefit_mismatch row.
   * - H1
     - The sinker's spread over mismatch came from its sizes. M1 was mirrored 10:1 from one 4/0.13 um finger, whose threshold spread is three times M1's, at a Vds of 0.61 to 0.69 V while M1 sits at 0.55 V, and M1 is biased 50 to 65 mV below its g3 zero. Three of ten samples missed 6 dB, and six sat at an end code.
     - serious
     - ``make sinker-sensitivity`` attributes the spread device by device. The replica is now eight fingers of M1's width at 840 uA from the bias block, which centres M1 at 1.0 mA. A replica that sees M1's drain through a cascode copy does not fit at 1.2 V, and longer sinker mirror devices cancelled less (design notes). The row is still missed in two samples, because the optimum code follows M1's current, whose spread is set by the kit's length draw (K2). Making M1 less sensitive belongs to the stage that brings the sinker to every corner.
     - The sinker_benefit_mismatch row, pending with its worst sample and three recorded attempts. doc/results/sinker_sensitivity.txt and doc/results/sinker_mismatch.txt.
   * - H2
     - At ss_cold M2's gate at vdd left M1 about 0.37 V of Vds, where its IM3 turns, and the trim kept code 000.
     - serious
     - Not fixed. M2 at 80 and 120 um with Lsk retuned raised M1's Vds to 0.453 V at ss_cold but cut the tt benefit to 1.0 to 2.4 dB in three recorded attempts, so M2 stays at 40 um. The sinker at ss_cold belongs to the stage that brings the sinker to every corner (K3).
     - The project's own row lna_headroom (lna_trim.m1_vds, 0.45 V at every corner), pending at 0.379 V. lna_trim prints the benefit at every corner.
   * - H3
     - The model was compared with transistors on conversion gain only. Its LNA cubic was fitted at 100 MHz tone spacing, the mixer noise came from a held-LO .noise that leaves out the switching pair near the crossings, and the noise figure was double sideband without that label.
     - serious
     - The model bench runs the transistor chain at the recorded code with tones at 5.21 and 5.22 GHz at -44 and -38 dBm and reads the IM3 at 10 and 40 MHz with the LNA's slope rule, and two_tone prints the same intercept at tt. The LNA cubic comes from two-tone runs at 5.21 and 5.22 GHz on the bias block at the recorded code (7.07 dBm at tt against 6.39 dBm at 100 MHz spacing). The mixer noise is the mean power of .noise runs with the LO frozen at 16 phases of its period, which counts the switching pair near the crossings, and every model NF is labelled double sideband.
     - The project's own row rx_iip3_agreement (model.iip3_error_db, 1.5 dB at tt): 0.88 dB in the clean-clone CI run of e2ae8c1 (model -16.41 dBm, transistor chain -17.30 dBm, two_tone -17.35 dBm).
   * - H4
     - lna_ac, lna_noise, lna_two_tone and lna_phase biased the core with ideal 100 uA sources, where the bias block gives 97 uA at tt and 89 to 91 uA at the ss crossings.
     - serious
     - Every LNA bench takes ib_lna, ib_sink and both mixers' currents from the bias block, as model_lna.sp does.
     - The s11, lna_nf, lna_stability, lna_iip3, sinker_benefit and sinker_benefit_mismatch rows.
   * - H5
     - The sideband figures came from runs without mismatch, while the worst I/Q phase error alone limits image rejection to about 42 dB.
     - moderate
     - The README and the datasheet label the sideband figures as nominal function checks, and the datasheet gives the 42 dB limit that the phase error sets with mismatch.
     - function_typical and function_corners, labelled in the datasheet's table of the clean-clone CI run of e2ae8c1.
   * - H6
     - The latch tail is mirrored to 2.5 mA, but the clock-bias replica pins its tail node near 0.14 to 0.18 V, so at ss and 1.08 V the tail runs in triode and the latch draws about 1.3 mA.
     - serious
     - The clock devices are the latch tails, one under each pair, and the clock bias is the gate of a diode-connected finger fed 100 uA, which alone sets the latch current (0.50, 0.68 and 0.88 mA per tail at ss_cold, tt and ff_hot). No variant with a separate tail kept it in saturation at 1.08 V and still started (design notes). The clocked tails leave saturation at the clock peaks, where they switch. The divider's least clock amplitude at 10.38 GHz is recorded at every corner and crossing before the VCO's buffer was sized.
     - divider_iq and iq_phase_error over 20 samples at every corner in the clean-clone CI run of 5cfb998. ``make divider-sensitivity`` records doc/results/divider_sensitivity.txt and benches/divider_sensitivity.toml, which the row vco_divider_drive reads.
   * - H7
     - The IF fault's effect on the model was claimed but no run showed it, and the Ls fault's patch also rewrote the device comment.
     - minor
     - ``make model-if-fault`` runs the model bench at tt on the tracked sources and on a patched copy. The Ls and IF fault patches change only the value and keep the device comment.
     - doc/results/model_if_fault_tt.txt: a0 falls from 3.88 to 2.55 and the model's conversion gain from 33.94 to 30.35 dB, with the transistor chain at 30.42 dB. The IF fault fails ifamp_gain at every corner.
   * - H8
     - The same figures were repeated in many places, and the README repeated the datasheet's whole results table.
     - minor
     - Each figure stands in the datasheet's electrical table with its source and run. The README's table gives only each row's worst corner and status, and its list of records names what each holds without figures.
     - Reading of the README and datasheet as committed after the clean-clone CI run of e2ae8c1, whose figures they give.
   * - J1
     - The receiver's noise budget was set at tt, but at ff_hot the LNA alone gives 3.15 dB, so the stages behind it may add only 0.17 of noise factor there.
     - serious
     - The design notes give the budget by block, written before the blocks were resized (ff_hot allows 1.05 nV/rtHz behind the LNA, about 0.8 nV/rtHz at tt). The IF amplifier was rebuilt with degeneration at 1.9 mA. A rebuilt mixer halved its noise but stopped the sinker through its input and was not kept. Both stretch rows still miss.
     - cascaded_nf and rx_iip3 at every corner in the clean-clone CI run of e2ae8c1: 4.86, 4.87 and 6.48 dB; -16.41, -17.14 and -16.82 dBm.
   * - J2
     - A trim that picks the code with the least IM3 at one level brings back the fake intercept of R7, and a refused slope at the one chosen code leaves nothing to fall back on.
     - serious
     - lna_trim ranks every code by its intercept at -30 dBm, runs -36 dBm at code 000 and the three best, and keeps the best of those whose slope holds. The lower extrapolation is kept.
     - tests/test_trim.py (unequal values in both orders, a refused best-ranked code, all three refused). ``make trim-convergence`` records doc/results/trim_convergence_tt.txt: largest change 0.30 dB at reltol 1e-6 and 0.07 dB at half the step, the same chosen code.
   * - J3
     - A threshold-only attribution of the mismatch leaves out the kit's 2 nm length draw, which moves W/L of a 0.13 um device by 1.5 %.
     - serious
     - ``make sinker-sensitivity`` gives each device its own spread over four seeds with mm_ok = 1 on it alone, over every drawn parameter, and replays the samples that miss by moving the ranked devices by their drawn threshold, mobility, width and length.
     - doc/results/sinker_sensitivity.txt.
   * - J4
     - The simulated frequency of a 10.38 GHz tank moves with the time step, so a search bench and a chain with other steps would put the IF half a bin apart.
     - serious
     - Every deck that runs the VCO uses the trapezoidal rule at a fixed 0.25 ps step (gear moved the frequency 0.68 MHz on halving, the trapezoidal rule 0.18 MHz). chain_vco measures the LO in its own run, stops the transient, places the RF tone 20 MHz above half of it and resumes. The ISF impulses come from a B source on the step grid, because an independent PWL source cut the step at its corners.
     - ``make vco-step`` records doc/results/vco_step.txt: halving the step moves the frequency by 0.18 MHz at most. chain_vco at every corner in the clean-clone CI run of 5cfb998.
   * - J5
     - The tail device injects at the common-source node, so weighting its noise by the tank node's ISF counts the noise that the shaping removes, and the inductor cell's default f0 doubles a VCO inductor's Q.
     - serious
     - vco_phase_noise weights the tail path's noise by the ISF measured with impulses at the common-source node, the pair devices by the difference of their drain's and the common-source node's ISF, and the tank by the tank's ISF. Every VCO inductor has f0 = 10.38 GHz. The tail path includes the bias block's output, which showed that the reference chain's low-frequency noise set most of the phase noise (design notes).
     - tests/test_phase_noise.py (ideal tank within 1 dB of k T / (R C^2 V0^2 (2 pi f)^2) at 100 kHz, 1 MHz and 10 MHz, sign, charge and garbled waveforms). vco_phase_noise and shaping_benefit in the clean-clone CI run of 5cfb998: -105.20, -107.03 and -104.45 dBc/Hz at 1 MHz (estimates), and a shaping benefit of 2.35 dB at tt against the project's 3 dB, in signoff/pending.
   * - K1
     - A clean clone's .ci/run took 42.1 minutes and 264.7 CPU-minutes. One lna_trim took 12.5 to 13.4 minutes, and the model bench 20 to 21 minutes a corner because it ran its own trim.
     - serious
     - The bias block's 14 MOS devices made each two-tone run 1.5 times longer. The two-tone now runs at a fixed 1 ps step with its tones started in antiphase, which also removed a settling error of about 0.2 dB near the chosen code. The model bench runs at the code that benches/sinker_codes.toml records for its corner, and the project's own row sinker_code holds lna_trim's choice to it. The window still opens at 10 ns, because the gate bias network settles with 9.3 ns at ss_cold.
     - The clean clone's .ci/run of commit 4c0b059 took 16.0 minutes and 103 CPU-minutes on 8 cores, with lna_trim at 4.1 to 4.9 minutes a run and the model bench at 5.9 to 6.5 minutes a corner. ``make trim-convergence`` records the 1 ps step against 0.5 ps.
   * - K2
     - The sinker's optimum code follows M1's current: one percent more current moves it by two codes, and the misses sit at both ends of the current spread, which the kit's length draw sets.
     - serious
     - Closed in the stage that brings the sinker to every corner: M1 further below its g3 zero.
     - Planned: sinker_benefit_mismatch, and a record of the optimum code against M1's current. lna_trim prints the supply current at the chosen code.
   * - K3
     - The sinker's least current is above what the outer corners need: ss_cold keeps code 000, ff_hot chooses the end code 001, and holding M1's current does not bring the sinker back at ss_cold.
     - serious
     - Closed in the stage that brings the sinker to every corner: a sinker current that follows the need over temperature and process.
     - lna_trim at every corner prints code and benefit, against the project's own target of 3 dB at ss_cold and ff_hot.
   * - K4
     - At the chosen code the two IM3 sides cross, so any draw that tilts one side moves the trimmed figure below the target.
     - serious
     - Closed in the stage that brings the sinker to every corner: the reactance that turns the sinker's IM3 against M1's between the sides is found and corrected.
     - lna_trim prints both sides at every code. Planned: a record of the side difference at the chosen code.
   * - K5
     - The mixers' MOS draws alone spread the LNA's IM3 at the trimmed code by about 1 dB, so the mixer input takes part in the residual that the sinker leaves.
     - moderate
     - The candidate mixer was judged with lna_trim at the three corners before it was kept: its benefit fell to 0.71 dB at tt, so it was not kept, and the first-cut mixer stays. The IF amplifier is not part of the LNA's load, so the codes did not move.
     - signoff sim of lna_trim with the candidate (design notes, "Rebuilt mixer broke the sinker"); sinker_benefit, lna_iip3, sinker_code and sinker_benefit_mismatch unchanged in the clean-clone CI run of e2ae8c1.
   * - L1
     - The filter's fast start was an edge kick (two 0.1 pF capacitors from en and lo_sel into 180 kohm), so a supply ramp slower than about 60 ns never closed the bypass, and on a 1 us ramp at ss_cold the tank had not started 3 us later.
     - serious
     - A settle detector compares the tail gates with the bias diode and holds a transmission-gate bypass closed while the gates sit more than about 15 mV low, and the bypass is held closed while the VCO is off, so the start depends on levels only. Long-channel drivers turn the bypass off slowly, so its channel charge drains into the diode (design notes).
     - vco_startup from the DC state with en low and en rising in 100 ps, at every corner, printing tgate - tbias, in the clean-clone CI run of 1b31dd2. ``make vco-ramp`` records 1 us and 10 us supply ramps and en rising 10 us after a 1 us ramp at ss_cold and ff_hot (doc/results/vco_ramp.txt).
   * - L2
     - en low left the VCO running with lo_sel high, because the select inverter took lo_sel alone.
     - serious
     - The select gate is a NAND of en and lo_sel, and the tail filter empties through the closed bypass when either falls.
     - ``make standby`` runs the channel with en low and lo_sel high at every corner, and ``make enable-settle`` starts it from en with lo_sel high (doc/results/standby.txt, doc/results/enable_settle.txt).
   * - L3
     - The VCO benches fed the VCO from an ideal 400 uA source into a stand-in of the clock input and read it 25 to 32 ns after power-up, while the tail filter settles over about 10 us.
     - serious
     - Every VCO deck takes the VCO's current from the bias block, starts from the operating point with the tail filter settled and the tank kicked 5 mV off balance, and prints tgate - tbias in its window. vco_tune and chain_vco run into the divider loaded by both mixers. The phase-noise decks keep the clock-input stand-in, which vco_tune checks against the divider at every corner (stand_in_offset_mhz, stand_in_amplitude_db).
     - vco_tune, vco_phase_noise and chain_vco in the clean-clone CI run of 1b31dd2.
   * - L5
     - The VCO was never run at the crossings, its tuning range was not recorded, and at ss, 85 C and 1.08 V and at ff, 85 C and 1.08 V the tuning used the two end bands. The VCO's swing at the clock gates kept under 6 dB over the divider's need at the hot slow crossing.
     - serious
     - A band bank with a step of 3.5 to 4 % and wider varactors reaches 3 % above 10.38 GHz in band 00 where the VCO is slowest and 3 % below it in band 11 where it is fastest. The buffer runs at 1.3 mA into a 2.2 nH load with a 2 kohm de-Q resistor.
     - ``make vco-range`` (doc/results/vco_range.txt) and ``make crossings`` with vco_tune and vco_startup (doc/results/crossings.txt).
   * - L7
     - divider_iq, mixer_ifamp and mixer_vds took ideal 100 uA references, the mixer benches drove the LO at 0.15 V per side where the divider gives 0.34 to 0.53 V, and the VCO benches loaded the divider with 75 fF stand-ins and drove vtune with no source impedance.
     - serious
     - Those benches take their currents from the bias block, the mixer benches take their LO from the divider clocked by the bench LO, the VCO benches load the divider with both mixers, and vtune comes through the 10 kohm and 10 pF that the datasheet assumes for the loop filter.
     - iq_phase_error, mixer_gain, ifamp_gain, mixer_headroom, vco_startup, vco_divider_drive and the tuning rows in the clean-clone CI run of 1b31dd2.
   * - L4
     - The plan's phase-noise targets (-110 dBc/Hz at tt and a figure of merit of 185) have no row, the estimate leaves out the varactors' loss, and the tail current's low-frequency noise turns into frequency.
     - serious
     - Open for the next stage: rows at tt, the varactors' loss with a stated Q, and varactors AC-coupled where their capacitance changes least with amplitude.
     - Planned: vco_phase_noise_tt and vco_fom rows, ``make vco-pushing``.
   * - L6
     - The tank is centred on vdd, so at ff_hot each tank node swings to about 1.80 V against bulks at vss, over the kit's 1.6 V. The buffer's tuned load does the same: its output reaches 1.79 V at ff_hot in the tuning-range runs (``make vco-range``) and about 1.74 V with the bench LO exciting it while the VCO is off (``make standby``).
     - serious
     - Open for the next stage: a tank whose nodes stay inside the supply, for example a complementary pair.
     - Planned: a bench of every VCO device's largest terminal voltages and a vco_terminal_voltage row.
   * - K6
     - lna_trim held the mixers' LO still, so it trimmed against mixers that never switch.
     - serious
     - lna_trim runs the whole channel on the bench LO, plus a schematic-core row. Open.
     - sinker_benefit 2.93 dB, sinker_benefit_schematic 3.64 dB, CI run of 9a962a4
   * - D1
     - Settling times were window starts, and the LO's 42 dB image limit read as the channel's.
     - moderate
     - The datasheet says what each time measures and that mixer and IF mismatch lower the image rejection.
     - doc/results/enable_settle.txt
