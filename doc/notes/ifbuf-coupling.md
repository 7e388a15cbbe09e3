# IF buffer: coupling divider loss

With a 0.5 pF coupling cap the gate lost 0.30 dB to its own parasitics (Cgd, the bootstrapped Cgs and the rppd's capacitance),
and the buffer gain came out at -1.82 dB at tt (bench `ifbuf_ac`).
Doubling the cap to 1 pF (26 um square) cut the divider to 0.14 dB and the gain to -1.66 dB at tt.
The extra bottom-plate load on the mixer output is small, and the input capacitance stays near 20 fF a side.

The figures here come from an earlier working `ifbuf_ac` on the NMOS buffer, which is not in the project, so they can't be rerun.
