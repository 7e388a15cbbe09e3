# CMFB: output railed with undersized loads

In the first chain operating point at tt, `pgate` sat at 0.27 V and `cms` at 0.69 V, 0.11 V under `vcm`. The 40 µm/0.5 µm loads could not carry the 0.95 mA that each Gm device drew at a 0.4 V drop, so the amplifier ran out of range and the loop lost the output level.

With the Gm current corrected and the loads widened to 160 µm, `cms` sits within 1 mV of `vcm` and `pgate` is at 0.65 V at tt. The amplifier's input pair moved to L = 1 µm, where the threshold is lower, so the tail keeps about 0.2 V at ss_cold, and its PMOS mirror runs at the loads' current density so that `pgate` is centred on the diode voltage.

`cmfb_loop` gives the loop gain from a Tian probe between `pgate_amp` and `pgate_load`, at the running-LO mean and with `vblop` and `vblon` split by ±0.38 V each way.

| corner | PM mean (°) | PM extremes (°) | UGF mean (MHz) |
|---|---|---|---|
| tt | 74.6 | 74.4 | 443 |
| ss_cold | 71.2 | 72.2 | 468 |
| ss_hot | 73.7 | 75.4 | 402 |
| ff_cold | 76.2 | 76.1 | 484 |

The loop gain is 57 dB at DC at tt, and the 1 pF Miller capacitor from `pgate` to `cms` sets the crossing. At ff, 1.08 V and 85 °C the margin is 79.7°. The PMOS loads carry all of the Gm current in every state (the bench prints a share of 1), because the rppd load pair only reaches the amplifier's gate.
