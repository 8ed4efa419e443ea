# giebel-rx

giebel-rx is a 5.2 GHz direct-conversion receive channel for the radio of a 5 GHz wireless microcontroller, built as hard IP in IHP SG13G2 at 1.2 V. A single-ended cascode LNA with a folded PMOS IMD sinker drives two single-balanced active mixers. A CML divide-by-2 makes the I and Q LO at 5.19 GHz from a 10.38 GHz source, and two resistively loaded differential pairs drive the 20 MHz I and Q outputs. Every device is an sg13_lv MOS or a kit resistor or capacitor. The five inductors are lumped models with a stated Q and lie outside the LNA core, which is drawn with the kit's PCells and signed off on its extraction.

```
              ibias   en   sink[2:0]
                |      |      |
             +--v------v------v---+
             |        bias        |--- 100 uA into every block
             +---------+----------+
                       |
 rf_in --Lg--+---------v-------------------+        +---------+   +---------+
  (50 ohm)   |  lna_core                   |        | mixer I |-->| ifamp I |--> if_i_p/n
             |  M1 (Ls) -> x -> M2 -> out -+--Ld----+---------+   +---------+
             |  x -Cc- M3 on the Lsk tap -> vdd     |   lna_out ^ lo_i
             +-----------------------------+        +---------+   +---------+
                                                    | mixer Q |-->| ifamp Q |--> if_q_p/n
 lo2_p/n (10.38 GHz) --> divider (two CML latches) ->+---------+   +---------+
                                        lo_i, lo_q (5.19 GHz)
```

## Results

Every figure below comes from the signoff run of both configurations that `.ci/run` (`make test`) made on a clean clone of main at commit 4c0b059 on 2026-12-23, at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). The LNA core in every bench is its extraction (the drawn layout, extracted by Magic, with its fingers merged back into multi-finger devices), and every other block is schematic with estimated wire loads. The LNA benches take their currents from the bias block. The gain, S11 and NF benches run at sinker code 111. The intercept rows use two tones 100 MHz apart (5.15 and 5.25 GHz) at -36 and -30 dBm available power per tone from the 50 ohm port, and lna_trim picks one sinker code per corner. doc/datasheet.rst gives every figure with its source and run, and this table summarises it.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | LNA core |
|---|---|---|---|---|---|---|
| Conversion gain, 5.21 GHz incident to 20 MHz I (dB) | >= 20 | 34.2 | 35.1 | 32.0 | chain | extracted |
| S11 at 5.2 GHz (dB) | <= -8 | -26.9 | -12.6 | -12.8 | lna_ac | extracted |
| LNA gain, lna_out over incident voltage, code 111 (dB) | | 15.5 | 14.9 | 15.3 | lna_ac | extracted |
| LNA NF, .noise estimate, code 111 (dB) | <= 4.5 | 2.55 | 2.17 | 3.09 | lna_noise | extracted |
| LNA IIP3 after trim, -36 and -30 dBm per tone (dBm) | >= -8 | 6.39 | 0.09 | 7.57 | lna_trim | extracted |
| Chosen sinker code, as recorded in benches/sinker_codes.toml | | 011 | 000 | 001 | lna_trim | extracted |
| LNA IIP3 with the sinker off, code 000 (dBm) | | -1.63 | 0.09 | 0.91 | lna_trim | extracted |
| Sinker benefit, IIP3 at the chosen code less code 000 (dB) | >= 6 at tt | 8.01 | 0.00 | 6.66 | lna_trim | extracted |
| Sinker benefit, worst of 10 mismatch samples (dB) | >= 6 | 4.23 (missed) | | | lna_trim | extracted |
| M1 drain-source voltage at the chosen code (V) | >= 0.45 | 0.546 | 0.379 (missed) | 0.712 | lna_trim | extracted |
| Sinker source phase error, 5.05 to 5.35 GHz (deg) | <= 14.5 | 7.16 | 7.42 | 7.52 | lna_trim | extracted |
| I/Q phase error, worst of 20 mismatch samples (deg) | <= 3 | 0.86 | 0.85 | 0.87 | divider_iq | not used |
| Total power, bench reference included (mW) | <= 30 | 15.9 | | | chain | extracted |
| Weaker two-tone IF tone over its image in I+jQ, nominal (dB) | >= 20 | 90.7 | | | two_tone | extracted |
| 20 MHz tone over its image from power-up, nominal (dB) | >= 20 | 91.5 | 84.4 | 87.2 | chain | extracted |
| Least stability factor mu, 0.1 to 20 GHz | >= 1 | 1.27 | 1.22 | 1.32 | lna_ac | extracted |
| Mixer gain, IF over the transconductor gate, bench LO (dB) | >= 4 | 6.86 | 8.50 | 4.95 | mixer_ifamp | not used |
| IF amplifier gain into 10 kohm and 1 pF (dB) | >= 10 | 12.09 | 13.78 | 10.67 | mixer_ifamp | not used |
| Mixer transconductor Vds above Vdsat at the LO crossing (V) | >= 0.1 | 0.30 | 0.15 | 0.45 | mixer_vds | not used |
| Largest bias drift across the chain window (mV) | <= 1 | 0.002 | 0.017 | 0.003 | chain | extracted |
| Model less transistor chain conversion gain, magnitude (dB) | <= 1 | 0.10 | 0.16 | 0.03 | model | extracted |
| Receiver IIP3 from the model, stretch row (dBm) | >= -10 | -18.79 | -20.35 | -17.82 | model | extracted |
| Cascaded NF from the model, double sideband .noise estimate, stretch row (dB) | <= 3.5 | 4.77 | 5.05 | 6.20 | model | extracted |

Eight rows are the project's own, added for the cases in the design review: the sinker benefit over mismatch, M1's drain-source voltage, the recorded sinker code, the sinker source phase, the mixer headroom, the bias drift and the mixer and IF amplifier gains. The sinker_code row holds lna_trim's choice at each corner to the code that benches/sinker_codes.toml records, which the model bench runs at. The benefit at ss_cold and ff_hot is printed but judged only at tt. The two sideband rows come from runs without mismatch and are function checks. The model rows come from the model bench, which makes its own block runs at each corner and its own transistor chain at the recorded code. The two stretch rows are printed and gate nothing, and both miss, because the mixer and IF amplifier set the receiver's intercept and their noise behind 15 dB of LNA gain sets its noise figure.

The sign-off verdicts of that run are SIGNOFF PASS for signoff/lna_core.toml and SIGNOFF OPEN for signoff/giebel_rx.toml, whose two failing rows, sinker_benefit_mismatch and lna_headroom, stand in signoff/pending. Both planted circuit faults were caught: halving the IF amplifier's load resistors fails ifamp_gain, and entering Ls as 7 nH fails s11. The run took 16.0 minutes on 8 cores (make test 956 s, 103 CPU-minutes). lna_trim takes 4 to 5 minutes at a corner and in each of its ten mismatch samples, and the model bench about 6 minutes at a corner.

The sinker rows judge the extracted core, which is stricter than the schematic that the specification names for the sinker benefit. At ss_cold every sinker code lowers the intercept, because M1's own IM3 turns there and the cascode device carries the largest share, so the trim keeps code 000 (design review, F3 and H2). signoff/lna_core.toml, of kind analog, runs on the drawn core alone. The kit's DRC deck finds no violation, LVS matches 25 devices and 12 ports after parallel fingers are merged and shorted dummies dropped, the core is 8987 um2 with 318 fF of extracted wiring, the planted layout fault (one gate strap drawn across M1 and its bias replica) fails LVS, and its s11 row is met at every corner, with the same figures as in the table.

Design runs outside CI are recorded under doc/results/, each file naming its generator:

| Record | Make target | Result |
|---|---|---|
| doc/results/sinker_mismatch.txt | `make sinker-mismatch` | lna_trim over 10 fixed-seed mismatch samples at tt, each sample's code, benefit and supply current: 8 of 10 meet 6 dB, worst 4.23 dB (sample 5, code 001), and the chosen code falls as M1's current rises |
| doc/results/trim_convergence_tt.txt | `make trim-convergence` | the trim at the design's reltol 1e-5 and 1 ps step, at reltol 1e-6 and at a 0.5 ps step: largest change 0.30 and 0.07 dB, code 011 in all three |
| doc/results/sinker_sensitivity.txt | `make sinker-sensitivity` | each device's share of the sinker's spread over mismatch at tt, and replays of the two missed samples: M1's current, through the bias mirror, M1 and its replica, moves the optimum |
| doc/results/iip3_sweep_tt.txt | `make iip3-sweep` | IM3 against level, -42 to -21 dBm per tone, codes 000 and 011, both sides, with the simulation floor |
| doc/results/divider_startup.txt | `make divider-startup` | divider_iq from the supply ramp with no initial condition, nominal and 20 samples at each corner: all 63 runs divide |
| doc/results/crossings.txt | `make crossings` | the shortest bench of each block at ss 85 C 1.08 V, ff 85 C 1.08 V, ss with bcs passives and ff with wcs passives: no row missed |
| doc/results/im3_contributors.txt | `make im3-contributors` | each device's share of the LNA's IM3, with runs that hold one part linear at a time (schematic core with an earlier sinker DAC, first-cut 80 fF load) |
| doc/results/g3_sweep.txt | `make g3` | M1's g3 at its bias, positive at the three corners |
| doc/results/standby.txt | `make standby` | supply current with en low: 0.40, 0.003 and 14.4 uA at tt, ss_cold and ff_hot (DC), the reference current aside |
| doc/results/enable_settle.txt | `make enable-settle` | from en rising to an IF within 1 %: 40, 45 and 35 ns; every bias node within 1 mV after 49, 68 and 40 ns |
| doc/results/model_im3_tt.txt | `make model-im3` | receiver IM3 against level from the model, sinker trimmed and off: receiver IIP3 -18.8 dBm either way, set by the mixer and IF amplifier |
| doc/results/model_cg_frequency_tt.txt | `make model-cg-frequency` | conversion gain against RF frequency from the model, 5.10 to 5.30 GHz: 27.6 to 34.4 dB |
| doc/results/mixer_vds.txt | `make mixer-vds` | the mixer transconductor's Vds less Vdsat at the LO crossing |

The plots under doc/plots/ are the S11 curve (`make s11`), the IF tone spectrum of the chain (`make if-tone`), the LNA's IM3 against level with the sinker off and trimmed (`make iip3-sweep`), the layout of the core (`make layout-plot`), and, from the model with coefficients of the extracted core at tt, the conversion gain against RF frequency (`make model-cg-frequency`) and the receiver's IM3 against level with the sinker trimmed and off (`make model-im3`). The first three come from transistor runs at tt on the extracted core. doc/datasheet.rst is the datasheet, with every figure's source and run.

![S11](doc/plots/s11.png)

![IF tone spectrum](doc/plots/if_tone.png)

![IM3 against level](doc/plots/iip3_sweep.png)

![LNA core layout](doc/plots/lna_core_layout.png)

![Conversion gain against RF frequency](doc/plots/cg_vs_frequency.png)

![Receiver IM3 against level](doc/plots/model_im3.png)

## Open items

The file `signoff/pending` lists every row and part that is not met or not built, and `make test` prints it before the sign-off runs. Every part of the specification is built. Two rows of the project's own are open. sinker_benefit_mismatch is missed in two of its ten samples, worst 4.23 dB against 6 dB, because the sinker's optimum code follows M1's current and the spread of that current reaches both ends of the DAC (design notes, "Device shares leave most of the spread unexplained"). lna_headroom is missed at ss_cold, where M1 keeps 0.379 V of Vds against 0.45 V, because a wider cascode device that raises node x stops the sinker from cancelling. Both rows carry three recorded attempts, and a later stage of the sinker work takes them up. The stretch rows rx_iip3 and cascaded_nf miss their goals and gate nothing.

## Getting started

On a fresh clone, `make channel` and `make test` first build the layout of the LNA core and the merged extraction that they simulate, so they need no other set-up step.

You need ngspice 45, Icarus Verilog 12 or later, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with the kit's PCells, Python 3 with NumPy, pytest and Matplotlib, GNU make, and the sign-off command `signoff`. The project judges every figure with `signoff`, and only its verdict SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Run the whole channel at the typical corner:

```
make channel
```

Run the measurement tests, the layout and extraction, and both sign-off configurations, as CI does:

```
make test
```

`make channel CORNER=ss_cold` runs another corner. `make s11`, `make if-tone`, `make iip3-sweep` and `make layout-plot` write the plots under `doc/plots/`. `make sinker-mismatch`, `make sinker-sensitivity`, `make trim-convergence`, `make divider-startup`, `make crossings`, `make im3-contributors`, `make g3`, `make mixer-vds`, `make standby`, `make enable-settle`, `make model-im3` and `make model-cg-frequency` repeat the recorded design runs under `doc/results/`. The last two run the model bench at tt once for the model's coefficients (about 6 minutes) and then sweep the model. `make sinker-sensitivity` takes about 100 CPU-minutes on three ngspice runs at a time, and `python3 scripts/sinker_sensitivity.py --workers N` runs N at a time.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| rf_in | input | RF from a 50 ohm port, DC-blocked inside |
| lo2_p, lo2_n | input | 10.38 GHz differential LO, AC-coupled inside and biased on chip |
| if_i_p, if_i_n, if_q_p, if_q_n | output | 20 MHz IF, each pair loaded by 10 kohm in parallel with 1 pF |
| ibias | input | 100 uA reference current sourced into the pin |
| en | input | 1 turns the channel on, 0 turns every bias current off |
| sink2, sink1, sink0 | input | sinker bias code, 000 turns the sinker off |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit per block, hand-written SPICE |
| benches/ | ngspice testbenches and their post-processing |
| model/ | the timed real-number SystemVerilog model of the chain, one module per block |
| measure/ | FFT, intercept, sideband and noise figure code, the model's coefficient fits and its driver |
| tests/ | tests of the measurement, model and netlist code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | the KLayout script that draws the LNA core |
| scripts/ | plot, extraction and design-run scripts behind the make targets |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, plots and recorded results |
