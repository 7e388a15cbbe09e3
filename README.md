# LOFEM

LOFEM is a receiver front-end IP for a UWB radio on IHP SG13G2. It takes a single-ended 50 Ω input from 3.1 to 8 GHz to a differential 264 MHz low-IF port from one 1.2 V supply. A staggered two-stage LNA with a dual-resonance input match drives a common-gate/common-source active balun, a double-balanced Gilbert mixer with common-mode feedback and a source-follower IF buffer. A mirror bias generator fed from a 50 µA bench reference sets every block.

```
                  Lg                 d2            rfp/rfn             ifp/ifn
  rf_in ---+---[coil]--- lna ---------- balun ========== mixer ========== ifbuf ====> if_p, if_n
   50 Ω    |         ML1+cas > ML3 > ML2  CG / CS       Gm, quad          SF x 2       0.5 pF each
         [L1]          [Ls] [LL1] [LL2]                 |  |   cmfb
           |                                          lo_p lo_n (50 Ω each)
          vss        iref -> bias -> gate biases and mirror currents of every block
```

## Status and results

The whole chain exists as first-cut schematics and converts at every corner. `signoff run` ends in SIGNOFF OPEN: the LNA noise figure at ss_hot and the balun gain mismatch are still missed, the behavioural model is not built, and the balun and mixer are not drawn yet. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

Each figure below comes from `signoff run signoff/lofem.toml` (the `make test` target), on the schematic. No figure comes from an extracted layout or from the model yet. The balun rows give the worst of 16 mismatch samples at each corner.

| row | bench | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| conversion gain, 3432 MHz (dB) | conv_3432 | ≥ 16 | 22.53 | 23.46 | 19.66 | 23.41 |
| conversion gain, 5544 MHz (dB) | conv_5544 | ≥ 16 | 26.84 | 26.87 | 23.27 | 27.70 |
| conversion gain, 7128 MHz (dB) | conv_7128 | ≥ 16 | 24.73 | 24.97 | 20.75 | 25.69 |
| conversion gain, 7920 MHz (dB) | conv_7920 | ≥ 16 | 22.88 | 22.92 | 18.62 | 23.90 |
| worst S11, 3.1 to 8 GHz (dB) | sparam | ≤ −9 | −11.23 | −11.95 | −11.16 | −11.71 |
| worst LNA NF, 3.1 to 8 GHz (dB) | lna_noise | ≤ 5 | 4.79 | 4.32 | **5.93** | 3.84 |
| balun gain mismatch (dB) | balun_ac | ≤ 0.6 | **0.66** | **0.86** | **0.69** | **0.82** |
| balun phase error (°) | balun_ac | ≤ 5 | 1.84 | 1.26 | 1.75 | 1.92 |
| compression, −45 to −25 dBm (dB) | compress | ≤ 1 | 0.51 | 0.57 | 0.38 | 0.40 |
| CMFB phase margin (°) | cmfb_loop | ≥ 50 | 74.5 | 71.0 | 73.2 | 76.4 |
| supply power (mW) | supply | ≤ 26, tt only | 13.01 | | | |

Bold figures miss their limit. The NF at ss_hot peaks at 8 GHz, where the stage-1 cascode is the largest contributor (`doc/notes/lna-nf-ss-hot.md`). The balun's gain ratio follows the M4-to-sink current ratio, which moves with vdd now that M4 has no cascode (`doc/notes/balun-current-ratio-drift.md`, row R17 of `doc/design_review.rst`).

The supply bench also gives each block's current at tt, against the budget of the plan:

| block | LNA | balun | mixer and CMFB | IF buffer | bias |
|---|---|---|---|---|---|
| current (mA) | 6.70 | 1.99 | 1.08 | 0.79 | 0.29 |
| budget (mA) | 7.0 | 2.0 | 1.0 | 0.8 | 0.3 |

The bias figure includes the 50 µA reference. `bias_op` prints every branch of the bias generator. Its worst branch is 1.4% off its current at tt, 7.3% at ss_cold, 5.4% at ss_hot and 4.9% at ff_cold (`signoff sim signoff/lofem.toml bias_op --corner CORNER`, schematic). CI does not run it yet, since no row reads it.

Two cells depart from the plan, and `doc/design_review.rst` keeps their review. The IF buffer is a PMOS source follower in its own n-well, because an NMOS follower at 0.4 mA a side could not reach the −1.5 dB budget into 0.5 pF. Driven through a copy of the mixer's rppd load, it gives −1.13 dB at tt, −1.11 dB at ss_cold, −1.18 dB at ss_hot and −1.11 dB at ff_cold (`signoff sim signoff/lofem.toml ifbuf_ac --corner CORNER`, schematic). The balun's M4 has no cascode, because the cascode node lagged the CS path by 10° at 3.1 GHz and 25° at 8 GHz.

## Top-level ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| iref | input | 50 µA reference current, sourced from vdd by the system |
| rf_in | input | single-ended RF, 50 Ω |
| lo_p, lo_n | input | differential LO, 0 dBm from 2 × 50 Ω, 264 MHz above the RF, no on-chip termination |
| if_p, if_n | output | differential IF, loaded by 0.5 pF a side, resting at 0.54 V (ff_cold) to 0.66 V (ss_cold) |

## Layout of the repository

Leaf cells are xschem schematics in `xschem/`, netlisted as subcircuits into `build/xschem/`. The top level `spice/lofem.spice` holds two subcircuits. `lofem_core` places the leaves and the five coils, with each block's supply, the two ends of the CMFB loop and the LO bias lines on pins of their own, so that the supply and loop benches can reach them. `lofem` is the IP itself, which joins those pins with wires. The coil model `spice/coil.spice` holds each coil's Q exactly at 3.1 and 8 GHz with a series and a shunt resistor.

Benches are plain ngspice decks in `benches/`, and `signoff/lofem.toml` lists them. Each includes the top level itself, so that signoff finds the leaf cells it must supply. `lofem/spectrum.py` measures the conversion gain from a coherent transient record and refuses a record whose largest line at rf_in is not the RF at its available level, or whose LO line at rf_in is within 20 dB of it, so a bench with LO and RF swapped cannot report a gain. `lofem/compression.py` takes two such records at −45 and −25 dBm. The planted circuit fault is `tests/faults/crossed_lo.patch`, an LO pair crossed on one side of the quad, which `function_tt` must catch. Design notes are in `doc/notes/` and the review table in `doc/design_review.rst`.

## Building and testing

The project needs xschem, ngspice, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so it is not a sign-off. One bench runs at one corner with `signoff sim signoff/lofem.toml BENCH --corner tt`.

```
make            # netlist the schematics and print the chain's gain at 7128 MHz, typical corner
make test       # pytest, then signoff run on every configuration in signoff/
make crossings  # each block's shortest testbench at the crossing corners, into doc/crossings.md
.ci/run         # what CI runs: installs pytest and NumPy, then make test
```
