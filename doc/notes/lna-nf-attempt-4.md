# LNA noise figure, attempt 4: ML1's replica under a copy of its cascode (R27)

What changed from attempt 3: MR1, the replica that sets vb1, no longer sits at VDS = VGS. It sits under MRC1, a copy of MC1 at MC1's current density (0.575 µm for 80 µm, as 4.3 µm is for 600 µm) whose gate is on vdd like MC1's, inside the bias cell. MR1's drain, `r1_mid`, is then one cascode VGS below vdd and falls with the 1.08 V supply as ML1's drain `c1` does, so ML1's current no longer drops at ss_hot. The coils and the LNA are unchanged. MR1 keeps its 4.3 µm, which now gives 3.15 mA at tt, 5% over the 3 mA line and inside its 10%.

Where it lives: commit b6cee01 on `work-lna`.

- `xschem/bias.sch`: MRC1 `l=0.13u w=0.575u`, drain vb1, gate vdd, source r1_mid; MR1 `l=0.13u w=4.3u`, drain r1_mid, gate vb1
- `benches/sparam.sp` prints ML1, ML3 and ML2's drain currents and `r1_mid`; `benches/bias_op.sp` prints the new branch (`vb1_cascode_ua`) and `r1_mid` less `c1` (`vb1_replica_vds_error_mv`)

| corner | ML1 (mA) | NF 3.1 GHz | NF 5.5 GHz | NF 8 GHz | NF worst | S11 worst | pin to d2, 7128 MHz | pin to d2, 7920 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 3.15 | 4.07 dB | 3.53 dB | 4.62 dB | 4.62 dB | −11.30 dB | 17.04 dB | 15.40 dB |
| ss_hot | 2.98 | 5.11 dB | 4.34 dB | 5.48 dB | 5.48 dB | −11.43 dB | 15.79 dB | 14.09 dB |
| ss_cold | 2.88 | 3.27 dB | 2.86 dB | 3.83 dB | 3.83 dB | −12.52 dB | 17.82 dB | 16.20 dB |
| ff_cold | 3.43 | 3.19 dB | 2.77 dB | 3.77 dB | 3.77 dB | −11.72 dB | 17.48 dB | 15.86 dB |

This is the review run of R27 to the figure (2.98 and 3.15 mA, 5.48 and 4.62 dB, −11.3 dB). The row is still missed at ss_hot, by 0.48 dB at 8 GHz, and the 3.1 GHz point is 5.11 dB there as well.

The rows the bias touches, at every corner:

| corner | conv_7920 | compress | bias_branch_error | vb1 branch | r1_mid − c1 | power | LNA supply |
|---|---|---|---|---|---|---|---|
| tt | 21.56 dB | 0.53 dB | 1.38% | 20.28 µA | −124 mV | 13.41 mW | 6.97 mA |
| ss_cold | 21.81 dB | 0.94 dB | 6.69% | 19.59 µA | −67 mV | 11.33 mW | 6.61 mA |
| ss_hot | 16.84 dB | 0.53 dB | 5.12% | 19.67 µA | −82 mV | 11.32 mW | 6.58 mA |
| ff_cold | 22.79 dB | 0.41 dB | 4.94% | 20.98 µA | −214 mV | 15.66 mW | 7.39 mA |

All of these rows are met. The worst bias branch is vblo at ss_cold, as before; the new branch carries the vb1 mirror's current. At tt the LNA draws 6.97 mA against its 7.0 mA line and the chain 13.41 mW against 26 mW. `cg_7920` at ss_hot gains 0.66 dB over attempt 3 (16.18 dB). `compression` at ss_cold costs 0.15 dB of its margin (0.79 dB in attempt 3), because stage 1 now has its full current there. That leaves 0.06 dB, so later attempts must not raise the gain at ss_cold.

`r1_mid` sits 67 to 214 mV below `c1`: MRC1's drain is vb1 itself, so MRC1 runs with little VDS and a larger VGS than MC1's. Its level still follows vdd, which is what holds ML1's current at 1.08 V.

Command:

    signoff sim signoff/lofem.toml lna_noise sparam bias_op --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/sim/a4
    signoff sim signoff/lofem.toml supply conv_7920 compress --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/sim/a4b

Netlists: the LNA and bias are schematics in every run above, and the balun and mixer are extracted (they load `d2` in `lna_noise` and `sparam`, and carry the signal in the conversion, compression and model benches). Model rows are model figures.
