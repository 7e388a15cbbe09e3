# LNA noise figure at ss_hot

The noise figure here is the specification's schematic `.noise` of the LNA, with the extracted balun and mixer as its load, as `signoff/lofem.toml` runs it. Every other figure below is from the same netlists, and model rows are model figures.

This row is still open. On the present design (commit 407119b, attempt 8), `lna_noise` gives 5.10 dB at ss_hot and 8 GHz against the specification's 5 dB, and 4.98 dB at 3.1 GHz. The other corners pass, with 4.42 dB at tt, 3.96 dB at ss_cold and 3.78 dB at ff_cold. Attempt 5 (commit 8bb4380) gave 5.28 dB there. The limit stays at 5 dB.

The present LNA has ML1 at 520 µm, re-matched with Lg 1.1 nH, L1 4.79 nH and Ls 0.81 nH, and biased from a replica MR1 that sits under a copy of MC1 with its gate on vdd. Since attempt 8 the replicas of ML1, ML2 and the follower are fed from a degenerated copy of the reference diode, whose current rises with temperature. ML1 carries 3.25 mA at ss_hot, 3.20 mA at tt and 2.49 mA at ss_cold. The note on LNA noise and input match gives its stage-by-stage noise factor at 3.1, 5.5 and 8 GHz.

## Attempts

Each attempt has a record of its own (LNA noise figure, attempts 1 to 8) with its netlist lines, its figures at 3.1, 5.5 and 8 GHz and the command that made them. Attempts 1 and 2 were run on an exploratory deck that was never committed, and only the figures below survive from them.

| attempt | change | NF tt, worst | NF ss_hot, worst | S11 tt | pin to d2, tt 7128 MHz | pin to d2, ss_hot 7920 MHz |
|---|---|---|---|---|---|---|
| 1 | the plan as written, 600 µm ML1, MC1 150 µm, R2 570 Ω, Ls 0.67 nH, LL1 4 nH | 5.13 dB | 6.58 dB | −10.3 dB | 17.2 dB | 12.9 dB |
| 2 | stage-1 Q raised, R2 1.95 kΩ, LL1 5.86 nH, MC1 116 µm, Ls 0.82 nH | 4.65 dB | 5.87 dB | −11.0 dB | 19.9 dB | 14.3 dB |
| 3 | gain back to budget with C4 150 fF, R2 720 Ω, LL1 5.8 nH, MC1 80 µm, ML2 and ML3 36 µm (e3e5414) | 4.79 dB | 5.92 dB | −11.2 dB | 16.7 dB | 13.4 dB |
| 4 | MR1 under a copy of MC1 with its gate on vdd (b6cee01) | 4.62 dB | 5.48 dB | −11.3 dB | 17.0 dB | 14.1 dB |
| 5 | ML1 520 µm, Lg, L1, Ls, LL1 and R2 re-sized at the held current (8bb4380) | 4.47 dB | 5.28 dB | −10.0 dB | 17.0 dB | 14.3 dB |
| 6 | MC1 120 or 160 µm with LL1 re-tuned, finger widths, not kept | 4.57 dB | 5.43 dB | −9.1 dB | 16.7 dB | 13.3 dB |
| 7 | more gain ahead of the follower, past the ss_cold gain window, not kept | 4.35 dB | 5.13 dB | −10.0 dB | 18.1 dB | 15.4 dB |
| 8 | vb1, vb2 and vbsf from a current that rises with temperature (407119b) | 4.42 dB | 5.10 dB | −10.0 dB | 17.2 dB | 14.8 dB |

Attempts 1 and 2 came from a deck whose source resistor was 27 K too warm, which reads about 0.1 dB high. Attempt 3 is given as rerun on today's chain, 0.02 to 0.11 dB above its first figures, because the balun's vbcg feed has since changed d2's load. Attempt 6 lists its 120 µm variant.

## Temperature and supply at ss

The split below holds the ss process with ss_hot's wcs passives and moves the temperature and supply alone. Each column is one run, for example `signoff sim signoff/lofem.toml lna_noise --corner ss_hot --at temp=27 --at vdd=1.2 -j 2`, at 8bb4380 with the `lna_noise` bench that prints every contributor's share. Each entry gives the contributor's share of the output noise at 8 GHz and its term in the noise factor (share times F).

| at 8 GHz | 27 °C, 1.2 V | 27 °C, 1.08 V | 85 °C, 1.2 V | 85 °C, 1.08 V |
|---|---|---|---|---|
| NF | 4.42 dB | 4.49 dB | 5.16 dB | 5.28 dB |
| F | 2.77 | 2.81 | 3.28 | 3.37 |
| source | 36.1% | 35.5% | 30.5% | 29.7% |
| MC1 | 22.0%, 0.61 | 22.1%, 0.62 | 24.3%, 0.80 | 24.4%, 0.82 |
| ML1 | 16.0%, 0.44 | 15.5%, 0.44 | 15.7%, 0.51 | 15.2%, 0.51 |
| R2 | 5.4%, 0.15 | 5.5%, 0.15 | 5.8%, 0.19 | 5.8%, 0.20 |
| Lg | 4.8%, 0.13 | 4.7%, 0.13 | 4.8%, 0.16 | 4.7%, 0.16 |
| ML2 | 3.1%, 0.09 | 3.5%, 0.10 | 4.1%, 0.13 | 4.7%, 0.16 |
| ML3 | 2.4%, 0.07 | 2.5%, 0.07 | 3.0%, 0.10 | 3.1%, 0.10 |
| LL1 | 2.4%, 0.07 | 2.5%, 0.07 | 2.6%, 0.09 | 2.6%, 0.09 |
| MS3 | 1.4%, 0.04 | 1.5%, 0.04 | 1.7%, 0.05 | 1.8%, 0.06 |
| Ls | 1.2%, 0.03 | 1.2%, 0.03 | 1.3%, 0.04 | 1.3%, 0.04 |
| L1 | 0.8%, 0.02 | 0.8%, 0.02 | 0.8%, 0.03 | 0.8%, 0.03 |
| the balun and the rest | 4.2%, 0.12 | 4.6%, 0.13 | 5.4%, 0.18 | 6.0%, 0.20 |

The 1.08 V supply now costs 0.07 to 0.12 dB. Before attempt 4 it cost more, because ML1 lost 18% of its current there. The 85 °C temperature costs 0.74 to 0.78 dB. Every device and coil resistor is 58 K warmer against the same 290 K source, and mobility takes gm and fT from ML1 and MC1, so MC1's term grows by a third. At 85 °C and 1.2 V, with the supply out of the way, the NF is already 5.16 dB.

The same split on attempt 8 (commit 407119b), where the LNA's bias rises with temperature, is below, run the same way (`signoff sim signoff/lofem.toml lna_noise --corner ss_hot --at temp=85 --at vdd=1.08 -j 1` and the other three). The 85 °C cost falls from 0.74 to 0.78 dB to 0.52 to 0.57 dB, and 85 °C at 1.2 V now passes with 4.98 dB. The supply still costs 0.06 to 0.12 dB. At 27 °C the ss process now reads 0.04 dB worse than in attempt 5, because the tracking current is set by an rppd and ss_hot's wcs sheet is 10% high.

| attempt 8 | 27 °C, 1.2 V | 27 °C, 1.08 V | 85 °C, 1.2 V | 85 °C, 1.08 V |
|---|---|---|---|---|
| NF 3.1 GHz | 4.17 dB | 4.32 dB | 4.74 dB | 4.98 dB |
| NF 8 GHz | 4.46 dB | 4.53 dB | 4.98 dB | 5.10 dB |
| F at 8 GHz | 2.80 | 2.84 | 3.15 | 3.24 |
| source | 35.8% | 35.2% | 31.7% | 30.9% |
| MC1 | 22.3%, 0.62 | 22.4%, 0.64 | 23.7%, 0.75 | 23.7%, 0.77 |
| ML1 | 16.0%, 0.45 | 15.5%, 0.44 | 15.8%, 0.50 | 15.2%, 0.49 |
| stage 1 in F − 1 | 1.30 | 1.31 | 1.51 | 1.54 |

## Why the limit is out of reach

5 dB is a noise factor of 3.16, so F − 1 must fall from 2.37 to 2.16 at 8 GHz, and at 3.1 GHz, which is at 5.27 dB as well.

At 8 GHz stage 1 gives 1.63 of the 2.37, most of it from MC1 (0.82) and ML1 (0.51). MC1's noise reaches d1 through the capacitance at `c1` (ML1's Cgd and drain junction, MC1's own Cgs and source junction), in proportion to ω·C over MC1's gm. Narrowing ML1 takes capacitance off `c1` and raises its fT, which is how attempt 5 won 0.2 dB. At 420 µm, though, the gate capacitance is too small for a −10 dB match from 3.1 to 8 GHz with Lg, L1 and Ls alone (−9.1 dB), and the NF didn't improve on 480 or 520 µm. Widening MC1 adds its own Cgs at `c1` about as fast as it adds gm, because it is in strong inversion at 3 mA. It also loads d1, so stage 1 loses gain at 8 GHz and the match degrades (attempt 6). The finger width of either device moves the NF by less than 0.04 dB.

At 3.1 GHz the follower, ML2 and the balun give 1.63 of the 2.37, because the stage-1 tank is below its peak. LL1 and R2 trade the two band edges against each other, and attempt 5 leaves them equal. More gain ahead of the follower lowers both edges, but the gain at ss_cold is already at the edge of what `compression` allows there. That row reads 0.96 dB against 1 dB in attempt 5. Attempt 7 allowed 1.25 dB more gain at ss_cold, which takes `compression` there to 1.13 dB, and still reached only 5.13 dB at ss_hot, because at 8 GHz the noise left is stage 1's own.

So the best figure within the plan is attempt 8, 5.10 dB. Reaching 5 dB needs a change outside the LNA's present budget or the five coils. More stage-1 current would lower both the ML1 and the MC1 terms, but the current budget gives stage 1 3 mA. A coil at `c1` would tune its capacitance out, but it would be a sixth coil. A bias that rises with temperature is attempt 8. It wins 0.18 dB at ss_hot and gives back the margin of `compression` at ss_cold, but a current set by a resistor loses the wcs sheet at ss_hot, so ML1 gets only 3.25 mA there. About 3.5 mA would be needed. More headroom in the chain's compression at ss_cold would open the gain window for attempt 7's direction, which is worth about 0.15 dB alone. Attempt 8 leaves `compression` at 0.86 dB at ss_cold, so part of that window is open now, and it has not been tried on top of attempt 8.

## Margins the held current uses

ML1 now keeps its current at ss_cold too (2.92 mA against 2.20 mA in attempt 3), so the gain there is higher and the chain compresses more. On attempt 5, `compress` at ss_cold gives 0.96 dB (0.79 dB in attempt 3). With `signoff sim signoff/lofem.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 1` at 8bb4380, the model's IP1dB is −24.60 dBm at ss_cold against −25 dBm, and its IIP3 is −14.96 dBm there against −15 dBm, a stretch row. The datasheet taken at aa29949 gives −24.10 and −14.47 dBm at its worst corner. At tt the model gives −22.34 and −12.70 dBm. Every row is met, but these three keep less than 0.5 dB of margin at ss_cold. `cg_7920` at ss_hot rose to 17.01 dB (16.18 dB in attempt 3).
