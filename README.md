# giebel-rx

giebel-rx is a 5.2 GHz direct-conversion receive channel for the radio of a 5 GHz wireless microcontroller, built as hard IP in IHP SG13G2 at 1.2 V. A single-ended cascode LNA with a folded PMOS IMD sinker drives two single-balanced active mixers. A CML divide-by-2 makes the I and Q LO at 5.19 GHz from a 10.38 GHz source, and two resistively loaded differential pairs drive the 20 MHz I and Q outputs. Every device is an sg13_lv MOS or a kit resistor or capacitor. The four inductors are lumped models with a stated Q and lie outside the LNA core.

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
             |        x -Cc- sinker M3 -Lsk-> vdd   |   lna_out ^ lo_i
             +-----------------------------+        +---------+   +---------+
                                                    | mixer Q |-->| ifamp Q |--> if_q_p/n
 lo2_p/n (10.38 GHz) --> divider (two CML latches) ->+---------+   +---------+
                                        lo_i, lo_q (5.19 GHz)
```

## Results

Every figure below comes from one `signoff run signoff/giebel_rx.toml` on schematic transistors with estimated wire loads (no layout is drawn yet), at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). The gain, S11 and NF benches run at sinker code 111. The sign-off verdict of that run is SIGNOFF OPEN, because the model row is not built yet.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, 5.21 GHz incident to 20 MHz I (dB) | >= 20 | 34.5 | 35.3 | 32.3 | chain |
| S11 at 5.2 GHz (dB) | <= -8 | -13.9 | -10.1 | -10.2 | lna_ac |
| LNA gain, lna_out over incident voltage (dB) | | 16.9 | 16.8 | 16.2 | lna_ac |
| LNA NF, .noise estimate (dB) | <= 4.5 | 2.44 | 2.01 | 3.05 | lna_noise |
| LNA IIP3 after trim (dBm) | >= -8 | 4.43 | 2.24 | 5.74 | lna_trim |
| Chosen sinker code | | 100 | 000 | 111 | lna_trim |
| Sinker benefit, IIP3 at the chosen code less code 000 (dB) | >= 6 | 6.21 | | | lna_trim |
| I/Q phase error, worst of 20 mismatch samples (deg) | <= 3 | 0.80 | 0.88 | 0.94 | divider_iq |
| Total power, bench reference included (mW) | <= 30 | 15.0 | | | chain |
| Weaker two-tone IF tone over its image in I+jQ (dB) | >= 20 | 107 | | | two_tone |
| 20 MHz tone over its image from power-up (dB) | >= 20 | 115 | 95.5 | 118 | chain |
| Least stability factor mu, 0.1 to 20 GHz | >= 1 | 1.26 | 1.21 | 1.32 | lna_ac |
| Mixer transconductor Vds above Vdsat at the LO crossing (V) | >= 0.1 | 0.30 | 0.15 | 0.45 | mixer_vds |
| Largest bias drift across the chain window (mV) | <= 1 | 0.002 | 0.035 | 0.003 | chain |
| Sinker source phase error, 5.05 to 5.35 GHz (deg) | <= 14.5 | 6.37 | 4.87 | 7.77 | lna_trim |
| Model agreement, receiver IIP3 and cascaded NF | | not built | | | model |

The last three measured rows are the project's own, added for the cases in the design review. At ss_cold the sinker makes IIP3 worse at every code, so the trim keeps it off there. The plots under doc/plots/ (IF tone spectrum, S11 and the sinker comparison) come from `signoff sim` runs at tt made by `make if-tone`, `make s11` and `make sinker`.

![IF tone spectrum](doc/plots/if_tone.png)

![S11](doc/plots/s11.png)

![Sinker on and off](doc/plots/sinker.png)

## Open items

The file `signoff/pending` lists every row and part that is not met or not built. `make test` prints it before the sign-off run. Not built yet: the timed real-number model and its bench (model_agreement, and the stretch rows rx_iip3 and cascaded_nf), the drawn LNA core with its DRC, LVS and extracted benches and its own configuration of kind analog, the planted faults, the datasheet, and the corner crossings run.

## Getting started

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib, GNU make, and the sign-off command `signoff`. The project judges every figure with `signoff`, and only its verdict SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Run the whole channel at the typical corner:

```
make channel
```

Run the measurement tests and the whole sign-off, as CI does:

```
make test
```

`make channel CORNER=ss_cold` runs another corner. `make if-tone`, `make s11` and `make sinker` write the datasheet plots under `doc/plots/`. `make g3` and `make mixer-vds` repeat the design runs whose results are kept under `doc/results/`.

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
| measure/ | FFT, intercept, sideband and noise figure code |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| scripts/ | plot and design-run scripts behind the make targets |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, plots and recorded results |
