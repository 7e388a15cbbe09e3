# LNA noise figure, attempt 7: more gain ahead of the follower, past the compression window

What changed from attempt 5: stage 1 was given more gain ahead of the follower. R2 went from 750 to about 840 Ω and C4 from 150 to about 190 fF. ML2 went to 39.7 µm, with MR2 scaled to 0.54 µm so that its current stays at 2.35 mA at tt, and ML3 to 37.8 µm. This is where a coordinate descent from attempt 5 went (GC_MAX 19 dB in the scratch script) when the pin-to-d2 gain at ss_cold and 7128 MHz was allowed up to 19 dB in place of 17.85 dB. It was stopped after 31 points.

Where it lives: not committed, because it leaves the gain window that `compression` sets at ss_cold. It was run on copies of the decks that `signoff sim` wrote for attempt 4, with every LNA device line, MR1, MRC1, MR2 and the coil lines set to attempt 5's values and then these lines changed:

- `XR2 d1 vdd vss rppd w=2e-6 l=6.485e-6`
- `XC4 s3 g2 cap_cmim w=11.2e-6 l=11.2e-6`
- `XML2 d2 g2 vss vss sg13_lv_nmos w=39.69u l=0.13u ng=10`, `XMR2 vb2 vb2 vss vss sg13_lv_nmos w=0.5402u`
- `XML3 vdd d1 s3 vss sg13_lv_nmos w=37.8u l=0.13u ng=9`

| corner | NF 3.1 GHz | NF 5.5 GHz | NF 8 GHz | NF worst | S11 worst | pin to d2, 7128 MHz | pin to d2, 7920 MHz |
|---|---|---|---|---|---|---|---|
| tt | 4.00 dB | 3.28 dB | 4.35 dB | 4.35 dB | −10.00 dB | 18.15 dB | 16.58 dB |
| ss_hot | 4.98 dB | 4.03 dB | 5.13 dB | 5.13 dB | −10.09 dB | 16.96 dB | 15.36 dB |
| ss_cold | 3.18 dB | 2.64 dB | 3.59 dB | 3.59 dB | −11.28 dB | 18.99 dB | 17.51 dB |

The `compress` deck of attempt 5 at ss_cold, with the same lines changed and its usual post-processing (`python3 -m lofem.compression compress_m45.txt:-45 compress_m25.txt:-25 --rf 7128e6 --lo 7392e6`), gives a compression of 1.13 dB (25.13 dB at −45 dBm, 24.00 dB at −25 dBm), so `compression` would fail at ss_cold. Even 1.25 dB more gain at ss_cold and 1.1 dB more at ss_hot brings the worst NF at ss_hot only to 5.13 dB, still above the limit. At 3.1 GHz it falls below 5 dB, because the follower, ML2 and the balun weigh most there. At 8 GHz stage 1's own noise is left, so more gain after it helps little.

The figures were made by the same scratch script as attempt 6, which isn't part of the project.

Netlists: the LNA and bias are schematics in every run above, and the balun and mixer are extracted (they load `d2` in `lna_noise` and `sparam`, and carry the signal in the conversion, compression and model benches). Model rows are model figures.
