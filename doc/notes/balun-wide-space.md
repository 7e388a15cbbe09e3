# Balun layout: Metal3 bars closer than the wide-line space

## Failure
The three Metal3 bars across the balun's row (`src`, `vss` and the outputs) stood 0.22 µm apart over their whole length. SG13G2's rule Mn.e asks for 0.24 µm between metal lines where one of them is wider than 0.39 µm over a parallel run of more than 1 µm, and the `src` bar is 1.13 µm wide and the others 0.5 µm. The layout broke the rule at three places, (47.625, 83.14), (40.96, 83.86) and (52.76, 83.86) in the cell's µm, and the four configurations whose drc check reads the balun's layout (balun, bias, cmfb and lna) ended that check in PASS all the same. The chain's configuration extracts the same layout but runs no drc check, and the mixer's takes the balun as its schematic.

## Cause
The bars were spaced at the plain 0.21 µm rule with a little margin, without the wide-line rule. The kit's KLayout deck, which signoff's drc check runs, tests Mn.e as the separation between a metal and its own parts wider than 0.39 µm. That two-layer check reports nothing when both lines are wide. The kit's `run_drc.py` (with `--no_density`, KLayout 0.30.8) on the old balun gave no Mn.e error, and the same separation in the klayout Python module (0.30.12) on two 15 µm bars of 1.13 and 0.5 µm, 0.22 µm apart, gives no marker when both bars are on both layers and one marker when only the 1.13 µm bar is on the second layer. So no run of the deck could show the balun's bars. M1.e, M1.f, Mn.f and TM2.bR are written the same way in the deck.

## Fix
The `vss` bar is now 0.46 µm wide (2.27 to 2.73 µm above the diffusion instead of 2.25 to 2.75), 0.24 µm from `src` and from the output bars. Each strip's Metal2 pad stays 0.5 µm tall, centred on its bar, because a pad of 0.3 by 0.46 µm fails M2.d (0.144 µm²).

`layout/wide_space.py` measures the five wide-line rules directly on every drawn leaf, and `make test` runs it as `make wide-space` after the layouts are built; it exits 1 on any marker. Its tests in `tests/test_wide_space.py` use small layouts with known answers.

`signoff run signoff/balun.toml` gives SIGNOFF PASS before the change (at fcd7648) and after it (at a138cc5, the run of `.ci/run`). Its worst gain mismatch, balun and mixer extracted, moved from 0.4817 to 0.4820 dB (tt, sample 13) and its worst phase error from 3.6945° to 3.6925° (ss_hot, sample 11), both over 16 samples at each of the four corners. The kit's deck (`run_drc.py` with `--no_density`) reports no error on the new balun; it was not run on the other five layouts, which pass signoff's drc check. `layout/wide_space.py` finds no marker in any of the six layouts.
