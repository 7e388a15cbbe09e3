# Core gain with the drawn mixer

With the balun and the mixer extracted, the chain lost 3.3 dB at ss_hot and 7920 MHz against the schematic, and the conversion gain there kept only 0.18 dB over the 16 dB limit. We first measured each stage's gain in the chain to find where the loss sits, then cut it in the mixer, where almost all of it was.

## Stage gain bench

`benches/stage_gain.sp` drives the chain exactly as `conv_7920` does (RF at −40 dBm and LO through the 50 Ω sources of `benches/sources.spice`, 0.5 pF on each IF port) and writes rf_in, d2, rfp, rfn, ifp, ifn, if_p and if_n on the coherent grid of the conv benches. `lofem/stages.py` reads the RF line at rf_in, d2 and rfp − rfn and the IF line at ifp − ifn and if_p − if_n, and prints the voltage gain of each stage. The mixer's figure is therefore a conversion gain, from the RF across rfp/rfn to the IF across ifp/ifn. The record has to pass the same level and LO checks as a conv record. The bench has no row in `signoff/lofem.toml`.

```
signoff sim signoff/lofem.toml stage_gain --corner ss_hot -j 1 --out build/sim/NAME
signoff sim signoff/lofem.toml stage_gain --corner ss_hot --schematic -j 1 --out build/sim/NAME
```

| stage (dB), ss_hot, 7920 MHz | schematic, e3e5414 | extracted, e3e5414 | schematic, 57cc75e | extracted, 57cc75e |
|---|---|---|---|---|
| LNA, rf_in to d2 | 13.86 | 13.26 | 13.86 | 13.26 |
| balun, d2 to rfp − rfn | 2.85 | 2.22 | 2.82 | 2.16 |
| mixer, rfp − rfn to ifp − ifn | 3.92 | 1.80 | 5.50 | 3.47 |
| IF buffer, ifp − ifn to if_p − if_n | −1.12 | −1.11 | −1.12 | −1.11 |
| chain | 19.51 | 16.18 | 21.06 | 17.78 |

Before the change, the mixer lost 2.1 dB to its wiring, the balun 0.6 dB, and the LNA 0.6 dB to the drawn balun's input. Each schematic column is that commit's schematic, so both include the longer load pair and the larger balun C2 that came with the drawn core.

## Which nets cost the gain

We deleted the extracted wiring caps of one group of mixer nets at a time in the netlist that signoff wrote and reran the stage bench at ss_hot (e3e5414). The chain's gain rose by this much:

| caps deleted | fF | chain gain (dB) |
|---|---|---|
| every mixer wiring cap | 252.4 | +2.36 |
| every cap on xp or xn | 67.4 | +2.01 |
| xp and xn to ifp and ifn only | 33.1 | +0.71 |
| xp and xn to vss only | 28.1 | +0.70 |
| every cap on ifp or ifn | 95.1 | +0.68 |
| every cap on gp or gn | 32.7 | +0.73 |
| every cap on rfp or rfn | 7.7 | +0.03 |
| every balun wiring cap | 117.5 | +0.78 |

The quad's source nodes xp and xn cost about 0.03 dB a femtofarad, and the Gm gates about 0.02 dB, a third of it in the balun, which sees them through C1 and C2. The IF nodes cost nothing on their own, since their whole share is the coupling to xp and xn. Capacitance on xp and xn is the better place to win gain, because it sits after the Gm pair and leaves the Gm drive, and so the compression, where it is. Gain won on gp and gn raises the drive as much as a larger C1 would. The RF current leaves each Gm drain into the switches' source impedance, about 1/gm of a switch carrying 0.23 mA, and at 7920 MHz the capacitance on xp takes a large part of it. The switches' own gate and junction capacitance sits on the same node. Deleting two of the eight fingers of every switch from the same netlist gave +0.52 dB, and four of eight +1.01 dB.

The extracted wiring of each RF net (C only, from `signoff run signoff/mixer.toml`, summed from the `Cw` lines of `build/signoff/mixer/netlists/mixer.spice`):

| net | total, e3e5414 (fF) | largest parts, e3e5414 | total, 57cc75e (fF) | largest parts, 57cc75e |
|---|---|---|---|---|
| rfp, rfn | 3.85, 3.85 | vss 2.06, gp/gn 1.30 | 3.85, 3.85 | unchanged |
| gp, gn | 19.2, 20.3 | vss 9.3/9.9, gp–gn 6.8 | 19.2, 20.3 | vss 9.2/9.8, gp–gn 6.8 |
| xp, xn | 32.7, 36.6 | vss 12.4/15.7, ifp+ifn 16.4/16.7 | 18.8, 21.2 | vss 6.0/7.9, ifp+ifn 7.2/7.4, xp–xn 4.0 |
| glp, gln | 18.4, 19.5 | vss 9.8/10.3, glp–gln 5.0 | 14.1, 14.9 | vss 8.9/9.2, glp–gln 2.5 |
| ifp, ifn | 47.0, 51.6 | vdd 15.7/16.1, xp+xn 15.3/17.8 | 37.5, 40.7 | vdd 15.7/16.1, pgate 5.8/7.3 |

The whole mixer carries 214.4 fF of wiring now, against 252.4 fF.

## Changes

| item | before | after | reason |
|---|---|---|---|
| switches M3 to M6 | 8 fingers of 4 µm (32 µm) | 4 fingers of 4 µm (16 µm) | half the gate and junction capacitance on xp and xn |
| quad rows | 16 fingers a row | 8 fingers a row, `diffcov 50` | shorter Metal1 stripes beside the sources |
| Gm source stripes | Metal2 drop and via to the tap, generator Metal2 on the stripe | Metal1 straight to the tap, no Metal2 (`viasrc 0`) | no Metal2 beside the xp and xn drops |

The switches keep their 4 µm fingers, so they still match the one-finger copies in the bias cell, and the quad row pattern A | BB AA BB | A stays mirror-symmetric with four fingers a device. At the same current the narrower switches need a larger VGS, so xp and xn rest lower, and the Gm devices' least VDS over the −25 dBm run of `compress` falls from 0.31 to 0.24 V at ss_cold. The compression did not move with it.

The mixer's input capacitance, which the balun's C2 was sized against, rose by 1.3 fF: 55.4 and 56.0 fF on rfp and rfn against 54.1 and 54.7 fF, from an AC run of the chain at ss_hot and 7920 MHz with 0 V meters between the balun and the mixer. The slightly higher impedance on xp probably lifts the Miller part of the Gm devices' Cgd.

Three other changes were tried and left out:

- The coupling caps C1 and C2 turned over, with their bottom plates on rfp and rfn. A lone 18 µm cap_cmim extracted by Magic has 4.74 fF from its Metal5 bottom plate to the substrate and 2.52 fF from its top plate, so gp and gn would lose only 2.2 fF each, worth about 0.03 dB, while rfp and rfn would gain 2.7 fF.
- Two-finger switches gave only 0.07 dB more in the chain than four (netlist test), with the switches in moderate inversion and xp lower still.
- A longer load pair raises the gain at every corner and the compression with it. R5 and R6 at 10 µm gave +0.49 dB at ss_hot and 7920 MHz, and at 11 µm, with C1 and C2 at 15 µm, the compression at ss_cold rose from 0.80 to 0.84 dB (netlist tests on 9dbd37d).

## Results

Every row from `signoff sim signoff/lofem.toml conv_3432 conv_5544 conv_7128 conv_7920 compress cmfb_loop --corner CORNER -j 2 --out build/sim/final_CORNER` at commit 57cc75e, extracted balun and mixer. The lines before are the extracted figures of the README's results table (commit aa29949).

| row | limit | line | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| cg_3432 (dB) | ≥ 16 | before | 22.14 | 22.46 | 18.56 | 23.13 |
| | | after | 22.49 | 23.57 | 19.71 | 23.37 |
| cg_5544 (dB) | ≥ 16 | before | 25.90 | 25.12 | 21.28 | 27.01 |
| | | after | 26.26 | 26.62 | 22.87 | 27.21 |
| cg_7128 (dB) | ≥ 16 | before | 23.35 | 23.03 | 18.44 | 24.65 |
| | | after | 23.74 | 24.48 | 20.05 | 24.86 |
| cg_7920 (dB) | ≥ 16 | before | 21.25 | 20.90 | 16.18 | 22.65 |
| | | after | 21.69 | 22.31 | 17.78 | 22.91 |
| compression (dB) | ≤ 1 | before | 0.49 | 0.79 | 0.46 | 0.40 |
| | | after | 0.49 | 0.79 | 0.48 | 0.45 |
| cmfb_pm (°) | ≥ 50 | before | 73.4 | 69.7 | 72.2 | 75.1 |
| | | after | 73.5 | 70.2 | 72.4 | 75.1 |

The gain rose most where it was lowest. At ss_hot the chain gained 1.2 to 1.6 dB, at tt only 0.35 to 0.45 dB. The old mixer was weakest at ss_hot (1.80 dB in the stage bench, against 2.96 dB at ss_hot_bcs), and the narrower switches took most of that back, but we have not separated the cause of that corner's extra loss. Every conversion row now holds at least 17.5 dB at every corner, the least being 17.78 dB at ss_hot and 7920 MHz.

At the crossing corners, with `signoff sim crossings/lofem_crossings.toml conv_7920 --corner CORNER -j 2 --out build/sim/final_x_CORNER` at 57cc75e:

| crossing | cg_7920 before (dB) | cg_7920 after (dB) | limit |
|---|---|---|---|
| ff_hot_lowv | 17.15 | 18.06 | ≥ 16 |
| ss_hot_bcs | 14.92 | **15.31** | ≥ 16 |
| ff_cold_wcs | 26.30 | 26.73 | ≥ 16 |

The figures before are those of the crossings document. We reran ss_hot_bcs on the e3e5414 netlists from a scratch deck and got the same 14.92 dB. The compression at ff_cold_wcs is 0.83 dB, against 0.89 dB in the crossings document (`signoff sim crossings/lofem_crossings.toml compress --corner ff_cold_wcs -j 1 --out build/sim/final_xc_ff_cold_wcs`).

`signoff run signoff/mixer.toml -j 2` ends in SIGNOFF PASS at 57cc75e, with zero DRC errors, an LVS match, cmfb_pm 70.2° at worst (ss_cold) and the `swapped_drain` fault caught by LVS.

## Compression at ss_cold

The compression at ss_cold stays at 0.79 dB, above the 0.7 dB we aimed for, and no change inside the mixer brings it there without giving up the gain at ss_hot. We split it by stage with the stage bench's nodes at −45 and −25 dBm and 7128 MHz (scratch decks built from the `compress` runs, 9dbd37d):

| stage (dB) | tt | ss_cold |
|---|---|---|
| LNA | +0.44 | +0.53 |
| balun | −0.37 | −0.57 |
| mixer | −0.55 | −0.73 |
| IF buffer | −0.02 | −0.02 |
| chain | −0.50 | −0.80 |
| mixer input at −25 dBm (mV, rfp − rfn) | 169 | 188 |

The mixer's share follows the square of its input amplitude (0.55 × (188/169)² = 0.68 dB), so it is set by the Gm pair at the level that the LNA and the balun hand it, and not by the wiring. Deleting every cap on xp and xn moved it by only 0.03 dB. Shrinking C1 and C2 to 15 µm lowered the mixer's gain by 0.39 dB and its share of the compression from 0.73 to 0.67 dB, and the chain lost 0.34 dB at ss_cold. Reaching 0.7 dB this way would need about 0.65 dB less drive, which would take cg_7920 at ss_hot below 17.5 dB again.

The balun gives 0.84 dB more at ss_cold than at tt at 7128 MHz (3.42 against 2.58 dB), and compresses 0.2 dB more as well. Its gain rises with the wcs rppd sheet of its loads and with the cold devices' gm at fixed current, so the spread belongs in the balun and its bias, as the next section describes.

## Gain at ss_hot_bcs

The crossing of slow MOS and fast passives gained only 0.39 dB, and still misses 16 dB by 0.69 dB. The stage bench, run at that corner from scratch decks, gives this split:

| stage (dB), ss_hot_bcs, 7920 MHz | e3e5414 | 57cc75e | 57cc75e, ss_hot |
|---|---|---|---|
| LNA | 12.26 | 12.26 | 13.26 |
| balun | 0.83 | 0.79 | 2.16 |
| mixer | 2.96 | 3.40 | 3.47 |
| IF buffer | −1.14 | −1.14 | −1.11 |
| chain | 14.92 | 15.31 | 17.78 |

The mixer gives nearly the same at both corners, while the LNA and the balun lose 1.0 and 1.4 dB to the fast passives, whose lower rppd sheet sets both their loads. At ss_hot the old mixer lost more than at ss_hot_bcs, and the narrower switches recovered that as well, so the same change gave 1.67 dB there and 0.44 dB here. The Gm devices sit at the knee at this corner (VDS 0.210 V against a vdss of 0.207 V), but lifting the switch gate bias by 40 mV moved the gain by less than 0.03 dB, so headroom is not what limits it.

The mixer could still give the missing 0.69 dB, but only through its load, and the load is an rppd as well. With R5 and R6 at 10.5 µm the crossing reached 16.21 dB and ss_hot 18.49 dB, but the compression rose to 0.87 dB at ss_cold and 0.99 dB at ff_cold_wcs, where the wcs sheet lifts the same load (netlist tests on 57cc75e). The spread between the two passive crossings is what the load can't cover, so we kept R5 and R6 at 9 µm. Deleting every wiring cap on xp and xn at ss_hot_bcs gives +1.13 dB, and on gp and gn +0.72 dB, so the remaining wiring alone could not close the gap either.

The balun gives 0.79 dB at ss_hot_bcs against 2.16 dB at ss_hot and 3.42 dB at ss_cold (7128 MHz). Both the crossing and the compression at ss_cold ask the same of it: a differential gain that holds over the rppd corner and temperature, for example a bias current for M3 to M5 that is inversely proportional to an rppd resistor, so that gm times R of the loads holds (as the crossings document proposes for every loaded stage). A balun that gave 0.7 dB more at ss_hot_bcs and 0.65 dB less at ss_cold would meet both the crossing and a compression of 0.7 dB, with the mixer as it is now. We have not simulated such a bias, because the balun and the bias cell are outside this work.

## Commands

```
make netlists lvs-netlists layouts
signoff run signoff/mixer.toml -j 2
signoff sim signoff/lofem.toml stage_gain --corner ss_hot -j 1 --out build/sim/stage_ext
signoff sim signoff/lofem.toml stage_gain --corner ss_hot --schematic -j 1 --out build/sim/stage_sch
signoff sim signoff/lofem.toml conv_3432 conv_5544 conv_7128 conv_7920 compress cmfb_loop --corner CORNER -j 2 --out build/sim/final_CORNER
signoff sim crossings/lofem_crossings.toml conv_7920 --corner CORNER -j 2 --out build/sim/final_x_CORNER
```

The net-deletion, finger-deletion, load-length, bias-shift and stage-split runs above were made from copies of the decks and extracted netlists that these commands wrote, edited by hand, and are not in the project. `make crossings` was not rerun.
