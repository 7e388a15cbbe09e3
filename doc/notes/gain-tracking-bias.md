# Bias: a Gm current that follows the rppd sheet and temperature

The mixer's Gm pair now takes its current from a Widlar source on an rppd in the bias cell, so the chain's gain no longer rises as far at ss_cold, where the rppd loads are at their high sheet and the cold devices have the most gm, and it holds up at ss_hot_bcs. The `vblo` level sits 30 mV higher than before, which gives the Gm pair more VDS at −25 dBm. The balun's bias is unchanged.

## Which lever

Every figure in this section comes from decks that `signoff sim` wrote at commit 15211dc (the chain with the re-matched LNA), rerun by hand with one bias device changed. At that commit the LNA gives about 1 dB more than the figures in the note on the core's gain, so the compression at ss_cold was 1.044 dB and `cg_7920` at ss_hot_bcs was already 16.24 dB.

| change in the bias cell | ss_hot_bcs, chain at 7920 MHz | ss_cold, compression | ss_cold, gain at −45 dBm |
|---|---|---|---|
| none | 16.24 dB (LNA 13.21, balun 0.76, mixer 3.41) | 1.044 dB | 25.53 dB |
| balun current +30 % (MR4 1.85 µm) | 16.57 dB (LNA 12.10, balun 2.20, mixer 3.41) | 1.109 dB | 25.77 dB |
| Gm current +20 % (MRGM 0.83 µm) | 17.15 dB (mixer 4.31) | 1.239 dB | 26.82 dB |
| Gm current −20 % (MRGM 1.25 µm) | not run | 0.857 dB | 23.89 dB |

The balun's current is a weak lever on the chain. Its CG input is most of the load on `d2`, so a larger gm3 raises the balun's own gain but takes nearly as much from the LNA (+1.43 dB against −1.11 dB). At ss_cold more balun current did not relieve the compression either, because the small gain rise outweighs the extra sink current. A balun current inversely proportional to an rppd would give about 10 % more at ss_hot_bcs and 9 % less at ss_cold, worth roughly +0.1 dB at the crossing by the +30 % run, so we left the balun alone.

The Gm current moves the chain's gain by about 0.08 dB a percent, and the compression at ss_cold follows the gain, so that is the lever. The Gm current has to fall to about 0.6 of its tt value at ss_cold while it stays near 1 at ss_hot, where `cg_7920` keeps little margin. A current of ΔVGS over an rppd, with the MOS pair in weak inversion, is proportional to T/R, which gives about 0.73 at ss_cold and 1.0 at ss_hot on its own. A fixed current taken off the result steepens it.

## Circuit

| device | size | role |
|---|---|---|
| MPWA | PMOS 6u/2u | 2.5 µA from the PMOS mirror into MNWA |
| MNWA | NMOS 10u/0.5u, 2 fingers | Widlar diode, weak inversion |
| MNWB | NMOS 80u/0.5u, 8 fingers | eight times MNWA, source on RW |
| RW | rppd 0.5 × 124 µm (about 64 kΩ) | sets the Widlar current, 1.6 µA at tt |
| MPT | PMOS 3u/2u | mirror diode for the Widlar current |
| MP7 | PMOS 55u/2u, 16 fingers (was 48u from `pref`) | 18.3 times MPT, 29.5 µA into `vbgm` at tt |
| MNGS | NMOS 0.95u/4u, gate on `iref` | takes a fixed 9.5 µA off `vbgm` |
| MP8 | PMOS 24u/2u, 4 fingers (was 48u) | `vblo` branch at 10 µA |
| RLO | rppd 0.5 × 75 µm (was 31 µm) | 0.39 V at 10 µA under the `vblo` diode |

The `vbgm` replica stack (MRSW over MRGM) and the `vblo` diode MRLO keep their one-finger sizes. MNWB settles where n·kT/q·ln(8·I_A/I_B) equals I_B·R_W, so its current follows T over the sheet, and MNWA's current enters only through the logarithm. The Widlar pair is not a self-biased loop. It hangs on the 50 µA reference through MPWA, so it has no second operating point and needs no start-up circuit. `bias_op` ramps the supply and the reference together and finds every branch settled (drift at most 5·10⁻⁵ %).

The `vblo` branch was halved to pay for the Widlar legs and MP7's larger feed, and RLO was lengthened so that `vblo` sits at the same place as before at half the current and then 30 mV higher (0.856 V at tt against 0.825 V). Without that step the compression at ss_cold stayed at 0.755 dB with the Widlar bias in place.

DC operating point of the bias cell alone (a scratch deck, not in the project):

| corner | Widlar current | `vbgm` branch | ratio to tt |
|---|---|---|---|
| tt | 1.62 µA | 20.2 µA | 1.00 |
| ss_cold | 1.21 µA | 12.3 µA | 0.61 |
| ss_hot | 1.59 µA | 19.5 µA | 0.97 |
| ff_cold | 1.57 µA | 19.4 µA | 0.96 |
| ss_hot_bcs | 1.85 µA | 24.1 µA | 1.20 |
| ff_cold_wcs | 1.34 µA | 15.2 µA | 0.75 |
| ff_hot_lowv | 1.80 µA | 23.6 µA | 1.17 |

At tt the branch moves from 19.1 µA at 1.08 V to 21.0 µA at 1.32 V.

## Design currents in bias_op

The Widlar current has no fixed design value, so `bias_op` prints it (`widlar_ua`) and counts it in the bias supply but leaves it out of the branch error, as it does for the `vbcg` feed. The `vbgm` branch is checked against 18.33 times the measured Widlar current less 9.5 µA (`vbgm_design_ua`), which catches an error in MP7, MPT or MNGS. MPWA is checked against 2.5 µA, MNGS against 9.5 µA and the `vblo` branch against 10 µA.

## Results

Every row at commit 4798825, balun and mixer extracted, the other cells from their schematics. The figures before are from the same benches at commit 15211dc, where they were run.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| compression, before (dB) | ≤ 0.7 | 0.585 | **1.044** | not run | 0.516 |
| compression, after (dB) | ≤ 0.7 | 0.599 | 0.585 | 0.554 | 0.487 |
| chain gain at −45 dBm, before (dB) | | 24.15 | 25.53 | not run | 25.06 |
| chain gain at −45 dBm, after (dB) | | 24.05 | 22.08 | 20.38 | 24.70 |
| cg_3432 (dB) | ≥ 17.5 | 21.88 | 20.71 | 19.42 | 22.22 |
| cg_5544 (dB) | ≥ 17.5 | 25.94 | 23.65 | 22.69 | 26.37 |
| cg_7128 (dB) | ≥ 17.5 | 24.02 | 22.05 | 20.35 | 24.68 |
| cg_7920 (dB) | ≥ 17.5 | 22.14 | 20.10 | 18.23 | 22.88 |
| cmfb_pm (°) | ≥ 50 | 73.4 | 69.1 | 72.3 | 74.8 |
| Gm pair current (mA, `cmfb_loop`) | | 0.85 | 0.53 | 0.81 | 0.83 |
| least Gm VDS at −25 dBm (V) | | 0.270 | 0.294 | 0.288 | 0.256 |
| balun_gain_mismatch, worst of 16 (dB) | ≤ 0.6 | 0.481 | 0.459 | 0.383 | 0.351 |
| balun_phase_error, worst of 16 (°) | ≤ 5 | 3.21 | 2.70 | 3.70 | 2.75 |
| balun tilt without mismatch (dB) | ≤ 0.15 | 0.091 | 0.106 | 0.113 | 0.075 |
| bias branch error (%) | ≤ 10 | 2.2 | 8.4 | 5.8 | 5.7 |
| bias cell supply (µA, `bias_op`) | | 329.7 | 298.7 | 308.8 | 352.9 |

The worst branch error at ss_cold is the `vblo` branch (9.16 µA against 10 µA), whose PMOS unit has only 0.13 V of VSD at 1.08 V under the higher `vblo`. At tt the supply takes 13.38 mW, and the blocks draw 6.98 mA (LNA), 2.01 mA (balun), 0.97 mA (mixer), 0.08 mA (CMFB) and 0.79 mA (IF buffer). `bias_op` puts the bias cell at 329.7 µA with the 50 µA reference, against 326 µA before, so it stays just inside 10 % of its 0.3 mA budget.

At the crossing corners:

| crossing | cg_7920, before (dB) | cg_7920, after (dB) | compression, after (dB) |
|---|---|---|---|
| ss_hot_bcs | 16.24 | 17.08 | 0.477 |
| ff_hot_lowv | not run | 19.05 | not run |
| ff_cold_wcs | not run | 25.41 | 0.829 |

The compression at ff_cold_wcs is where it was in the note on the core's gain (0.83 dB). There the Gm current falls to 0.75 of tt, but the wcs sheet lifts the mixer's load pair with it. The Gm pair gives 0.81 mA at ss_hot against about 0.85 mA at tt, so `cg_7920` at ss_hot lost 0.55 dB to this change (18.78 dB before in the stage bench), most of it to the higher `vblo`.

## Tries that were left out

| variant | ss_cold compression | ss_cold gain at −45 dBm |
|---|---|---|
| Widlar at 3.3 µA, `vbgm` ratio 0.58 at ss_cold, `vblo` copy 2 µm at 10 µA | 0.695 dB | 22.38 dB |
| same, ratio 0.53, `vblo` branch as before | 0.708 dB | 21.89 dB |
| final Widlar, ratio 0.62, `vblo` as before (RLO 69 µm at 10 µA) | 0.755 dB | 22.71 dB |
| final Widlar, RLO 75 µm (kept) | 0.585 dB | 22.08 dB |
| final Widlar, RLO 81 µm | 0.479 dB | 21.60 dB |

Below a ratio of about 0.6 the Gm pair's lower overdrive costs more linearity than its lower output saves, so the compression stops falling. The first variant drew 347 µA in the bias cell at tt, over its budget, which is why the legs were cut. RLO at 81 µm gives more margin at ss_cold but costs another 0.5 dB of gain at ss_hot, where `cg_7920` keeps the least.

## Commands

```
make netlists lvs-netlists
signoff sim signoff/lofem.toml bias_op -j 2 --out build/sim/k_biasop
signoff sim signoff/lofem.toml compress conv_7920 conv_7128 conv_5544 conv_3432 cmfb_loop --corner CORNER -j 2 --out build/sim/k_CORNER
signoff sim signoff/lofem.toml balun_ac --samples 0 -j 1 --out build/sim/k_balun0
signoff sim signoff/lofem.toml balun_ac -j 1 --out build/sim/k_balun
signoff sim signoff/lofem.toml supply --corner tt -j 2 --out build/sim/k_supply
signoff sim crossings/lofem_crossings.toml conv_7920 compress --corner ss_hot_bcs -j 1 --out build/sim/k_x1
signoff sim crossings/lofem_crossings.toml conv_7920 --corner ff_hot_lowv -j 1 --out build/sim/k_x2
signoff sim crossings/lofem_crossings.toml conv_7920 --corner ff_cold_wcs -j 1 --out build/sim/k_x3
signoff sim crossings/lofem_crossings.toml compress --corner ff_cold_wcs -j 1 --out build/sim/k_x3c
```

The figures before came from `signoff sim signoff/lofem.toml compress --corner CORNER -j 1`, `stage_gain --corner ss_hot` and `signoff sim crossings/lofem_crossings.toml conv_7920 --corner ss_hot_bcs` at 15211dc. The lever table, the tries and the stage split at ss_hot_bcs were run by hand on copies of those decks with the bias netlist edited, and the DC table on a scratch deck of the bias cell alone, so only their outcome is given here. `make crossings`, `signoff run` and the fault rows were not run. The planted fault on the `vbsf` diode still applies to the bias schematic.
