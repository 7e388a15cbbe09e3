# Balun: a sink VDS that follows the supply

The balun's gain ratio follows the current ratio between M4 and the sink M5. M4's VDS is set by vdd and R2, while the sink's VDS is `vbcg` less M3's VGS. `vbcg` used to be an M3 copy over a fixed rppd drop (RCG, 23 µm at 20 µA), so the sink sat near 0.27 V at every corner while M4's VDS ran from 0.99 V at 1.08 V to 1.23 V at 1.32 V. Without mismatch the CG path came out 0.22 dB strong at ss_cold and 0.35 dB weak at ff_cold.

We now feed a second current into `cg_mid`, the node under the `vbcg` diode MRCG. It comes from vdd through MNVT, a 0.5u/0.13u NMOS diode, and RVT, a 6 µm rppd, and RCG is shortened to 9.5 µm so that the feed sets most of `cg_mid`. MRCG still carries its own 20 µA unit, so `vbcg` moves with `cg_mid` one to one. The feed follows vdd, and the MNVT diode's VGS, which is highest at ss and cold, holds it back further at those corners. The balun and the mixer are untouched.

| corner | feed current | `vbcg` before | `vbcg` after | sink VDS after (mean of 16) |
|---|---|---|---|---|
| tt | 35.1 µA | 0.848 V | 0.889 V | 0.315 V |
| ss_cold | 19.5 µA | 0.931 V | 0.897 V | 0.246 V |
| ss_hot | 21.8 µA | 0.885 V | 0.860 V | 0.269 V |
| ff_cold | 52.1 µA | 0.810 V | 0.925 V | 0.360 V |

At tt, `vbcg` rises by 0.43 V per volt of vdd (0.838 V at 1.08 V and 0.941 V at 1.32 V, `bias_op`), and the feed runs from 26.6 to 44.1 µA over that range. The lower `vbcg` at ss_cold also gives its PMOS unit more room, and that branch now carries 18.80 µA against 18.54 µA before.

## Results

Gain mismatch from `balun_ac`, extracted balun and mixer, 16 samples a corner. The mean is the signed ratio halfway between 3.1 and 8 GHz, averaged over the samples.

| corner | worst of 16, before | worst of 16, after | mean, before | mean, after | σ over samples, after |
|---|---|---|---|---|---|
| tt | 0.734 dB | 0.576 dB | −0.265 dB | −0.085 dB | 0.181 dB |
| ss_cold | 0.758 dB | 0.636 dB | +0.194 dB | +0.072 dB | 0.191 dB |
| ss_hot | 0.631 dB | 0.524 dB | +0.090 dB | −0.017 dB | 0.165 dB |
| ff_cold | 0.831 dB | 0.555 dB | −0.368 dB | +0.054 dB | 0.194 dB |

The spread of the mean over the corners fell from 0.56 dB to 0.16 dB, and the row now holds at three corners. It still misses at ss_cold (sample 12). The worst phase error is 2.41° (ff_cold), against 2.33° before.

Other rows, same working copy:

| row | corner | before | after |
|---|---|---|---|
| bias_branch_error | worst | 7.28 % (ss_cold, `vbcg`) | 6.69 % (ss_cold, `vblo`) |
| cg_7920 | ss_hot | 16.19 dB | 16.18 dB |
| compression | ss_cold | 0.790 dB | 0.791 dB |
| power | tt | 13.00 mW | 13.08 mW |

`bias_op` counts the feed in its bias supply figure (`vbcg_feed_ua`) but leaves it out of the branch error, because it follows vdd by design and has no design current. The bias supply is now 326 µA at tt (291 µA before) and 351 µA at ff_cold (299 µA before), so it is 26 µA over the 0.3 mA bias budget at tt. The balun itself draws 2.015 mA at tt against 1.986 mA, because the sink carries more at its higher VDS. Together that is the 0.08 mW rise in power. The LNA, mixer and IF buffer bias levels are unchanged.

The balun's own configuration (`signoff/balun.toml`, extracted balun with the schematic mixer as its load) also simulates this bias cell. Its worst of 16 moved from 0.93, 0.77, 0.64 and 1.04 dB (tt, ss_cold, ss_hot, ff_cold) to 0.74, 0.66, 0.69 and 0.59 dB.

## What is left

The remaining spread has the CG path strongest at ss_cold and weakest at tt. With a 16-sample σ near 0.19 dB and 0.3 to 0.38 dB of band tilt, every corner's mean needs to sit within 0.05 to 0.1 dB of zero, and the feed alone does not get there. We swept RVT from 4 to 20 µm, RCG from 6 to 23 µm, the diode from 0.5 to 8 µm wide and from 0.13 to 0.5 µm long, and rhigh or rsil in place of RVT. None brought the nominal tt-to-ss_cold spread below 0.14 dB. A weaker feed (RVT of 20 µm or more) keeps more of the old drift, and a stronger one costs 50 to 70 µA at tt without closing the gap.

More replica area did not help in simulation. The kit's mismatch model scales the threshold and mobility offsets with area, but draws the width and length offsets (4 nm and 2 nm) once per instance with no area scaling. At L = 0.13 µm the length offset dominates, so a wider `vbsink` copy at the same density gives the same spread. With four 20 µA units on `vbsink`:

| `vbsink` copy at 80 µA | `vbsink` σ | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| one 4.8u/0.13u, two fingers | 5.3 mV | 0.560 dB | 0.527 dB | 0.513 dB | 0.448 dB |
| two 2.4u/0.13u instances | 3.6 mV | 0.515 dB | 0.684 dB | 0.578 dB | 0.588 dB |

The σ of today's 2.4u copy at 40 µA is 4.9 mV. The first variant passes every corner, but only through a different draw of the `vbsink` copy, since its spread is no smaller. The second variant halves the variance as expected, yet misses by more at ss_cold. Together they show that the worst of 16 moves by about ±0.08 dB with the `vbsink` draw alone. Neither is kept, because the 40 µA extra buys no margin that the model can show. In silicon a larger copy would help, since real edge offsets do shrink with area.

The rest of the spread comes from M3, M4, M5 and the loads. Removing the `vbsink` and `vbcg` terms by regression over the samples leaves 0.13 to 0.15 dB of σ at each corner, which the bias cell can't reach.

The band tilt was taken out later in the balun itself, by a resistor in series with M3's drain in place of the `outp` cap, and the row now holds at every corner (see the note on the balun's band tilt).

## Provenance

The working copy is based on commit ad05991 and changes `xschem/bias.sch` (MNVT, RVT and RCG) and `benches/bias_op.sp` (the feed in the bias supply), and updates the two `balun_gain_mismatch` rows of `signoff/pending`. The figures are from:

    signoff sim -j 2 --out build/bal/base signoff/lofem.toml balun_ac     (before, ad05991)
    signoff sim -j 2 --out build/bal/final signoff/lofem.toml balun_ac    (after)
    signoff sim -j 2 --out build/bal/biasop signoff/lofem.toml bias_op
    signoff sim --out build/bal/conv signoff/lofem.toml conv_7920 --corner ss_hot
    signoff sim --out build/bal/comp signoff/lofem.toml compress --corner ss_cold
    signoff sim --out build/bal/supply signoff/lofem.toml supply --corner tt
    signoff sim --out build/bal/vddsweep signoff/lofem.toml bias_op --corner tt --at vdd=1.08,1.32
    signoff sim -j 2 --out build/bal/baluncfg signoff/balun.toml balun_ac

The "before" figures come from the same commands with `xschem/bias.sch` and `benches/bias_op.sp` as at ad05991. The balun and mixer are extracted in these runs, and the other cells are schematics. The sink VDS column, the figures without mismatch, the sweeps and the two `vbsink` variants were run by hand on the decks that `signoff sim` wrote, with a changed bias netlist that is not in the project, so only their outcome is given here.
