# Mixer: LO level on the switch gates

The LO port has no on-chip termination, so each gate sees nearly the open-circuit voltage of its 50 Ω source (0.447 V peak for 0 dBm differential) less the divider of the pad, the 0.5 pF coupling cap and the gate. The `conv_7128` transient gives 0.378 V peak on `glp` at tt, and 0.371 to 0.384 V at the other corners. This is more than twice the 0.16 V that a matched port would give, and the switches commutate fully with it.

`cmfb_loop` holds the quad at the LO extremes by splitting `vblop` and `vblon` from `vblo` by the LO peak on the gates (±0.39 V since the four-finger switches). If the LO coupling or the pad estimate changes, this value must be read again from the transient.

With the four-finger switches and the extracted mixer (commit 57cc75e), the gate load is smaller, and `glp` swings 0.394 V peak at tt, against 0.360 V with the eight-finger extracted mixer before it (both from a `conv_7128` deck at tt with `glp` saved). `cmfb_loop` now splits the LO bias lines by ±0.39 V to follow it.
