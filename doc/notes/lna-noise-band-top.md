# LNA noise figure is high at 8 GHz

The first LNA missed the 5 dB NF limit at 8 GHz, most of all at ss_hot, while it met it at 3.1 and 5.5 GHz.
At 8 GHz ML1 was the largest contributor, followed by its narrow cascode, whose c1 node let its channel noise through at high frequency. The follower, ML2 and the sink came next.
A gate-source capacitor that the first match needed lowered the effective fT of ML1 and raised its noise at the band top.
The present LNA takes all of its gate capacitance from ML1's own width and has no capacitor across the gate (R12 in the design review). Its figures are in the note on noise and match, from the committed `lna_noise` and `sparam`.

This note records the first LNA. Its figures were made before `lna_noise` was committed, so they are left out here.
