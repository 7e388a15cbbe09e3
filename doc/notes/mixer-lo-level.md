# Mixer: LO level on the switch gates

The LO port has no on-chip termination, so each gate sees nearly the open-circuit voltage of its 50 Ω source (0.447 V peak for 0 dBm differential) less the divider of the pad, the 0.5 pF coupling cap and the gate. The `conv_7128` transient gives 0.378 V peak on `glp` at tt, and 0.371 to 0.384 V at the other corners. This is more than twice the 0.16 V that a matched port would give, and the switches commutate fully with it.

`cmfb_loop` holds the quad at the LO extremes by splitting `vblop` and `vblon` from `vblo` by ±0.38 V. If the LO coupling or the pad estimate changes, this value must be read again from the transient.
