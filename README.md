# giebel-rx

giebel-rx is a 5.2 GHz direct-conversion receive channel for the radio of a 5 GHz wireless microcontroller, built as hard IP in IHP SG13G2 at 1.2 V. A single-ended cascode LNA with a folded PMOS IMD sinker drives two single-balanced active mixers. A CML divide-by-2 makes the I and Q LO at 5.19 GHz from a 10.38 GHz LC VCO with tail-current shaping, or from a bench source on lo2_p and lo2_n in its test mode, and two resistively loaded differential pairs drive the 20 MHz I and Q outputs. Every device is an sg13_lv MOS or a kit resistor or capacitor. The nine inductors are lumped models with a stated Q and lie outside the drawn cores. The LNA core is drawn with the kit's PCells and signed off on its extraction, and the VCO and the other blocks are schematics.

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
 lo2_p/n (test mode) ------> divider (two CML  ----->+---------+   +---------+
 vco (10.38 GHz) --buffer--> latches)        lo_i, lo_q (5.19 GHz)
   ^ vtune, band[1:0], lo_sel
```

## Results

The figures come from the signoff runs of both configurations that `.ci/run` (`make test`) made on clean clones of main on 2026-12-24, at the specification's three corners tt, ss_cold and ff_hot, with the extracted LNA core in every bench. The sinker, LNA intercept, receiver two-tone and model rows come from the run at commit 9a962a4, whose trim bench runs the whole channel with the mixers switching, and the other rows from the run at commit 1b31dd2, which had the same circuits. The table gives the worst corner of each row. The datasheet's electrical characteristics (doc/datasheet.rst) give every figure at every corner, once, with its source and run.

| Row | Limit | Worst | Status |
|---|---|---|---|
| Conversion gain (dB) | >= 20 | 32.1 at ff_hot | met |
| S11 at 5.2 GHz (dB) | <= -8 | -12.6 at ss_cold | met |
| LNA NF (dB) | <= 4.5 | 3.09 at ff_hot | met |
| LNA IIP3 after trim, mixers switching (dBm) | >= -8 | 0.87 at ff_hot | met |
| Sinker benefit at tt, mixers switching (dB) | >= 6 | 2.93 | missed, pending |
| I/Q phase error, 20 mismatch samples (deg) | <= 3 | 0.98 at ff_hot | met |
| Total power at tt, bench LO (mW) | <= 30 | 18.6 | met |
| IF tone over its image, nominal function checks (dB) | >= 20 | 77.3 at ss_cold | met |
| LNA stability mu | >= 1 | 1.22 at ss_cold | met |
| Model against transistor conversion gain (dB) | <= 1 | 0.14 at ss_cold | met |
| Model against transistor receiver IIP3 at tt (dB), project row | <= 1.5 | 0.86 | met |
| VCO vtune margin inside 0.2 V to vdd - 0.2 V (V), project row | >= 0 | 0.248 at ff_hot | met |
| VCO at its recorded tuning, off 10.38 GHz (MHz), project row | <= 5 | 0.53 at ss_cold | met |
| VCO current at tt (mA), project row | <= 4 | 3.68 | met |
| VCO start-up from en, DC state with en low (ns), project row | <= 20 | 14.7 at ss_cold | met |
| VCO swing over the divider's least clock amplitude (dB), project row | >= 6 | 11.5 at ss_cold | met |
| VCO phase noise at 1 MHz, ISF estimate (dBc/Hz), project row | <= -104 | -107.40 at tt | met |
| Tail-current shaping benefit at tt (dB), project row | >= 3 | 2.27 | missed, pending |
| IF tone over its image on the on-chip LO (dB), project row | >= 20 | 47.8 at ss_cold | met |
| Total power on the on-chip LO at tt (mW), project row | <= 30 | 23.3 | met |
| Receiver IIP3 from the model (dBm), stretch | >= -10 | -17.14 at ff_hot | missed, gates nothing |
| Cascaded NF from the model, double sideband (dB), stretch | <= 3.5 | 6.20 at ff_hot (4.82 at tt) | missed, gates nothing |
| Sinker benefit on the schematic core at tt (dB), project row | >= 6 | 3.64 | missed, pending |
| Sinker benefit at the recorded code over 10 mismatch samples (dB), project row | >= 6 | 0.87 | missed, pending |
| M1 drain-source voltage (V), project row | >= 0.45 | 0.379 at ss_cold | missed, pending |
| Mixer headroom, bias drift, sinker code and phase, mixer and IF gains, project rows | | | met |

The verdicts of the run at 9a962a4 are SIGNOFF PASS for signoff/lna_core.toml and SIGNOFF OPEN for signoff/giebel_rx.toml, whose five failing rows stand in signoff/pending. Both planted circuit faults were caught. The whole `.ci/run` took 52.1 minutes on 8 cores (make test 3121 s, 355 CPU-minutes), far over the 30 minutes that CI aims at. Every two-tone run of the trim is now a run of the whole channel over 110 ns (about 1.5 CPU-minutes alone, against seconds for the LNA with held mixers), and the three corners, the schematic core and the ten mismatch samples take about 50 of them. The run at 1b31dd2, before that change, took 21.7 minutes (157 CPU-minutes).

The receiver misses both stretch goals. The IF amplifier sets about three quarters of the receiver's IM3 and the mixer's noise sets most of the noise figure behind the LNA's gain. The IF amplifier was rebuilt with degeneration, which raised the receiver IIP3 by 1.0 to 3.2 dB, and a lower-noise mixer was tried and not kept, because its input stopped the sinker from working (datasheet, "Receiver intercept and noise budget"; design notes, "Mixer and IF amplifier").

Design runs outside CI are recorded under doc/results/, each file naming its generator:

| Record | Make target | Result |
|---|---|---|
| doc/results/sinker_mismatch.txt | `make sinker-mismatch` | lna_trim over 10 fixed-seed mismatch samples at tt, each sample's code, benefit and supply current |
| doc/results/trim_convergence_tt.txt | `make trim-convergence` | the trim at the design's reltol and step, at reltol 1e-6 and at half the step |
| doc/results/sinker_sensitivity.txt | `make sinker-sensitivity` | each device's share of the sinker's spread over mismatch at tt, and replays of the two missed samples: M1's current, through the bias mirror, M1 and its replica, moves the optimum |
| doc/results/iip3_sweep_tt.txt | `make iip3-sweep` | IM3 against level, -42 to -21 dBm per tone, codes 000 and 011, both sides, with the simulation floor |
| doc/results/divider_startup.txt | `make divider-startup` | divider_iq from the supply ramp with no initial condition, nominal and 20 samples at each corner |
| doc/results/crossings.txt | `make crossings` | the shortest bench of each block at ss 85 C 1.08 V, ff 85 C 1.08 V, ss with bcs passives and ff with wcs passives |
| doc/results/im3_contributors.txt | `make im3-contributors` | each device's share of the LNA's IM3, with runs that hold one part linear at a time (schematic core with an earlier sinker DAC, first-cut 80 fF load) |
| doc/results/g3_sweep.txt | `make g3` | M1's g3 at its bias, positive at the three corners |
| doc/results/standby.txt | `make standby` | supply current with en low at the three corners, the reference current aside, on the bench LO and with lo_sel high |
| doc/results/enable_settle.txt | `make enable-settle` | time from en rising to a settled IF and to settled bias nodes, on the bench LO and on the VCO |
| doc/results/model_im3_tt.txt | `make model-im3` | receiver IM3 against level from the model, sinker trimmed and off |
| doc/results/model_if_fault_tt.txt | `make model-if-fault` | the model bench at tt on the tracked sources and on a copy with the IF amplifier fault applied, a0 and the model's conversion gain side by side |
| doc/results/model_cg_frequency_tt.txt | `make model-cg-frequency` | conversion gain against RF frequency from the model, 5.10 to 5.30 GHz |
| doc/results/mixer_vds.txt | `make mixer-vds` | the mixer transconductor's Vds less Vdsat at the LO crossing |
| doc/results/divider_sensitivity.txt | `make divider-sensitivity` | the divider's least clock amplitude at 10.38 GHz at the corners and crossings, by bisection of the bench LO |
| doc/results/vco_step.txt | `make vco-step` | the VCO's frequency at the 0.25 ps step and at half of it, at the recorded tuning |
| doc/results/vco_range.txt | `make vco-range` | the VCO's frequency at both ends of vtune in every band at the corners and crossings, the room left at both ends of the bank, and the drive into the divider |
| doc/results/vco_ramp.txt | `make vco-ramp` | the VCO's start from 1 us and 10 us supply ramps and from en rising 10 us after the supply, at ss_cold and ff_hot |
| doc/results/lo_mode.txt | `make lo-mode` | the IF tone through a change from the bench LO to the VCO and back, with the channel running |

The plots under doc/plots/ are the S11 curve (`make s11`), the IF tone spectrum of the chain (`make if-tone`), the LNA's IM3 against level with the sinker off and trimmed (`make iip3-sweep`, made with the mixers' LO held and not rerun), the layout of the core (`make layout-plot`), and, from the model with coefficients of the extracted core at tt, the conversion gain against RF frequency (`make model-cg-frequency`) and the receiver's IM3 against level with the sinker trimmed and off (`make model-im3`), and the VCO's phase noise estimate against offset with and without its tail capacitor and its tail current over one period (`make phase-noise-plot`). The first three come from transistor runs at tt on the extracted core. doc/datasheet.rst is the datasheet, with every figure's source and run.

![S11](doc/plots/s11.png)

![IF tone spectrum](doc/plots/if_tone.png)

![IM3 against level](doc/plots/iip3_sweep.png)

![LNA core layout](doc/plots/lna_core_layout.png)

![Conversion gain against RF frequency](doc/plots/cg_vs_frequency.png)

![Receiver IM3 against level](doc/plots/model_im3.png)

![VCO phase noise estimate](doc/plots/phase_noise.png)

![VCO tail current](doc/plots/vco_tail_current.png)

## Open items

The file `signoff/pending` lists every row and part that is not met or not built, and `make test` prints it before the sign-off runs. Every part of the specification is built. The specification's row sinker_benefit is open. lna_trim runs the whole channel with both mixers switching on the divider, as they do while the channel receives, and there the sinker gains 2.93 dB at tt on the extracted core and 3.64 dB on the schematic core (the project's row sinker_benefit_schematic) against 6 dB. The switching mixers put IM3 onto lna_out that the sinker, which acts at the cascode node, cannot cancel, and three recorded changes to the mixer input missed 6 dB (design notes, "Mixer input attempts against the switching mixers"). sinker_benefit_mismatch runs each of its ten samples at the recorded code against code 000 and misses with the nominal row. shaping_benefit is missed against 3 dB, because the VCO's tail path still sets most of its phase noise through low-frequency noise that the tail capacitor does not shunt (design notes, "Reference chain set the phase noise"). lna_headroom is missed at ss_cold, where M1 keeps 0.379 V of Vds against 0.45 V, because a wider cascode device that raises node x stops the sinker from cancelling. These rows carry three or more recorded attempts. The VCO core is not drawn, so the locked row vco_reach of its configuration is pending too.

The VCO's tank is centred on vdd, so at ff_hot its nodes and the buffer's tuned output swing above the kit's 1.6 V limit against the bulks at vss (about 1.80 V and 1.79 V), and no bench checks the terminal voltages yet. The phase noise at tt is short of the plan's -110 dBc/Hz. Both belong to the next stage of the VCO. With the bench LO running and en low, the divider's floating clock bias lets it draw 111 uA at tt (design notes, "Divider drawn on by the bench LO with en low"). The model records under doc/results/ (model_im3_tt, model_cg_frequency_tt, model_if_fault_tt) and the phase-noise plots under doc/plots/ come from designs before this stage and were not rerun. The sinker records (sinker_mismatch, sinker_sensitivity, trim_convergence_tt, iip3_sweep_tt and its plot, im3_contributors) were made on the earlier trim bench, with the mixers' LO held at a DC level, and were not rerun. `make sinker-mismatch` and `make sinker-sensitivity` do not run on the new bench yet: the first reads a search that mismatch samples no longer make, and the second fills the earlier bench's template. The stretch rows rx_iip3 and cascaded_nf miss their goals and gate nothing. The design notes record what was tried on the mixer and IF amplifier and which block sets each figure.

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

`make channel CORNER=ss_cold` runs another corner. `make s11`, `make if-tone`, `make iip3-sweep` and `make layout-plot` write the plots under `doc/plots/`. `make sinker-mismatch`, `make sinker-sensitivity`, `make trim-convergence`, `make divider-startup`, `make crossings`, `make im3-contributors`, `make g3`, `make mixer-vds`, `make standby`, `make enable-settle`, `make model-im3`, `make model-cg-frequency`, `make model-if-fault`, `make divider-sensitivity`, `make vco-step`, `make vco-range`, `make vco-ramp` and `make lo-mode` repeat the recorded design runs under `doc/results/`, and `make phase-noise-plot` redraws the VCO's plots. The model records run the model bench at tt for the model's coefficients (about 12 minutes) and then sweep the model. `make sinker-sensitivity` takes about 100 CPU-minutes on three ngspice runs at a time, and `python3 scripts/sinker_sensitivity.py --workers N` runs N at a time.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |
| rf_in | input | RF from a 50 ohm port, DC-blocked inside |
| lo2_p, lo2_n | input | 10.38 GHz differential test LO, used with lo_sel low and left open with lo_sel high, AC-coupled inside and biased on chip |
| if_i_p, if_i_n, if_q_p, if_q_n | output | 20 MHz IF, each pair loaded by 10 kohm in parallel with 1 pF |
| ibias | input | 100 uA reference current sourced into the pin |
| en | input | 1 turns the channel on, 0 turns every bias current off |
| sink2, sink1, sink0 | input | sinker bias code, 000 turns the sinker off |
| vtune | input | VCO tuning voltage, 0.2 V to vdd - 0.2 V, from a loop filter outside the IP |
| band1, band0 | input | VCO coarse band, 00 the highest |
| lo_sel | input | 1 runs the VCO into the divider, 0 turns the VCO off and takes lo2_p and lo2_n |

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
