# Balun: the cascode adds excess phase to the CS path

M4 was cascoded by M6, an M3 copy with its gate on `vbcg`, so M4 and the sink M5 sat at the same VDS and the two path currents kept their ratio over supply and process. The price is a second node in the CS path. At tt the CS path lagged the CG path by about 10° at 3.1 GHz and 25° at 8 GHz, while the old cell without the cascode was within a degree with the same pole-matching cap.

Two things make the lag. The cascode node (M6's gate-source and junction capacitance, M4's drain junction and Miller-multiplied Cgd) is a pole in the low tens of gigahertz. M4's own transconductance also lags more than the CG device's does at 8 GHz, which behaves like a right-half-plane zero. Together they act partly as a delay, with little amplitude loss. A pole in the CG path (cap on `outp`, or a resistor in series with M3's gate) cancels the phase only with an amplitude tilt, so the gain ratio tilts across the band by most of the limit once the phase is flat.

## Attempts

Each attempt was scored at tt, nominal, over 3.1 to 8 GHz, with R1 re-trimmed to centre the gain ratio.

1. A cap_cmim on `outp` only, 2 to 9 µm square, with M4 and M5 at 30u/0.2u. The phase came down only as the gain ratio tilted.
2. The same with M4 and M5 at 31u/0.13u (attempt 1b). This was the best trade and was committed.
3. An rppd in series with M3's gate, with the `outp` cap. It flattened the phase further but tilted the ratio more.
4. A cap_cmim from the cascode node to `outp` (a right-half-plane zero in the CG path), and from the cascode node to `outn` (neutralization). Both loaded the cascode node and made the phase worse.

The cell kept attempt 1b with an 8 µm cap (about 96 fF). Its figures from `balun_ac` are below, and the 16-sample rows missed at every corner.

| corner | gain mismatch, nominal | phase error, nominal | gain mismatch, worst of 16 | phase error, worst of 16 |
|---|---|---|---|---|
| tt | 0.45 dB | 6.3° | 1.26 dB | 7.9° |
| ss_cold | 0.53 dB | 3.5° | 1.18 dB | 5.0° |
| ss_hot | 0.60 dB | 5.5° | 1.35 dB | 6.9° |
| ff_cold | 0.56 dB | 7.7° | 1.47 dB | 9.3° |

## Spread under mismatch

The spread over samples (σ of 0.4 dB on the gain ratio, against 0.1 dB in the old cell) comes from the bias, not from M3, M4 and M5. The `vbsink` replica is a 1:52 copy of M5 (0.6u/0.13u), so its threshold has σ of about 14 mV and the balun current moves by ±35% from sample to sample. M4 and M5 sit near the knee, so their gm falls when the current rises while M3's grows, and the gain ratio follows the current.

## Next steps

We see two fixes that need a decision above this cell. The sink and M4 need more VDS (about 0.3 V) to leave the knee, but `vbcg` then reaches 0.98 V at ss_cold and its PMOS source drops out of its 10% window. The `vbsink` replica needs more area at the same density, which means more than 20 µA in that branch (40 µA keeps the bias inside 0.3 mA). The residual delay of the cascode needs a non-minimum-phase element in the CG path, or a review of whether the VDS tracking of R13 can be had without a second node in the CS path.

The corner table comes from `signoff run signoff/lofem.toml` with `balun_ac` at commit 67b3ce0, which holds attempt 1b. The other attempts and the path-by-path phase split were run on variants and a decomposition deck that are not in the project, so only their outcome is given here.
