# Crossing corners

The four sign-off corners in `signoff/lofem.limits.toml` move the MOS and the passives together: ss MOS with wcs resistors, capacitors and HBTs, and ff MOS with bcs. On silicon the two drift apart, so before the corners count as closed we run each block's shortest testbench once where they cross. These runs live in `crossings/lofem_crossings.toml`, outside `signoff/`, so CI does not run them.

| Corner | MOS | vdd (V) | Temperature (°C) | res, cap, hbt | Crossing |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 1.08 | 85 | typical | fast MOS, hot, at the low supply |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | slow MOS against fast passives |
| ff_cold_wcs | ff | 1.32 | −40 | wcs | fast MOS against slow passives |

Slow and cold is ss_cold, which sign-off runs already. For the two passive crossings we kept the supply and temperature that are worst for the MOS corner. Slow MOS is worst at 1.08 V and 85 °C, where ss_hot has the lowest conversion gain and the highest noise figure. Fast MOS is worst at 1.32 V and −40 °C, where ff_cold has the most gain and the least headroom on the mixer loads. ff_hot_lowv keeps typical passives, so it shows the fast MOS at low supply and high temperature alone.

The figures below were made by `make crossings` on the tree committed as c07e267. The only circuit change since then is the `vbcg` feed in the bias cell (commit aa29949, `doc/notes/balun-bias-tracking.md`), and the crossings have not been rerun with it, so their balun rows may be stale.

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
| s11 | at most -9 | dB | -10.895 met | -10.602 met | -11.611 met |
| lna_nf | at most 5 | dB | **5.5115 missed** | **6.1755 missed** | 3.6934 met |
| balun_gain_mismatch | at most 0.6 | dB | 0.2013 met | 0.15961 met | 0.45464 met |
| balun_phase_error | at most 5 | deg | 2.5026 met | 3.4087 met | 0.30544 met |
| cg_3432 | at least 16 | dB | 19.376 met | 16.144 met | 26.942 met |
| cg_7920 | at least 16 | dB | 17.145 met | **14.918 missed** | 26.304 met |
| cg_7128 | at least 16 | dB | 19.353 met | 17.025 met | 28.471 met |
| compression | at most 1 | dB | 0.4634 met | 0.3584 met | 0.8913 met |
| cmfb_pm | at least 50 | deg | 75.07 met | 77.772 met | 70.019 met |
| ifbuf_gain | at least -1.5 | dB | -1.191 met | -1.2377 met | -1.0548 met |
| bias_branch_error | at most 10 | % | 1.7454 met | 5.1239 met | 4.941 met |
| power (stretch) | at most 26 | mW | 11.586 met | 10.711 met | 15.336 met |

Each figure and verdict comes from `signoff sim -j 4 crossings/lofem_crossings.toml balun_ac bias_op cmfb_loop compress conv_3432 conv_7128 conv_7920 ifbuf_ac lna_noise sparam supply --corner CORNER --out build/crossings/CORNER`, one run a corner, with signoff 1.6c. The whole configuration, run as `signoff run -j 4 crossings/lofem_crossings.toml`, ends in SIGNOFF FAIL on lna_nf, cg_7920. Rows marked stretch gate nothing. The balun and the mixer are extracted, the other blocks are schematics.
<!-- end results -->

## Reading the results

Every block works at every crossing, and all devices of the LNA stay in saturation. Two rows miss. The LNA noise figure misses at both hot crossings, worst at 8 GHz in each case, and the conversion gain at 7920 MHz misses at ss_hot_bcs.

Temperature is the largest term, and the supply the second. The worst noise figure (dB) over the same testbench, swept with `signoff sim ... lna_noise --at vdd=1.08,1.2 --at temp=27,85` (`signoff/lofem.toml` at tt, this configuration at ff_hot_lowv), reads:

| MOS | 27 °C, 1.2 V | 27 °C, 1.08 V | 85 °C, 1.2 V | 85 °C, 1.08 V |
|---|---|---|---|---|
| tt | 4.79 | 5.07 | 5.47 | 5.78 |
| ff | 4.61 | 4.84 | 5.26 | 5.52 |

Going from 27 to 85 °C costs 0.65 to 0.71 dB, and 1.08 V costs another 0.23 to 0.31 dB. The tt corner alone keeps 0.21 dB of margin, so at 85 °C the row misses at tt and at ff even at 1.2 V. The bias is not the cause at ff_hot_lowv. There ML1 carries 3.01 mA against 2.87 mA at tt, but its gm is 44.3 mS against 46.2 mS, and every device's thermal noise rises against the 290 K source. MC1 and ML1 remain the two largest contributors at 8 GHz (23% and 16%). The operating points in this section come from the decks that signoff wrote (for example under `build/crossings/ff_hot_lowv`), run by hand with an `op` analysis in place of the noise analysis.

At ss_hot_bcs the LNA has the same operating point as at ss_hot, with ML1 at 2.42 mA, yet the noise figure is 0.25 dB higher (6.18 against 5.93 dB). With bcs the rppd sheet is 234 Ω/sq against 286 Ω/sq at wcs, so R2 and the stage-1 gain fall, and the follower, stage-2 and balun terms at 8 GHz grow from 0.24, 0.21 and 0.24 to 0.28, 0.29 and 0.32 (`lna_noise` prints these Friis terms). MS3, the follower's current sink, keeps only 5 mV of VDS above its saturation voltage here, as it does at ss_hot.

If the corner shifts stay as they are, 5 dB at every crossing needs about 3.6 dB at tt, against 4.79 dB now. Three changes could share that, and none of them has been simulated yet. A replica of ML1 and its cascode in the bias cell, as proposed in `doc/notes/lna-nf-ss-hot.md`, would hold ML1's current at 1.08 V and recover most of the supply term. A `vb1` that rises with temperature, from a constant-gm reference in place of the mirrored 50 µA, would hold ML1's gm at 85 °C, although the rise of thermal noise itself remains. An inductor between `c1` and the source of MC1 would tune out the capacitance at `c1` and lower MC1's share at 8 GHz, at the cost of a sixth coil. The first two change the ports of the bias cell and the LNA.

The conversion gain follows the rppd sheet. At ss_hot_bcs the LNA, balun and mixer loads are all at their lowest while the bias currents follow the 50 µA reference, so the gain at 7920 MHz falls to 14.9 dB, 1.3 dB below ss_hot, and 3432 MHz keeps only 0.14 dB. The drawn core costs the chain about 2 dB at every corner (`doc/notes/chain-extracted-core.md`), which is what takes this crossing below the limit. At ff_cold_wcs the same sheet lifts the chain to 28.5 dB at 7128 MHz, and the compression reaches 0.89 dB against 1 dB. Over the crossings the gain at 7128 MHz spans 17.0 to 28.5 dB, against 18.5 to 24.7 dB over the sign-off corners, so cutting gain for ff_cold_wcs would take the same dB from ss_hot_bcs. The spread itself must shrink, for example by setting the gm of the loaded stages from a current that is inversely proportional to an rppd resistor, so that gm times R holds over the resistor corners.
