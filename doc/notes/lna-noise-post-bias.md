# LNA configuration: noise rows with no value

## Failure
From commit d581284 to 1b1a686 the rows `nf`, `nf_3100`, `nf_5500` and `nf_8000` of `signoff/lna.toml` gave no value at any corner. The post of bench `lna_noise` stopped with "cells.spice holds 0 bias subcircuits". The rows have no limit, so `signoff run signoff/lna.toml` still ended in SIGNOFF PASS, with a note for each row. The `.ci/run` log of d17114c shows the failure.

## Cause
d581284 made `lofem.noise` find the bias replicas by their nets, and it read them from the run's cells netlist only. `signoff/lna.toml` brings the bias in as its schematic netlist (`[spice] include`), not as a cell, so that netlist holds no bias subcircuit. The chain's configuration has the bias as a cell, so its `lna_nf` row was not affected.

## Fix
`lofem.noise` takes `--include FILE` (relative to the project's root, where the post starts), reads the cells and those files as one deck, and refuses a subcircuit that is missing or defined twice (tests in `tests/test_noise.py`). The post in `signoff/lna.toml` names `build/xschem/bias.spice`. `signoff sim signoff/lna.toml lna_noise --corner tt,ss_cold,ss_hot,ff_cold` at 1b1a686 gives 4.66, 4.12, 5.36 and 3.94 dB worst from 3.1 to 8 GHz, extracted LNA. These are the figures that `doc/notes/lna-layout.md` gives from its run at 542ecf3 and that the README's drawn-leaf table gives.
