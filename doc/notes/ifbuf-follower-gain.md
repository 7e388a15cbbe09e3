# IF buffer: NMOS follower could not reach −1.5 dB

The NMOS follower gave −2.07 dB at 264 MHz from the mixer's own output impedance into 0.5 pF at tt, in a block AC run with the mixer held at one LO extreme. That run compares the buffered output with the mixer's unloaded output. The 19 kΩ gate-bias rppd took 0.43 dB of it.

Lengthening the bias rppd to about 58 kΩ cut the loading to 0.17 dB, but the follower itself stayed near −1.7 dB. At 0.4 mA its gm is only about 4.2 mS, and gmb, gds and the 0.5 pF load take 0.37, 0.26 and 0.9 mS against it. Widening to 40 µm at L = 0.13 µm or 60 µm at L = 0.2 µm made it worse (−1.92 and −2.08 dB), because the output rose and the shorter VDS raised gds. The best NMOS variant reached −1.84 dB.

The follower is now a PMOS in its own n-well with its bulk on its source, so it has no body effect. Its gate rests at vss through the 58 kΩ rppd and takes the mixer output through the same 1 pF cap_cmim. A PMOS source of 80 µm/0.5 µm feeds it 0.4 mA from vdd, and `vbbuf` is now a 4 µm/0.5 µm PMOS diode in the bias cell fed by an NMOS mirror output. The gate swings below vss by the signal peak, which the rppd and the MIM cap tolerate. A 25 fF load on each output stands for the wiring and the n-well's capacitance to the substrate.

| corner | gain from the mixer (dB) | output level (V) | source VSD at −25 dBm, least (V) | source vdss (V) | current (mA) |
|---|---|---|---|---|---|
| tt | −1.18 | 0.574 | 0.467 | 0.232 | 0.81 |
| ss_cold | −1.19 | 0.658 | 0.268 | 0.196 | 0.74 |
| ss_hot | −1.25 | 0.608 | 0.378 | 0.256 | 0.76 |
| ff_cold | −1.15 | 0.546 | 0.554 | 0.204 | 0.87 |

In the chain the buffer gives −1.02 dB from ifp/ifn at tt. The gain column comes from a working block AC run that is not in the project. The committed block bench `ifbuf_ac` drives each side through a copy of the mixer's rppd load and gives −1.13 dB at tt, −1.11 dB at ss_cold, −1.18 dB at ss_hot and −1.11 dB at ff_cold (`signoff sim signoff/lofem.toml ifbuf_ac --corner CORNER`, schematic). The other columns come from `compress` and a block supply operating point.
