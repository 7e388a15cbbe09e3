# LNA noise figure, attempt 3: the design at e3e5414

What changed from attempt 2: stage 1 was brought back to its gain budget with a 150 fF C4 against ML2's gate, which divides the signal after the follower without adding noise, instead of more loss at d1: R2 720 Ω, LL1 5.8 nH, MC1 80 µm, ML2 and ML3 36 µm, Ls 0.75 nH. ML1's bias comes from the replica diode MR1 at VDS = VGS.

Where it lives: main at commit e3e5414.

- `xschem/lna.sch`: ML1 `w=600u ng=120`, MC1 `w=80u ng=16`, R2 `w=2e-6 l=5.57e-6` (720 Ω), ML3 and ML2 `w=36u ng=9`, C4 `w=10e-6 l=10e-6`
- `xschem/bias.sch`: MR1 `l=0.13u w=4.3u`, drain and gate on vb1
- `spice/lofem.spice`: `xlg ... l=0.94n q=9`, `xl1 ... l=4.44n q=9.5`, `xls ... l=0.75n q=7.4`, `xll1 ... l=5.8n q=7`, `xll2 ... l=8.2n q=11.7`

Figures, rerun at e3e5414 with `lna_noise` and the `sparam` bench of that commit:

| corner | ML1 (mA) | NF 3.1 GHz | NF 5.5 GHz | NF 8 GHz | NF worst | S11 worst | pin to d2, 7128 MHz | pin to d2, 7920 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 2.87 | 4.26 dB | 3.68 dB | 4.79 dB | 4.79 dB | −11.23 dB | 16.73 dB | 15.09 dB |
| ss_hot | 2.42 | 5.63 dB | 4.76 dB | 5.92 dB | 5.92 dB | −11.16 dB | 15.13 dB | 13.43 dB |
| ss_cold | 2.20 | 3.78 dB | 3.28 dB | 4.32 dB | 4.32 dB | −11.95 dB | 16.91 dB | 15.29 dB |
| ff_cold | 3.28 | 3.26 dB | 2.82 dB | 3.84 dB | 3.84 dB | −11.71 dB | 17.35 dB | 15.72 dB |

At ss_hot the chain's `conv_7920` gave 16.18 dB and at ss_cold `compress` gave 0.79 dB.

The NF is 0.02 to 0.11 dB above the figures that the note on LNA noise and input match gave at that commit (4.68 and 5.90 dB worst at tt and ss_hot). Those were taken before the balun's vbcg feed (aa29949) changed the load on d2, and the figures here are the present ones. ML1's current was read from the operating point of the `sparam` deck, because the bench of that commit doesn't print it.

Command, at e3e5414 after `make netlists lvs-netlists layouts`:

    signoff sim signoff/lofem.toml lna_noise sparam --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/sim/base
    signoff sim signoff/lofem.toml conv_7920 compress --corner ss_cold,ss_hot -j 2 --out build/sim/base_conv

A bounded random search then (fixed seed, 250 steps over the five coils, R2, MC1, ML2, ML3 and C4, at ML1 600 µm) found no point better than this one. ML1 was not narrowed with the match re-sized in that search.

Netlists: the LNA and bias are schematics in every run above, and the balun and mixer are extracted (they load `d2` in `lna_noise` and `sparam`, and carry the signal in the conversion, compression and model benches). Model rows are model figures.
