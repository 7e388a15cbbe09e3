# Mixer: Gm pair ran at twice its current

In the first chain operating point at tt, each Gm device carried 0.95 mA, so the pair drew 1.9 mA against the 0.9 mA of the budget. The mixer's conversion gain in the `conv_7128` transient was 10.1 dB from the balun outputs to ifp/ifn instead of +6 dB.

The `vbgm` copy in the bias cell was a single 0.8 µm finger, while the Gm devices had 6 µm fingers, and the switch copy above it ran at a different current density from the switches. Narrow-width effects and the unmatched copy VDS together gave a 47:1 ratio where 30:1 was drawn.

Every device now matches its copy finger for finger. The Gm devices are 22 fingers of 1 µm over a one-finger 1 µm copy, and the switches are 8 fingers of 4 µm over one-finger 4 µm copies in both the `vbgm` stack and the `vblo` diode. The switches have since gone to 4 fingers of 4 µm, which keeps the finger match with the copies (`doc/notes/core-gain.md`). With the 20 µA copy current the pair carries 0.93 mA at tt, 0.83 mA at ss_cold and 1.01 mA at ff_cold (`cmfb_loop`).

At the right current the mixer gave 8.1 dB, and the rppd load pair was shortened from 11.5 µm to 7.7 µm. The mixer gain in the chain is now 6.1 dB at tt and ss_cold, 6.4 dB at ff_cold and 4.7 dB at ss_hot, read from the balun and mixer outputs of a `conv_7128` style transient.
