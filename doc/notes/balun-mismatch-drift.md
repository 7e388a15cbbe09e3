# Balun: gain ratio drifts with process

The first cut balances the two paths at tt to 0.09 dB, but without mismatch the CG path is 0.44 to 0.46 dB stronger at ss_cold and ss_hot and 0.33 dB weaker at ff_cold (`balun_ac`, all corners, no samples).
The current ratio between the CG path (set by the sink M5 at a VDS of about 0.27 V) and the CS path (M4 at a VDS near vdd) moves from 0.98 at tt to 1.05 at ss_cold and 0.94 at ff_cold, and the gain ratio follows it.
Giving R1 and R2 the same length did not help, so the load resistors are not the cause. Lengthening M4 and M5 to 0.3 um cut the current drift only from 6.7% to 5.2%.
With 16 samples a corner the worst gain mismatch is 0.74 dB with the replica devices in the run and 0.61 dB with them held at nominal, both at ss_cold, so the row still fails.
The next step is to bring M5's VDS and M4's VDS closer (or cascode the sink) so that the two currents track over vdd and process.

The figures here come from an earlier working `balun_ac` on the first balun, run before the bench was committed, so they can't be rerun as they stand.
