# Balun: gain ratio drifts with process

The first cut balanced its two paths at tt, but without mismatch the CG path came out stronger at ss_cold and ss_hot and weaker at ff_cold.
The cause is the current ratio between the CG path, set by the sink M5 at a small VDS, and the CS path, where M4 sits at a VDS near vdd. With the kit's DIBL that ratio moves with supply and process, and the gain ratio follows it.
Giving R1 and R2 the same length did not help, so the load resistors are not the cause, and longer M4 and M5 cut the drift only a little.
The fix we took was to give the sink more VDS and re-centre the device sizes (see the note on the current-ratio drift, whose figures come from the committed `balun_ac`).

This note records an earlier cell. Its figures were made before `balun_ac` was committed, so they are left out here.
