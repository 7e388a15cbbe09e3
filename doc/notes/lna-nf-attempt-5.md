# LNA noise figure, attempt 5: ML1 narrowed and re-matched at the held current

What changed from attempt 4: ML1 goes from 600 µm to 520 µm at the same 3 mA, so `c1` carries less of ML1's Cgd and drain junction and ML1's fT rises. The coils' Q stays as the specification fixes it, and their inductance is re-sized for the smaller gate capacitance. Lg goes from 0.94 to 1.1 nH, L1 from 4.44 to 4.79 nH and Ls from 0.75 to 0.81 nH. LL1 goes from 5.8 to 5.45 nH and R2 from 720 to 750 Ω, which sets the balance between the band edges. MR1 is re-trimmed to 3.8 µm and MRC1 to 0.585 µm, so ML1 still carries 3.15 mA at tt. MC1, ML2, ML3, C4 and LL2 are unchanged.

Where it lives: commit 8bb4380 on `work-lna`.

- `xschem/lna.sch`: ML1 `w=520u ng=104`, R2 `w=2e-6 l=5.79e-6`
- `xschem/bias.sch`: MRC1 `w=0.585u`, MR1 `w=3.8u`
- `spice/lofem.spice`: `xlg ... l=1.1n q=9`, `xl1 ... l=4.79n q=9.5`, `xls ... l=0.81n q=7.4`, `xll1 ... l=5.45n q=7`, `xll2 ... l=8.2n q=11.7`

| corner | ML1 (mA) | NF 3.1 GHz | NF 5.5 GHz | NF 8 GHz | NF worst | S11 worst | pin to d2, 7128 MHz | pin to d2, 7920 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 3.15 | 4.23 dB | 3.43 dB | 4.47 dB | 4.47 dB | −10.02 dB | 16.97 dB | 15.49 dB |
| ss_hot | 2.99 | 5.27 dB | 4.22 dB | 5.28 dB | 5.28 dB | −10.10 dB | 15.76 dB | 14.25 dB |
| ss_cold | 2.92 | 3.38 dB | 2.76 dB | 3.67 dB | 3.67 dB | −11.30 dB | 17.74 dB | 16.37 dB |
| ff_cold | 3.41 | 3.33 dB | 2.68 dB | 3.65 dB | 3.65 dB | −10.40 dB | 17.38 dB | 15.91 dB |

The worst NF at ss_hot falls by 0.20 dB to 5.28 dB, and the two band edges now sit within 0.01 dB of each other there. The row is still missed. The S11 worst is at 3.1 GHz at every corner and holds 1 dB of margin on the −9 dB limit. The gain from the pin to d2 at ss_hot and 7920 MHz rises by 0.16 dB over attempt 4, and at ss_cold and 7128 MHz it falls by 0.08 dB. The two-port stays unconditionally stable from 0.5 to 20 GHz (μ at least 1.61).

| corner | conv_7920 | compress | bias_branch_error | vb1 branch | r1_mid − c1 | power | LNA supply |
|---|---|---|---|---|---|---|---|
| tt | 21.65 dB | 0.56 dB | 1.34% | 20.27 µA | −117 mV | 13.42 mW | 6.98 mA |
| ss_cold | 21.98 dB | 0.96 dB | 6.69% | 19.57 µA | −63 mV | 11.37 mW | 6.65 mA |
| ss_hot | 17.01 dB | 0.55 dB | 5.12% | 19.66 µA | −78 mV | 11.34 mW | 6.59 mA |
| ff_cold | 22.84 dB | 0.43 dB | 4.94% | 20.97 µA | −206 mV | 15.64 mW | 7.38 mA |

Every one of these rows is met. `cg_7920` at ss_hot is 17.01 dB, 0.17 dB more than in attempt 4. `compression` at ss_cold reads 0.96 dB and keeps only 0.04 dB of margin (0.94 dB in attempt 4), although the small-signal gain there fell. The narrower ML1 sits behind a higher-Q input, so its gate swings more for the same available power. At tt, ML3 carries 1.47 mA and ML2 2.35 mA, the LNA draws 6.98 mA against its 7.0 mA line, and the chain draws 13.42 mW.

Commands, at 8bb4380:

    signoff sim signoff/lofem.toml lna_noise sparam bias_op --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/sim/a5
    signoff sim signoff/lofem.toml conv_7920 compress supply --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/sim/a5b

## How it was found

Every search ran on the `lna_noise` and `sparam` decks that `signoff sim` wrote for attempt 4, with the device and coil lines changed in the copies, two workers at a time, each in a folder of its own. MR1 was re-trimmed at each point from two operating points at tt so that ML1 carried 3.15 mA. Each point was scored on its worst NF at ss_hot, with penalties on an S11 above −10 dB at tt, ss_hot or ss_cold, on a pin-to-d2 gain below 14.05 dB at ss_hot and 7920 MHz, on a gain above 17.85 dB at ss_cold and 7128 MHz, and on a tt NF above 4.6 dB. The ss_cold limit stands in for `compression`, which attempt 4 had left 0.06 dB from its limit with 17.82 dB there.

| search | points | best worst NF at ss_hot | its S11 | result |
|---|---|---|---|---|
| random local search at 600 µm (seed 1, stopped at step 28 of 150) over ML1, MC1, the five coils, R2 and C4 | 57 | 5.45 dB | −10.7 dB | L1 4.87 nH, nothing else moved |
| coordinate descent at 480 µm (steps of 8% then 4%) | 47 | 5.30 dB | −10.0 dB | NF at 3.1 GHz 5.28 dB |
| the same at 420 µm | 43 | 5.31 dB | −9.1 dB | the match can't reach −10 dB |
| the same at 520 µm | 41 | 5.28 dB | −10.0 dB | this attempt |
| coordinate descent at 520 µm over ML3, ML2 (with MR2 scaled), LL2, R2, C4, LL1 and the input coils (12% then 5%) | 39 | 5.27 dB | −10.0 dB | ML3 37.8 µm, 0.004 dB, not taken |

At 420 µm the gate capacitance is too small for a −10 dB match from 3.1 to 8 GHz with Lg, L1 and Ls alone, and at 600 µm the best point found was 5.45 dB. Between them the optimum is broad, 5.28 to 5.30 dB. At 520 µm the worst NF is set at both band edges at once, so any move that helps one edge costs the other or leaves the gain window.

Netlists: the LNA and bias are schematics in every run above, and the balun and mixer are extracted (they load `d2` in `lna_noise` and `sparam`, and carry the signal in the conversion, compression and model benches). Model rows are model figures.
