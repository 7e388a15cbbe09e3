# LNA input match needed a third element

The first input network had only L1 shunt at rf_in and Lg in series into the degenerated gate. Its S11 was far above −9 dB at tt, and retuning Lg, L1 and Ls did not reach the limit.
A lossless-network sweep showed why. A shunt L and a series resonant gate form a second-order match, which cannot cover 3.1 to 8 GHz at −9 dB with that gate capacitance.
The network was made third order for a while, with a shunt cap_cmim at `in` and a gate-source capacitor. That cost noise at the band top, so the present LNA instead takes its gate capacitance from a 600 µm ML1 with a smaller Ls (R12 in the design review, and the note on noise and match).

This note records an earlier LNA. Its figures came from a deck that is not in the project, so they are left out here.
