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

RESULTS_TABLE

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
