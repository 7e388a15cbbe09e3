# Bias: vbcg stack starves its PMOS source at ss_cold

The first vbcg replica was an M3 copy over an M4 copy, both diode-connected, fed by a 20 µA PMOS mirror output.
Narrow copies at the balun's current density needed more than the supply. Wider copies at a lower density brought vbcg into range at tt and ss_hot, but at ss_cold the two thresholds still needed nearly all of the 1.08 V supply, so the PMOS output carried about half its current and no longer tracked the reference.
The fix came from the balun side. With M4's gate AC-coupled, vbcg is one VGS above the sink's VDS, and it now comes from an M3 copy over an rppd drop. `bias_op` prints every branch current and the worst departure, which the `bias_branch_error` row holds within 10% at every corner.

This note records an earlier cell. Its figures were made before `bias_op` was committed, so they are left out here.
