# IF buffer: coupling divider loss

With a small coupling cap the follower's gate lost a noticeable part of the signal to its own parasitics (Cgd, the bootstrapped Cgs and the rppd's capacitance), and the buffer missed its gain budget.
Doubling the cap to 1 pF (26 µm square) halved that divider. The extra bottom-plate load on the mixer output is small because the bottom plate sits on the driven side.

This note records the earlier NMOS buffer. Its figures came from a deck that is not in the project, so they are left out here. The committed `ifbuf_ac` serves the present PMOS buffer.
