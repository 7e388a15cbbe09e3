# Crossing corners

The four sign-off corners in `signoff/lofem.limits.toml` move the MOS and the passives together: ss MOS with wcs resistors, capacitors and HBTs, and ff MOS with bcs. On silicon the two drift apart, so before the corners count as closed we run each block's shortest testbench once where they cross. These runs live in `crossings/lofem_crossings.toml`, outside `signoff/`, so CI does not run them.

| Corner | MOS | vdd (V) | Temperature (°C) | res, cap, hbt | Crossing |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 1.08 | 85 | typical | fast MOS, hot, at the low supply |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | slow MOS against fast passives |
| ff_cold_wcs | ff | 1.32 | −40 | wcs | fast MOS against slow passives |

Slow and cold is ss_cold, which sign-off runs already. For the two passive crossings we kept the supply and temperature that are worst for the MOS corner. Slow MOS is worst at 1.08 V and 85 °C, where ss_hot has the lowest conversion gain and the highest noise figure. Fast MOS is worst at 1.32 V and −40 °C, where ff_cold has the most gain and the least headroom on the mixer loads. ff_hot_lowv keeps typical passives, so it shows the fast MOS at low supply and high temperature alone.

The figures below were made by `make crossings` on the tree committed as 3ffff98, with the balun's R4, the four-finger mixer switches, the re-matched LNA and the two bias currents that rise with temperature.

## Testbenches and rows

Each block is judged by its shortest testbench, with the rows of `signoff/lofem.limits.toml` restated at the same figures and limits:

| Block | Testbench | Rows |
|---|---|---|
| LNA | `sparam`, `lna_noise` | s11, lna_nf |
| balun | `balun_ac` | balun_gain_mismatch, balun_phase_error |
| mixer | `conv_3432`, `conv_7128`, `conv_7920`, `compress` | cg_3432, cg_7128, cg_7920, compression |
| CMFB | `cmfb_loop` | cmfb_pm |
| IF buffer | `ifbuf_ac` | ifbuf_gain |
| bias | `bias_op` | bias_branch_error |
| whole IP | `supply` | power (stretch) |

The configuration can't include the locked limits file, because that would bring in the four sign-off corners as well. signoff's lock check still passes, and notes that the limits are the configuration's own.

The balun rows run at the nominal draw, without the 16 mismatch samples of the locked rows. Their figures show how far each corner moves the balun, not its yield, so a pass here does not close the balun rows that are pending at the sign-off corners.

The specification has no row for the IF buffer or the bias cell, so the project's own rows from `signoff/lofem.toml` hold them to the budgets of the plan (−1.5 dB for the buffer, 10% for any bias branch). The specification bounds the supply power at tt only, so here a stretch row prints it against the 26 mW of the tt row and gates nothing.

## Results

`make crossings` runs the whole configuration once and then each corner on its own, and writes the table below. It takes about six minutes on two cores. The per-corner runs are there because `signoff run` reports only the worst corner of each row.

<!-- begin results: make crossings -->
| Row | Limit | Unit | ff_hot_lowv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| s11 | at most -9 | dB | -9.8801 met | -9.7294 met | -10.96 met |
| lna_nf | at most 5 | dB | 4.9546 met | **5.0568 missed** | 3.8955 met |
| balun_gain_mismatch | at most 0.6 | dB | 0.076818 met | 0.15789 met | 0.085193 met |
| balun_phase_error | at most 5 | deg | 3.4903 met | 3.6784 met | 1.7944 met |
| cg_3432 | at least 16 | dB | 20.726 met | 18.203 met | 23.184 met |
| cg_7920 | at least 16 | dB | 19.761 met | 18.028 met | 23.678 met |
| cg_7128 | at least 16 | dB | 21.836 met | 19.933 met | 25.626 met |
| compression | at most 1 | dB | 0.5903 met | 0.5171 met | 0.6455 met |
| cmfb_pm | at least 50 | deg | 75.496 met | 78.588 met | 69.644 met |
| ifbuf_gain | at least -1.5 | dB | -1.204 met | -1.2511 met | -1.0694 met |
| bias_branch_error | at most 10 | % | 3.009 met | 8.8942 met | 9.6522 met |
| power (stretch) | at most 26 | mW | 12.822 met | 13.248 met | 13.433 met |

Each figure and verdict comes from `signoff sim -j 4 crossings/lofem_crossings.toml balun_ac bias_op cmfb_loop compress conv_3432 conv_7128 conv_7920 ifbuf_ac lna_noise sparam supply --corner CORNER --out build/crossings/CORNER`, one run a corner, with signoff 1.6c. The whole configuration, run as `signoff run -j 4 crossings/lofem_crossings.toml`, ends in SIGNOFF FAIL on lna_nf. Rows marked stretch gate nothing. The balun and the mixer are extracted, the other blocks are schematics.
<!-- end results -->

## Reading the results

Every block works at every crossing, and one row misses. The LNA noise figure reads 5.06 dB at ss_hot_bcs, worst at 8 GHz, against 5.10 dB at ss_hot. There the bcs sheet gives the rppd loads less resistance, so the stage-1 gain falls and the later stages count for more, but the LNA's tracking current, set by a voltage across an rppd, rises with the lower sheet and wins back a little more than that costs. At ff_hot_lowv the row is met with 4.95 dB, since the bias now holds ML1's gm at 85 °C. The analysis of the remaining margin is in `doc/notes/lna-nf-ss-hot.md`.

The conversion gain at 7920 MHz at ss_hot_bcs is now 18.03 dB, against 14.92 dB before the mixer's wiring was cut and the Gm bias was made to follow the rppd sheet (`doc/notes/core-gain.md`, `doc/notes/gain-tracking-bias.md`). The Widlar source that sets the Gm current gives 1.2 times its tt current with bcs passives, so the mixer's gm rises where its loads fall. At ff_cold_wcs the compression is 0.65 dB against 1 dB.

S11 keeps the least margin at ss_hot_bcs, −9.73 dB against −9 dB, at 3.1 GHz, where the re-matched input with its 520 µm ML1 is narrowest. The bias branch error reaches 9.65 % at ff_cold_wcs, because the two tracking currents follow the rppd sheet by design while the branch check takes their design values at the typical sheet.
