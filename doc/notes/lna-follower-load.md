# LNA follower loaded by a wide ML2

A wide ML2 presented a large gate capacitance, Miller included, and the follower and its coupling capacitor lost several dB at 7920 MHz.
ML2 was made much narrower and the coupling capacitor larger, so stage 1 now carries nearly all of the gain.
The cost is that stage 2 adds little gain, so its noise and the follower's reach the output almost unattenuated at the band top.

This note records an earlier LNA. Its figures came from a deck that is not in the project, so they are left out here.
