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
             |  x -Cc- sink -Lsk1- tap (M3) -Lsk2- vdd |   lna_out ^ lo_i
             +-----------------------------+        +---------+   +---------+
                                                    | mixer Q |-->| ifamp Q |--> if_q_p/n
 lo2_p/n (10.38 GHz) --> divider (two CML latches) ->+---------+   +---------+
                                        lo_i, lo_q (5.19 GHz)
```

## Results

Every figure below comes from the signoff run of both configurations that @RUN@, at the three corners of the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). The LNA core in every bench is its extraction (the drawn layout, extracted by Magic, with its fingers merged back into multi-finger devices); every other block is schematic with estimated wire loads. The gain, S11 and NF benches run at sinker code 111. The intercept rows use two tones 100 MHz apart (5.15 and 5.25 GHz) at -36 and -30 dBm available power per tone from the 50 ohm port, and lna_trim picks one sinker code per corner.

@TABLE@

The sinker rows judge the extracted core, which is stricter than the schematic that the specification names for the sinker benefit. At ss_cold every sinker code lowers the intercept, because the smallest code already over-cancels there, so the trim keeps code 000. signoff/lna_core.toml, of kind analog, runs on the drawn core alone: @CORE@

Design runs outside CI are recorded under doc/results/, each file naming its generator:

| Record | Make target | Result |
|---|---|---|
@RECORDS@

The plots under doc/plots/ are the S11 curve (`make s11`), the IF tone spectrum of the chain (`make if-tone`), IM3 against level with the sinker off and trimmed (`make iip3-sweep`) and the layout of the core (`make layout-plot`), each from a run at tt on the extracted core.

![S11](doc/plots/s11.png)

![IF tone spectrum](doc/plots/if_tone.png)

![IM3 against level](doc/plots/iip3_sweep.png)

![LNA core layout](doc/plots/lna_core_layout.png)

## Open items

The file `signoff/pending` lists every row and part that is not met or not built, and `make test` prints it before the sign-off runs. The sinker_benefit_mismatch row is missed in one of its ten samples (its worst figure is in the pending row). Not built yet: the timed real-number model and its bench (model_agreement, and the stretch rows rx_iip3 and cascaded_nf), the rows on the mixer and IF amplifier gains, the two planted circuit faults, and the datasheet.

## Getting started

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with the kit's PCells, Python 3 with NumPy, pytest and Matplotlib, GNU make, and the sign-off command `signoff`. The project judges every figure with `signoff`, and only its verdict SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Build the layout of the LNA core and its merged extraction, which every bench simulates:

```
make layout extract
```

Run the whole channel at the typical corner:

```
make channel
```

Run the measurement tests, the layout and extraction, and both sign-off configurations, as CI does:

```
make test
```

`make channel CORNER=ss_cold` runs another corner. `make s11`, `make if-tone`, `make iip3-sweep` and `make layout-plot` write the plots under `doc/plots/`. `make sinker-mismatch`, `make trim-convergence`, `make divider-startup`, `make crossings`, `make im3-contributors`, `make g3` and `make mixer-vds` repeat the recorded design runs under `doc/results/`.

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
| tests/ | tests of the measurement and netlist code, with their inputs in tests/cases/, and the planted layout fault in tests/faults/ |
| layout/ | the KLayout script that draws the LNA core |
| scripts/ | plot, extraction and design-run scripts behind the make targets |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design notes, plots and recorded results |
