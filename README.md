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

The whole chain converts at every corner, and the balun and the mixer core are drawn in Magic and extracted. `signoff run signoff/lofem.toml` simulates the chain with the extracted balun and mixer and the other blocks as schematics, and ends in SIGNOFF OPEN. Two rows are missed, each after three or more recorded attempts: the LNA noise figure at ss_hot (5.92 dB against 5 dB) and the balun gain mismatch at ss_cold (0.64 dB against 0.6 dB). The behavioural model (`lofem/model.py`) takes its parameters from the `model` and `model_mismatch` benches at each corner and agrees with the chain's conversion gain within 0.2 dB. Its IP1dB is −24.1 dBm at worst (ss_cold), its IIP3 −14.5 dBm (a stretch row) and its IIP2 40.7 dBm over 16 mismatch samples at tt (a stretch row), see `doc/notes/model.md`. A two-tone run of the whole chain at tt gives an IIP3 of −14.98 dBm, 2.6 dB below the model's (`make twotone`, `doc/twotone.md`). The datasheet for a user of the IP is `doc/datasheet.md`, with its curves in `doc/plots/`. `signoff/mixer.toml` ends in SIGNOFF PASS and `signoff/balun.toml` in SIGNOFF OPEN on its gain mismatch. Every unmet row is listed in `signoff/pending` with its best figure and the notes that record its attempts.

The table gives each row at each corner twice. The schematic figures come from `signoff run signoff/lofem.toml` at commit c9632d0, before the drawn blocks entered the chain, and the extracted ones from the same command at commit aa29949 (run by `make datasheet`), which adds the `vbcg` feed in the bias cell (`doc/notes/balun-bias-tracking.md`). Model rows are model figures from the same run. The bias and IF-buffer rows were run at c9632d0 with `signoff sim signoff/lofem.toml BENCH --corner CORNER`, before they became rows. The balun rows give the worst of 16 mismatch samples at each corner.

| row | bench | limit | netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| conversion gain, 3432 MHz (dB) | conv_3432 | ≥ 16 | schematic | 22.53 | 23.46 | 19.66 | 23.41 |
| | | | extracted | 22.14 | 22.46 | 18.56 | 23.13 |
| conversion gain, 5544 MHz (dB) | conv_5544 | ≥ 16 | schematic | 26.84 | 26.87 | 23.27 | 27.70 |
| | | | extracted | 25.90 | 25.12 | 21.28 | 27.01 |
| conversion gain, 7128 MHz (dB) | conv_7128 | ≥ 16 | schematic | 24.73 | 24.97 | 20.75 | 25.69 |
| | | | extracted | 23.35 | 23.03 | 18.44 | 24.65 |
| conversion gain, 7920 MHz (dB) | conv_7920 | ≥ 16 | schematic | 22.88 | 22.92 | 18.62 | 23.90 |
| | | | extracted | 21.25 | 20.90 | 16.18 | 22.65 |
| worst S11, 3.1 to 8 GHz (dB) | sparam | ≤ −9 | schematic | −11.23 | −11.95 | −11.16 | −11.71 |
| | | | extracted | −11.23 | −11.95 | −11.16 | −11.71 |
| worst LNA NF, 3.1 to 8 GHz (dB) | lna_noise | ≤ 5 | schematic | 4.79 | 4.32 | **5.93** | 3.84 |
| | | | extracted | 4.79 | 4.32 | **5.92** | 3.84 |
| balun gain mismatch (dB) | balun_ac | ≤ 0.6 | schematic | **0.66** | **0.86** | **0.69** | **0.82** |
| | | | extracted | 0.58 | **0.64** | 0.52 | 0.55 |
| balun phase error (°) | balun_ac | ≤ 5 | schematic | 1.84 | 1.26 | 1.75 | 1.92 |
| | | | extracted | 2.31 | 1.44 | 2.26 | 2.41 |
| compression, −45 to −25 dBm (dB) | compress | ≤ 1 | schematic | 0.51 | 0.57 | 0.38 | 0.40 |
| | | | extracted | 0.49 | 0.79 | 0.46 | 0.40 |
| CMFB phase margin (°) | cmfb_loop | ≥ 50 | schematic | 74.5 | 71.0 | 73.2 | 76.4 |
| | | | extracted | 73.4 | 69.7 | 72.2 | 75.1 |
| supply power (mW) | supply | ≤ 26, tt only | schematic | 13.01 | | | |
| | | | extracted | 13.08 | | | |
| worst bias branch error (%) | bias_op | ≤ 10, own row | schematic | 1.4 | 7.3 | 5.4 | 4.9 |
| | | | extracted | 1.4 | 6.7 | 5.1 | 4.9 |
| IF buffer gain (dB) | ifbuf_ac | ≥ −1.5, own row | schematic | −1.13 | −1.11 | −1.18 | −1.11 |
| | | | extracted | −1.13 | −1.12 | −1.18 | −1.11 |
| model IP1dB, 7128 MHz (dBm) | model | ≥ −25 | model | −21.99 | −24.10 | −22.25 | −19.87 |
| model gain against the chain (dB) | model | ≤ 1 | model | 0.16 | 0.20 | 0.19 | 0.15 |
| model IIP3 (dBm) | model | ≥ −15, stretch | model | −12.36 | −14.47 | −12.61 | −10.24 |
| model IIP2, worst of 16 (dBm) | model_mismatch | ≥ 25, stretch, tt | model | 40.74 | | | |

Bold figures miss their limit. The schematic line of the balun rows predates the `vbcg` feed. The NF at ss_hot peaks at 8 GHz, where the stage-1 cascode is the largest contributor (`doc/notes/lna-nf-ss-hot.md`). The balun's gain ratio follows the M4-to-sink current ratio, which moves with vdd because M4 has no cascode (`doc/notes/balun-current-ratio-drift.md`, row R17 of `doc/design_review.rst`). A feed from vdd into the `vbcg` level now makes the sink's VDS follow the supply, which brought three corners within the limit, and about 0.19 dB of sample sigma from the balun's own devices is left at ss_cold (`doc/notes/balun-bias-tracking.md`). The LNA, bias and IF-buffer rows don't see the drawn blocks, so their two lines agree. Note that the extracted lines also hold two changes made for the drawn wiring, a longer mixer load pair and a larger pole-matching cap in the balun (`doc/notes/chain-extracted-core.md`). The gain at ss_hot and 7920 MHz keeps only 0.19 dB of margin there.

On their own, the drawn blocks give these figures (`signoff run signoff/balun.toml` at commit aa29949 and `signoff run signoff/mixer.toml`, zero DRC errors and an LVS match for each):

| block | area (µm²) | wiring (fF, C only) | rows, worst corner |
|---|---|---|---|
| balun | 7930 | 117.5 | gain mismatch **0.74 dB** (tt), phase error 1.41° (ss_cold), loaded by the schematic mixer |
| mixer | 4539 | 252.4 | CMFB phase margin 69.7° (ss_cold) |

The crossing corners (fast MOS hot at low supply, and slow or fast MOS against the opposite passives) are run outside CI by `make crossings`, which writes `doc/crossings.md`. There the LNA noise figure misses at both hot crossings, and every other row holds.

The chain's two-tone IIP3 (7128 and 7138 MHz at three levels a tone) is also run outside CI, by `make twotone`, which writes `doc/twotone.md` beside the model's IIP3 at tt.

The supply bench also gives each block's current at tt, against the budget of the plan (extracted run):

| block | LNA | balun | mixer and CMFB | IF buffer | bias |
|---|---|---|---|---|---|
| current (mA) | 6.70 | 2.02 | 1.08 | 0.79 | 0.33 |
| budget (mA) | 7.0 | 2.0 | 1.0 | 0.8 | 0.3 |

The bias figure includes the 50 µA reference and the 35 µA `vbcg` feed, which take it 0.03 mA over the plan's budget, a trade made for the balun's gain mismatch.

Two cells depart from the plan, and `doc/design_review.rst` keeps their review. The IF buffer is a PMOS source follower in its own n-well, because an NMOS follower at 0.4 mA a side could not reach the −1.5 dB budget into 0.5 pF. The balun's M4 has no cascode, because the cascode node lagged the CS path by about 10° at 3.1 GHz and 25° at 8 GHz.

![mixer layout](doc/plots/layout_mixer.png)

![balun layout](doc/plots/layout_balun.png)

## Top-level ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| iref | input | 50 µA reference current, sourced from vdd by the system |
| rf_in | input | single-ended RF, 50 Ω |
| lo_p, lo_n | input | differential LO, 0 dBm from 2 × 50 Ω, 264 MHz above the RF, no on-chip termination |
| if_p, if_n | output | differential IF, loaded by 0.5 pF a side, resting at 0.54 V (ff_cold) to 0.66 V (ss_cold), from `compress` (`ifbuf_out_cm_v`) |

## Layout of the repository

Leaf cells are xschem schematics in `xschem/`, netlisted as subcircuits into `build/xschem/`. The top level `spice/lofem.spice` holds two subcircuits. `lofem_core` places the leaves and the five coils, with each block's supply, the two ends of the CMFB loop and the LO bias lines on pins of their own, so that the supply and loop benches can reach them. `lofem` is the IP itself, which joins those pins with wires. The coil model `spice/coil.spice` holds each coil's Q exactly at 3.1 and 8 GHz with a series and a shunt resistor.

Benches are plain ngspice decks in `benches/`, and `signoff/lofem.toml` lists them. Each includes the top level itself, so that signoff finds the leaf cells it must supply. `lofem/spectrum.py` measures the conversion gain from a coherent transient record and refuses a record whose largest line at rf_in is not the RF at its available level, or whose LO line at rf_in is within 20 dB of it, so a bench with LO and RF swapped cannot report a gain. `lofem/compression.py` takes two such records at −45 and −25 dBm. The planted circuit faults are `tests/faults/swapped_cmfb_inputs.patch`, the CMFB amplifier's inputs swapped so that the loop has positive feedback, which `function_tt` must catch, and `tests/faults/lna_follower_bias.patch`, the LNA follower's bias diode drawn ten times wide, which must pull the model's IP1dB below its limit (`model_ip1db`). The behavioural model is `lofem/model.py`, fed by the command benches `lofem/model_bench.py` and `lofem/model_mismatch_bench.py`. `datasheet/` holds the datasheet's scripts and its sweeps, and `twotone/` the two-tone run.

The balun and the mixer are drawn by `layout/balun.tcl` and `layout/mixer.tcl`, Magic scripts that place the kit's generated devices and wire them by hand. `make layouts` runs them into `build/layout/`, and `layout/finish_gds.py` adds the EXTBlock layer that Magic leaves off the rppd resistors. `make lvs-netlists` writes the same cells without their estimated wire loads for LVS. `signoff/balun.toml` and `signoff/mixer.toml` check each drawn block with the schematic cells around it, and `signoff/lofem.toml` names both layouts, so the chain simulates their extracted netlists. The planted layout fault `tests/faults/mixer_swapped_drain.patch` crosses the drains of the second Gm row, which LVS must refuse. Design notes are in `doc/notes/` and the review table in `doc/design_review.rst`.

## Building and testing

The project needs xschem, ngspice, Magic, Python 3 with NumPy, pytest and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. `make datasheet` also needs matplotlib, which CI does not install. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so it is not a sign-off. One bench runs at one corner with `signoff sim signoff/lofem.toml BENCH --corner tt`.

```
make            # netlist the schematics, draw the balun and mixer, print the chain's gain at 7128 MHz, typical corner
make test       # pytest, then signoff run on every configuration in signoff/
make crossings  # each block's shortest testbench at the crossing corners, into doc/crossings.md
make twotone    # the chain's two-tone IIP3 at tt beside the model's, into doc/twotone.md (about an hour)
make datasheet  # signoff run, then the datasheet sweeps, into doc/datasheet.md and doc/plots/ (about 50 minutes)
.ci/run         # what CI runs: installs pytest, NumPy and klayout, then make test
```
