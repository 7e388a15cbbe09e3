# LNA noise figure, attempt 6: a wider cascode against the c1 node

What changed from attempt 5: MC1 was widened so that its gm rises against the capacitance at `c1` (ML1's Cgd and drain junction, MC1's own Cgs and source junction). LL1 was re-tuned for the extra capacitance MC1 puts on d1, and MRC1 was kept at MC1's current density. The finger width of ML1 and of MC1 was also moved from 5 µm to 2.5 and 10 µm.

Where it lives: not committed, because every variant is worse than attempt 5. Each was run on copies of the `lna_noise` and `sparam` decks that `signoff sim` wrote for attempt 4, with every LNA device line, MR1, MRC1, MR2 and the coil lines set to attempt 5's values and then these lines changed:

- MC1 120 µm: `XMC1 d1 vdd c1 vss sg13_lv_nmos w=120u l=0.13u ng=24`, `XMRC1 ... w=0.877u`, `xll1 d1 vdd_lna coil l=5n q=7`
- MC1 160 µm: `XMC1 ... w=160u ng=32`, `XMRC1 ... w=1.169u`, `xll1 ... l=4.7n q=7`

Writing the same values into `xschem/lna.sch`, `xschem/bias.sch` and `spice/lofem.spice` and running the attempt-5 command gives the same decks.

| variant | corner | NF 3.1 GHz | NF 5.5 GHz | NF 8 GHz | S11 worst | pin to d2, 7128 MHz | pin to d2, 7920 MHz |
|---|---|---|---|---|---|---|---|
| MC1 120 µm, LL1 5.0 nH | tt | 4.24 dB | 3.24 dB | 4.57 dB | −9.14 dB | 16.72 dB | 14.60 dB |
| MC1 120 µm, LL1 5.0 nH | ss_hot | 5.28 dB | 3.97 dB | 5.43 dB | −9.11 dB | 15.52 dB | 13.27 dB |
| MC1 160 µm, LL1 4.7 nH | tt | 4.23 dB | 3.13 dB | 4.86 dB | −8.65 dB | 15.77 dB | 13.25 dB |
| MC1 160 µm, LL1 4.7 nH | ss_hot | 5.28 dB | 3.82 dB | 5.82 dB | −8.58 dB | 14.51 dB | 11.83 dB |

A wider MC1 helps at 5.5 GHz but loses at 8 GHz. At 80 µm and 3 mA, MC1 is in strong inversion, so more width adds Cgs at `c1` about as fast as it adds gm. Its larger Cgd and drain junction also load d1, so LL1 must come down and stage 1 loses 1 to 2.4 dB of gain at 7920 MHz. The feedback through ML1's Cgd changes too, and S11 rises above −9.2 dB. Both variants also lose the gain that `cg_7920` needs at ss_hot.

Finger width, on the attempt-5 design with ML3 at 37.8 µm (5.27 dB at ss_hot), moves the worst NF at ss_hot by less than 0.04 dB. With ML1 at 10 µm fingers it reads 5.27 dB and at 2.5 µm 5.31 dB. With MC1 at 10 µm fingers it reads 5.26 dB, with S11 at −9.9 dB, and at 2.5 µm 5.29 dB. The junction perimeter at `c1` is too small a part of its capacitance to matter.

The figures were made by a scratch script that writes the changed decks and runs ngspice on them with the kit's start-up file. It isn't part of the project.

Netlists: the LNA and bias are schematics in every run above, and the balun and mixer are extracted (they load `d2` in `lna_noise` and `sparam`, and carry the signal in the conversion, compression and model benches). Model rows are model figures.
