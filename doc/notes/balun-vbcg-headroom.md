# Balun: stacked CG bias above the supply

With M4's gate DC-coupled to M3's source, the CG gate bias is VGS(M4) + VGS(M3). The first balun bench (`balun_ac`, tt, M3 and M4 at 20u/0.2u and 1 mA) fed the M3-over-M4 replica stack from an ideal 40 uA and found vbcg = 1.30 V, above the 1.2 V supply, so no PMOS mirror in `bias` could deliver it, let alone at 1.08 V.
We now couple M4's gate to M3's source through a 1 pF cap_cmim (C8) and bias it from `vbsink` through a 20k rppd (R3). The sink M5 is a copy of M4 on the same gate voltage, so both path currents follow one replica branch (the `vbsink` diode). `vbcg` then only sets the sink VDS, and it comes from an M3 copy over a level resistor at 0.86 V (tt) and 0.96 V (ss_cold).
The extra high-pass corner is near 8 MHz, which adds about 0.15 deg of lead on the CS path at 3.1 GHz.

The figures here come from an earlier working `balun_ac` with an ideal bias source, run before the bench was committed, so they can't be rerun as they stand.
