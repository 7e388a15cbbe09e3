# Balun: stacked CG bias above the supply

With M4's gate DC-coupled to M3's source, the CG gate bias is VGS(M4) + VGS(M3). A replica stack of an M3 copy over an M4 copy, fed from an ideal source, needed more than the 1.2 V supply at tt, so no PMOS mirror in `bias` could deliver it, let alone at 1.08 V.
We now couple M4's gate to M3's source through a cap_cmim (C8) and bias it from `vbsink` through a long rppd (R3). The sink M5 and M4 sit on the same gate voltage, so both path currents follow one replica branch (the `vbsink` diode). `vbcg` then only sets the sink VDS, and it comes from an M3 copy over a level resistor. The present levels at every corner are printed by `bias_op` (`signoff sim signoff/lofem.toml bias_op --corner CORNER`).
The extra high-pass corner sits in the low megahertz and adds well under a degree of lead on the CS path at 3.1 GHz.

This note records an earlier cell. Its figures were made with an ideal bias source before `balun_ac` was committed, so they are left out here.
