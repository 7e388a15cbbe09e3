# LNA gain spread between tt and ss_hot

The LNA targets are 15 dB from the pin to d2 at tt and 7128 MHz and at least 13 dB at ss_hot and 7920 MHz. The `sparam` testbench shows 3.5 dB between these two points, so both can't be held together. From tt at 7128 MHz (16.6 dB) the response falls 1.4 dB to 7920 MHz, and the ss_hot corner takes another 2.1 dB (13.1 dB).

Most of the corner loss is ML1's current, which falls from 3.04 mA to 2.50 mA at 1.08 V (see the note on the LNA noise at ss_hot). The follower and ML2 lose current too (1.55 to 1.37 mA and 2.46 to 2.28 mA). We set C4 so that ss_hot at 7920 MHz keeps 13 dB, because the conversion-gain rows rest on it, and tt at 7128 MHz lands 1.6 dB above its budget. ff_cold at 7128 MHz reaches 18.0 dB, which the compression run must cover.

The low band end is also short. The gain at 3.1 GHz is 11.5 dB at tt and 9.1 dB at ss_hot, because the stage-1 tank is tuned to 5.5 to 6 GHz and stage 2 can't be tuned against the low CG input impedance at d2. The chain at 3432 MHz must be checked against 16 dB at ss_hot.
