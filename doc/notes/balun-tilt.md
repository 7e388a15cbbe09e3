# Balun: band tilt of the gain ratio

M3's drain now reaches `outp` through R4, an rppd of 7 µm by 1 µm (47 Ω at tt), and the pole-matching cap C2 on `outp` is gone. R1, R2 and the transistors are unchanged. In the layout R4 sits in M3's column between the M3 drain bar (net `cg_drain`) and R1, and R1 and R2 moved up by 1.5 µm to make room for it.

## Why C2 tilted the ratio

The CS path lags the CG path, mainly through M4's Cgd feedthrough (a right-half-plane zero) and M4's slower transconductance. Without C2 the ratio of `outp` to `outn` is flat within 0.01 dB from 3.1 to 8 GHz, but `outp` leads by 7 to 9° at 8 GHz. C2 took that lead out by slowing the `outp` pole. That pole is already near 10 ps, because both outputs carry the mixer's coupling caps and Gm gates (26° of lag from `src` to `rfp` at 8 GHz with C2 in place), and the amplitude cost of a pole grows with its time constant. Every degree that C2 removed at 8 GHz tilted the ratio by about 0.05 dB, so the 4.9 µm cap left 1 to 2° of phase and 0.22 to 0.38 dB of tilt.

R4 makes a small pole of its own (about 2 ps) with M3's drain capacitance, and it lifts that capacitance off `outp`, which speeds up the `outp` pole. The two effects on the amplitude nearly cancel, while both delay the CG path. The same lag now costs about a fifth of the tilt.

We scored each candidate without mismatch at the four corners. The table gives tt and ss_hot, where the tilt was largest.

| CG path element | tilt, tt | tilt, ss_hot | phase at 8 GHz, tt | phase at 8 GHz, ss_hot |
|---|---|---|---|---|
| C2 4.9 µm (before) | 0.295 dB | 0.381 dB | 1.85° | 1.78° |
| none | 0.005 dB | 0.011 dB | 8.15° | 9.09° |
| C2 3 µm | 0.104 dB | 0.139 dB | 5.70° | 6.23° |
| C2 4 µm | 0.190 dB | 0.248 dB | 3.88° | 4.12° |
| 30 Ω in series with M3's gate | 0.186 dB | 0.194 dB | 3.89° | 5.01° |
| R4 7 µm by 1 µm (now) | 0.099 dB | 0.123 dB | 2.67° | 3.16° |

A resistor in M3's gate behaves like C2, because M3's gate-drain capacitance ties the gate node to `outp`. A narrower R4 (6 µm, about 55 Ω) took another 0.7 to 0.9° of phase out but brought the tilt to 0.15 dB at ss_hot.

## Results

The nominal figures come from `balun_ac` without mismatch (`signoff sim signoff/lofem.toml balun_ac --samples 0 -j 2`), which runs the kit's corner libraries without their mismatch draws. The bench prints the signed ratio at 3.1, 5.5 and 8 GHz (`ratio_3g1_db`, `ratio_5g5_db`, `ratio_8g0_db`, positive where `outp` is larger), its span over the band (`tilt_db`) and the differential gain from `d2` at 7920 MHz (`balun_gain_7g92_db`).

| corner | ratio at 3.1 / 5.5 / 8 GHz, before | after | tilt, before | tilt, after | phase at 8 GHz, after | gain at 7920 MHz, before | after |
|---|---|---|---|---|---|---|---|
| tt | +0.077 / −0.040 / −0.218 dB | −0.129 / −0.164 / −0.228 dB | 0.295 dB | 0.099 dB | 2.67° | 2.576 dB | 2.575 dB |
| ss_cold | +0.275 / +0.125 / −0.094 dB | +0.089 / +0.049 / −0.022 dB | 0.369 dB | 0.111 dB | 2.17° | 3.448 dB | 3.488 dB |
| ss_hot | +0.189 / +0.034 / −0.192 dB | −0.012 / −0.056 / −0.135 dB | 0.381 dB | 0.123 dB | 3.16° | 2.326 dB | 2.356 dB |
| ff_cold | +0.183 / +0.095 / −0.041 dB | −0.021 / −0.050 / −0.103 dB | 0.224 dB | 0.082 dB | 2.21° | 2.815 dB | 2.791 dB |

Over 16 mismatch samples, with the balun and mixer extracted, the chain and the balun's own configuration give the same figures:

| corner | gain mismatch, before | gain mismatch, after | phase error, before | phase error, after |
|---|---|---|---|---|
| tt | 0.576 dB | 0.437 dB | 2.31° | 3.36° |
| ss_cold | 0.636 dB | 0.484 dB | 1.44° | 2.94° |
| ss_hot | 0.524 dB | 0.341 dB | 2.26° | 3.87° |
| ff_cold | 0.555 dB | 0.388 dB | 2.41° | 2.90° |

Both rows now hold at every corner. The phase error has grown by up to 1.6° and keeps 1.1° of margin at ss_hot.

Note that the 16-sample spread depends on the order of the extracted devices, because that order decides which draw each finger gets. The σ of the mid-band ratio was 0.13 to 0.14 dB with R1 at 6.59 µm and 0.155 to 0.17 dB with R1 at 6.645 µm, a change that moved no transistor. Magic listed R1 two places later, and since an rppd and a MOS take different numbers of draws, every device after it, the mixer's too, got new ones. Compare variants of a layout on their means and on more samples than 16.

Other rows, one run each:

| row | corner | before | after |
|---|---|---|---|
| cg_7920 | ss_hot | 16.18 dB | 16.35 dB |
| compression | ss_cold | 0.791 dB | 0.840 dB |

## Compression

The compression at ss_cold rose by 0.05 dB, and the chain gain at 7128 MHz and −45 dBm rose by 0.17 dB with it (23.06 to 23.23 dB). A scratch fit of the fundamental at `d2`, `rfp` and `rfn` over the `compress` window showed that the CG path compresses by 1.67 dB from −45 to −25 dBm while the CS path expands by 0.45 dB. C2 had cut the CG path's share of the output at 7 GHz, so the sum compressed less. With C2 put back beside R4 the compression was 0.774 dB at 0.20 dB less gain, and with R4 shorted (no C2) it was 0.879 dB. Raising `vbcg` by 30 mV at ss_cold (RCG at 12 µm) gave 0.839 dB, so the sink's VDS is not what clips. The compression follows the gain at the top of the band, and a balun that keeps its gain at 7920 MHz can't return it to 0.79 dB by itself. The LNA cut to its 15 dB budget that the note on chain compression proposes would bring it back.

## Gate area of M4 and the sink

We widened M4 and the sink together at the same currents, with the `vbsink` diode MR4 scaled alike and R2 widened to centre the ratio. The larger gates load `src` and `g4`, so both paths lose gain.

| M4 / sink | MR4 | R2 width | gain at 7920 MHz, ss_hot | tilt, ss_hot | phase at 8 GHz, ss_hot |
|---|---|---|---|---|---|
| 40u / 60u (now) | 2.4u | 5.18 µm | 2.356 dB | 0.123 dB | 3.16° |
| 50u / 75u | 3.0u | 5.6 µm | 2.086 dB | 0.166 dB | 3.90° |
| 60u / 90u | 3.6u | 6.0 µm | 1.798 dB | 0.204 dB | 4.69° |

Both variants cost more gain at ss_hot than the 0.18 dB of margin that `cg_7920` had, and both bring the tilt back over 0.15 dB, so the gate area stays as it was. The loads keep their size too, since the row now holds with 0.12 dB to spare.

## Provenance

The changes are in commits 2e0e1f2 (the balun configuration loads the balun with the drawn mixer), c6d4e1a (R4, no C2, the bench figures) and ce95b9d (R1 back at 6.645 µm). The figures after the change are from ce95b9d, and those before from the same commands with `xschem/balun.sch` and `layout/balun.tcl` as at e3e5414 and the new bench.

    signoff sim signoff/lofem.toml balun_ac --samples 0 -j 2 --out build/sim/chain_nominal
    signoff sim signoff/lofem.toml balun_ac -j 2 --out build/sim/chain_balun
    signoff run signoff/balun.toml -j 2
    signoff sim signoff/lofem.toml conv_7920 --corner ss_hot --out build/sim/conv_after
    signoff sim signoff/lofem.toml compress --corner ss_cold --out build/sim/comp_after

The 16-sample figures before the change come from `signoff sim signoff/balun.toml balun_ac -j 2` at 2e0e1f2, which loads the balun as the chain does. The candidate table, the R4 sweep, the compression split and the gate-area variants were run by hand on decks that `signoff sim` wrote, with the extracted netlists edited, so only their outcome is given here.
