# Bias: vbcg stack starves its PMOS source at ss_cold

The vbcg replica is an M3 copy over an M4 copy, both diode-connected, fed by a 20 uA PMOS mirror output.
With the copies at 0.4 um (50 uA/um, the density of a 20 um M3 at 1 mA) the stack needed 1.18 V at tt, and the PMOS output carried 4 uA.
Widening the copies to 8 um (2.5 uA/um) brings vbcg to 0.90 V at tt and 0.92 V at ss_hot.
At ss_cold the two thresholds still need about 1.04 V under a 1.08 V supply, so the PMOS output carries 11 uA instead of 20 uA (bench `bias_op`).
The output voltage is then close to right but no longer tracks the reference.
A fix needs either lower current density in the balun's M3 and M4 (wider devices) or a vbcg that stacks one VGS on an rppd drop, and it is the balun designer's call.

The figures here come from an earlier working `bias_op` on the first bias cell, run before the bench was committed, so they can't be rerun as they stand.
