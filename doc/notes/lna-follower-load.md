# LNA follower loaded by a wide ML2

With ML2 at 240 um the ML2 gate presented about 430 fF including Miller. The 1.5 mA follower lost 4.8 dB at 7920 MHz, and the coupling capacitor lost another 1.4 dB. The stage-by-stage AC gains in the exploration testbench showed it.
ML2 was shrunk to 28 um at 2.5 mA, and the coupling capacitor was raised to 3 pF. The follower loss is now about 3 dB, and stage 1 carries nearly all of the gain (about 20 dB to d1).
The cost is that stage 2 adds little gain, so its noise and the follower's reach the output almost unattenuated at the band top.

The figures here come from a working AC deck on an earlier LNA, which is not in the project, so they can't be rerun.
