# IF buffer: no headroom with a DC-coupled follower

The first idea was a long-channel NMOS follower with its gate straight on the mixer output.
The threshold does fall with length in this kit, but at 0.4 mA the follower still needed too much VGS, and its output sat below what the swing and its sink's VDS need at ss_cold.
We moved to an AC-coupled gate, a cap_cmim from the mixer output with a long rppd to the gate bias, so the gate can rest where the follower needs it.
The follower stays saturated because its VGD is only the signal peak.
The present buffer is a PMOS follower (departure D1 in the design review), and `ifbuf_ac` prints its output common mode and gain at every corner.

This note records the earlier NMOS buffer. Its figures came from working decks that are not in the project, so they are left out here.
