# LNA noise figure is high at 8 GHz

This is open. `lna_noise` gives a maximum NF of 5.2 dB at tt and 6.6 dB at ss_hot, against a 5 dB limit and a 4 dB budget at tt. At 3.1 and 5.5 GHz it is 3.6 and 4.0 dB at tt.
At 8 GHz, ML1 is the largest contributor, followed by its cascode. The cascode is only 36 um wide, so the c1 node lets its channel noise through at high frequency. The follower, ML2 and the sink come next.
The 370 fF gate-source extension that the match needs lowers the effective fT of ML1, which raises its noise at the band top.
Candidate fixes are a wider cascode with c1 headroom re-checked at ss_cold, a smaller gate-source extension traded against the match, and more current in ML1.

The figures here come from an earlier working `lna_noise` on the first LNA, run before the bench was committed, so they can't be rerun as they stand.
