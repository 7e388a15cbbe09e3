# LNA noise and input match

The input stage is ML1 at 600 µm and 0.13 µm, biased at 3 mA and cascoded by MC1 (80 µm). Its gate capacitance comes from its own width, and no capacitor sits across the gate or from `in` to vss. The match is Lg = 0.94 nH in series, L1 = 4.44 nH from `rf_in` to vss, and Ls = 0.75 nH in the source. ML1's real input part is ωT·Ls, so Ls sets the 50 Ω level and Lg with L1 place the two match frequencies. The 5 pF DC block (C2) sits in the gate branch, and a smaller one cost 2 dB of S11 at 3.1 GHz. LL1 = 5.8 nH with R2 = 720 Ω flattens stage 1, and C4 = 150 fF against ML2's gate sets the gain after the follower without adding noise.

The figures below come from the `sparam` and `lna_noise` testbenches on the schematic. The source is 50 Ω at 290 K, and d2 is loaded by the balun.

| corner | f (GHz) | S11 (dB) | F after input coils | after stage 1 | after follower | after stage 2 | with balun load | NF (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.1 | −11.3 | 1.17 | 1.61 | 1.84 | 2.18 | 2.49 | 3.97 |
| tt | 5.5 | −13.8 | 1.14 | 1.93 | 2.01 | 2.14 | 2.28 | 3.58 |
| tt | 8.0 | −14.2 | 1.18 | 2.54 | 2.68 | 2.80 | 2.94 | 4.68 |
| ss_hot | 3.1 | −11.2 | 1.20 | 1.85 | 2.24 | 2.88 | 3.55 | 5.50 |
| ss_hot | 5.5 | −13.8 | 1.17 | 2.32 | 2.45 | 2.69 | 2.98 | 4.74 |
| ss_hot | 8.0 | −14.3 | 1.21 | 3.18 | 3.40 | 3.62 | 3.89 | 5.90 |

Each column adds one stage's term to the noise factor, as the `friis_*` figures of `lna_noise` print them. A stage's term is the output noise of its devices over the output noise of the source. Stage 1 holds ML1, MC1, R1, R2, LL1 and their bias mirror, the follower holds ML3, MS3 and theirs, and stage 2 holds ML2, R3 and LL2. The last column is the balun and everything else in the chain, so it ends at the NF.

At 8 GHz stage 1 dominates. MC1 (22% of the output noise at tt, 27% at ss_hot) is larger than ML1 itself (16% and 15%), because ML1's Cgd is about 0.24 pF at this width and the cascode's gm is no larger than ML1's, so c1 swings about as much as the gate and the cascode's noise at c1 reaches the gate through Cgd. A wider cascode lowers that term but loads d1 with its own Cgd, and stage 1 then loses more gain than it saves in noise (150 µm to 500 µm was tried). At 3.1 GHz the stage-1 tank is off its peak, so the follower, ML2 and the balun weigh more.

| corner | S11 worst (dB) | NF worst (dB) | pin to d2, 7128 MHz (dB) | pin to d2, 7920 MHz (dB) | μ least, 0.5 to 20 GHz |
|---|---|---|---|---|---|
| tt | −11.3 | 4.68 | 16.6 | 15.2 | 1.63 at 0.5 GHz |
| ss_hot | −11.2 | 5.90 | 14.6 | 13.1 | 1.64 at 0.5 GHz |
| ss_cold | −12.0 | 4.31 | 17.3 | 15.9 | 1.65 at 0.5 GHz |
| ff_cold | −11.7 | 3.67 | 18.0 | 16.6 | 1.61 at 0.5 GHz |

The match holds −11.2 dB at every corner, and the two-port from `rf_in` to d2 is unconditionally stable over 0.5 to 20 GHz. The NF misses the specification's 5 dB at ss_hot (see the note on the LNA noise at ss_hot).
