# Mixer: PMOS load headroom

The first loads were 40 µm/0.5 µm. At 0.45 mA their saturation voltage (the model's vdss) was 0.32 V at tt, far above the 0.17 V that a 0.4 V drop to `vcm` leaves after a 0.18 V peak swing and 0.05 V of margin.

Widening helps only down to about 0.18 V, because the devices reach moderate inversion. A sweep at 0.45 mA gave these figures.

| PMOS W/L (µm) | vdss tt (V) | vdss ss_cold (V) | ro tt (kΩ) |
|---|---|---|---|
| 40/0.5 | 0.32 | 0.28 | 7.4 |
| 80/0.5 | 0.24 | 0.21 | 10.8 |
| 120/0.5 | 0.21 | 0.18 | 11.4 |
| 200/1 | 0.22 | 0.19 | 17.7 |

We took 160 µm/0.5 µm loads and moved `vcm` to 0.45 V below vdd (RCM in the bias cell lengthened to 41 µm). The drop is 0.46 V at ss_cold and 0.42 V at ff_cold, because it follows the rppd corner. With the 0.18 V peak of the budget that leaves 0.28 V against 0.21 V needed at ss_cold, and 0.24 V against 0.22 V at ff_cold.

The low side still has room. The Gm drains (xp, xn) stay at 0.19 V or more over the −25 dBm run of `compress` at every corner, because the switch gates sit on `vblo` and the LO lifts xp on each half cycle.

The chain gain is still above its budget, so `compress` sees 0.29 V peak on each mixer output at ff_cold, and there the loads drop 13 mV below vdss plus 0.05 V. The compression row still holds at 0.95 dB. The margin returns once the chain is at its budgeted gain.
