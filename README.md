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

The whole chain exists as first-cut schematics and converts at every corner. `signoff run` ends in SIGNOFF OPEN, because several rows have no bench yet. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

The only block figures so far come from the schematic block benches run while designing, outside the project's configuration, at each corner:

| figure | tt | ss_cold | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| IF buffer gain at 264 MHz (dB) | −1.66 | −1.55 | −1.76 | −1.56 | schematic, ifbuf AC bench |
| IF buffer least sink VDS (V) | 0.424 | 0.243 | 0.298 | 0.548 | schematic, ifbuf AC bench, 0.18 V peak input |
| IF buffer current (mA) | 0.815 | 0.774 | 0.783 | 0.847 | schematic, ifbuf AC bench |
| bias supply current (µA) | 283 | 254 | 266 | 301 | schematic, bias operating-point bench |

These benches are not yet part of `signoff/lofem.toml`, so CI does not repeat them.

## Top-level ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| iref | input | 50 µA reference current, sourced from vdd by the system |
| rf_in | input | single-ended RF, 50 Ω |
| lo_p, lo_n | input | differential LO, 0 dBm from 2 × 50 Ω, 264 MHz above the RF, no on-chip termination |
| if_p, if_n | output | differential IF, loaded by 0.5 pF a side |

## Layout of the repository

Leaf cells are xschem schematics in `xschem/`. The top level `spice/lofem.spice` places the leaves and the coil model `spice/coil.spice`, whose series and shunt resistors hold each coil's Q exactly at 3.1 and 8 GHz. Benches are plain ngspice decks in `benches/`. `lofem/spectrum.py` measures the conversion gain from a coherent transient record and refuses a record whose largest line at rf_in is not the RF at the −40 dBm level, or whose LO line at rf_in is within 20 dB of it, so a bench with LO and RF swapped cannot report a gain. Design notes are in `doc/notes/` and the plan review in `doc/design_review.rst`.

## Building and testing

The project needs xschem, ngspice, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make          # netlist the schematics and run the chain at the typical corner
make test     # pytest, then signoff run on every configuration in signoff/
.ci/run       # what CI runs: installs pytest and NumPy, then make test
```
