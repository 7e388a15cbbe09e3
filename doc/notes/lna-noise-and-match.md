# LNA noise and input match

The input stage is ML1 at 520 µm and 0.13 µm, biased at 3 mA and cascoded by MC1 (80 µm). Its gate capacitance comes from its own width, and no capacitor sits across the gate or from `in` to vss. The match is Lg = 1.1 nH in series, L1 = 4.79 nH from `rf_in` to vss, and Ls = 0.81 nH in the source. ML1's real input part is ωT·Ls, so Ls sets the resistance level and Lg with L1 place the two match frequencies. The 5 pF DC block (C2) sits in the gate branch, and a smaller one cost 2 dB of S11 at 3.1 GHz. LL1 = 5.45 nH with R2 = 750 Ω flattens stage 1, and C4 = 150 fF against ML2's gate sets the gain after the follower without adding noise.

ML1 is biased from MR1 in the bias cell, which sits under MRC1, a copy of MC1 with its gate on vdd. MR1's drain then follows vdd as `c1` does, so ML1 holds 2.99 mA at ss_hot against 3.15 mA at tt.

The figures below come from the `sparam` and `lna_noise` testbenches on the schematic at commit 8bb4380. The source is 50 Ω at 290 K, and d2 is loaded by the balun.

| corner | f (GHz) | S11 (dB) | F after input coils | after stage 1 | after follower | after stage 2 | with balun load | NF (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.1 | −10.0 | 1.18 | 1.59 | 1.92 | 2.29 | 2.65 | 4.23 |
| tt | 5.5 | −16.4 | 1.15 | 1.84 | 1.93 | 2.06 | 2.20 | 3.43 |
| tt | 8.0 | −12.7 | 1.19 | 2.45 | 2.58 | 2.68 | 2.80 | 4.47 |
| ss_hot | 3.1 | −10.1 | 1.21 | 1.74 | 2.18 | 2.78 | 3.37 | 5.27 |
| ss_hot | 5.5 | −16.5 | 1.18 | 2.08 | 2.20 | 2.42 | 2.65 | 4.22 |
| ss_hot | 8.0 | −12.9 | 1.23 | 2.85 | 3.03 | 3.19 | 3.37 | 5.28 |

Each column adds one stage's term to the noise factor, as the `friis_*` figures of `lna_noise` print them. A stage's term is the output noise of its devices over the output noise of the source. Stage 1 holds ML1, MC1, R1, R2, LL1 and their bias mirror, the follower holds ML3, MS3 and theirs, and stage 2 holds ML2, R3 and LL2. The last column is the balun and everything else in the chain, so it ends at the NF.

At 8 GHz stage 1 dominates. MC1 (20% of the output noise at tt, 24% at ss_hot) is larger than ML1 itself (16% and 15%), because the cascode's gm is no larger than what `c1` carries in ML1's Cgd and drain junction at this frequency, so the cascode's own noise is no longer held back by its source. A wider cascode lowers that term but loads d1 with its own Cgd, and stage 1 then loses more gain than it saves in noise. At 3.1 GHz the stage-1 tank is off its peak, so the follower, ML2 and the balun weigh more.

| corner | S11 worst (dB) | NF worst (dB) | pin to d2, 7128 MHz (dB) | pin to d2, 7920 MHz (dB) | μ least, 0.5 to 20 GHz |
|---|---|---|---|---|---|
| tt | −10.0 | 4.47 | 17.0 | 15.5 | 1.62 at 0.5 GHz |
| ss_hot | −10.1 | 5.28 | 15.8 | 14.3 | 1.63 at 20 GHz |
| ss_cold | −11.3 | 3.67 | 17.7 | 16.4 | 1.64 at 0.5 GHz |
| ff_cold | −10.4 | 3.65 | 17.4 | 15.9 | 1.61 at 0.5 GHz |

The match holds −10.0 dB at every corner, worst at 3.1 GHz, and the two-port from `rf_in` to d2 is unconditionally stable over 0.5 to 20 GHz. The NF misses the specification's 5 dB at ss_hot (see the note on the LNA noise at ss_hot).

    signoff sim signoff/lofem.toml lna_noise sparam --corner tt,ss_cold,ss_hot,ff_cold -j 2
