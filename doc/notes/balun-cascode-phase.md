# Balun: the cascode adds excess phase to the CS path

M4 is now cascoded by M6, an M3 copy with its gate on `vbcg`, so M4 and the sink M5 sit at the same VDS and the two path currents keep their ratio over supply and process. The price is a second node in the CS path. Measured from the balun's own source node at tt (`balun_ac` set-up, scratch decomposition), the CS path lags the CG path by 9.7° at 3.1 GHz and 24.6° at 8 GHz, with the CG path only 0.3 dB stronger at the top than at the bottom. The old cell without the cascode was within 0.5° at tt with the same pole-matching cap.

Two things make the lag. The cascode node (M6's gate-source and junction capacitance, M4's drain junction and Miller-multiplied Cgd, about 77 fF against 12 mS) is a pole near 25 GHz. M4's own transconductance also lags by 9° at 8 GHz at L = 0.2 µm (3.5° at L = 0.13 µm) while the CG device's lags by 1.6°, which behaves like a right-half-plane zero. Together they act partly as a delay, with little amplitude loss. A pole in the CG path (cap on `outp`, or a resistor in series with M3's gate) cancels the phase only with an amplitude tilt of about 0.08 dB per degree, so the gain ratio tilts by up to 0.9 dB across the band once the phase is flat.

## Attempts

Each attempt was scored at tt, nominal, over 3.1 to 8 GHz, with R1 re-trimmed to centre the gain ratio.

| attempt | change | gain ratio | phase |
|---|---|---|---|
| 1 | cap_cmim on `outp` only, 2 to 9 µm square, M4 and M5 at 30u/0.2u | ±0.04 to ±0.52 dB | 6.8..17.8° down to 0.3..5.0° |
| 1b | the same with M4 and M5 at 31u/0.13u | ±0.09 dB at 6 µm, ±0.45 dB at 8 µm | 3.8..10.9°, −0.8..2.1° |
| 2 | rppd of 66 to 200 Ω in series with M3's gate, with the `outp` cap | ±0.28 dB at 0.8..4.4°, ±0.44 dB at −1.0..0.8° | |
| 3 | a cap_cmim from `casc` to `outp` (RHP zero in the CG path), and from `casc` to `outn` (cascode neutralization) | ±0.07 to ±0.29 dB | 6..34°, worse, because both load `casc` |

The cell keeps attempt 1b with an 8 µm cap (about 96 fF). Nominal figures from `balun_ac` are below, and the 16-sample rows miss at every corner.

| corner | gain mismatch, nominal | phase error, nominal | gain mismatch, worst of 16 | phase error, worst of 16 |
|---|---|---|---|---|
| tt | 0.45 dB | 6.3° | 1.26 dB | 7.9° |
| ss_cold | 0.53 dB | 3.5° | 1.18 dB | 5.0° |
| ss_hot | 0.60 dB | 5.5° | 1.35 dB | 6.9° |
| ff_cold | 0.56 dB | 7.7° | 1.47 dB | 9.3° |

## Spread under mismatch

The spread over samples (σ of 0.4 dB on the gain ratio, against 0.1 dB in the old cell) comes from the bias, not from M3, M4 and M5. The `vbsink` replica is a 1:52 copy of M5 (0.6u/0.13u), so its threshold has σ of about 14 mV and the balun current moves by ±35% from sample to sample (1.15 to 1.35 mA seen at tt). M4 and M5 sit near the knee (VDS 0.23 V against a saturation voltage near 0.22 V), so their gm falls when the current rises while M3's grows, and the gain ratio follows the current.

## Next steps

We see two fixes that need a decision above this cell. The sink and M4 need more VDS (about 0.3 V) to leave the knee, but `vbcg` then reaches 0.98 V at ss_cold and its PMOS source drops out of its 10% window. The `vbsink` replica needs more area at the same density, which means more than 20 µA in that branch (40 µA keeps the bias inside 0.3 mA). The residual delay of the cascode needs a non-minimum-phase element in the CG path, or a review of whether the VDS tracking of R13 can be had without a second node in the CS path.

The path-by-path phase split comes from a working decomposition deck that is not in the project. The attempt table comes from `balun_ac` runs on variants in a working copy, of which only attempt 1b was committed (commit 67b3ce0), and the corner table comes from `balun_ac` on that cell.
