# Bias: mirror branches at the supply corners

With the first cut's NMOS feed (5u/1u diode, 2u/1u feeds) and 16u/0.5u PMOS mirror, every PMOS output carried 22.2 to 22.7 µA at ff_cold, 13% high (`bias_op`, ff_cold). The 50 µA diode sat at 0.42 V, in weak inversion, while the feed into the PMOS diode sat at 0.88 V, so DIBL lifted the feed by 6 to 8%. Lengthening the NMOS devices to 3 µm at the same W/L changed little (21.9 µA), because the current density stayed the same.

The NMOS mirror now runs in strong inversion (5u/4u diode at about 0.7 V, 2u/4u feeds), which makes the feed almost independent of its VDS. The PMOS mirror is 48u/2u, so an output holds 95% of its current down to 0.16 V of VSD at ss_cold, which the `vbcg` branch needs.

The `vbcg` branch is now one M3 copy over a level rppd (0.23 V at 20 µA at tt) instead of an M3 copy over an M4 copy. It gives 0.85 V at tt and 0.93 V at ss_cold.

| corner | worst branch | its current | every branch | bias supply |
|---|---|---|---|---|
| tt | vbcg | 19.85 µA | 19.85 to 20.26 µA | 271 µA |
| ss_cold | vbcg | 18.55 µA | 18.55 to 19.94 µA | 262 µA |
| ss_hot | vbcg | 18.90 µA | 18.90 to 19.78 µA | 264 µA |
| ff_cold | ibcmfb | 20.99 µA | 20.52 to 20.99 µA | 278 µA |

The 50 µA reference is counted in the bias supply. This table predates the two later changes to the `vbcg` branch, a shorter level rppd and a feed from vdd into it (`doc/notes/balun-bias-tracking.md`), so `bias_op` now prints other levels and a larger bias supply.
