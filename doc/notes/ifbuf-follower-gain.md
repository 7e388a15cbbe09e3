# IF buffer: NMOS follower could not reach −1.5 dB

The NMOS follower missed the −1.5 dB budget at 264 MHz from the mixer's own output impedance into 0.5 pF at tt by about half a decibel, and the 19 kΩ gate-bias rppd's loading was most of the excess.

Lengthening the bias rppd to about 58 kΩ cut the loading, but the follower itself still missed. At 0.4 mA its gm is small, and gmb, gds and the 0.5 pF load all take a share against it. Wider devices made it worse, because the output rose and the shorter VDS raised gds.

The follower is now a PMOS in its own n-well with its bulk on its source, so it has no body effect. Its gate rests at vss through the 58 kΩ rppd and takes the mixer output through the same 1 pF cap_cmim. A PMOS source of 80 µm/0.5 µm feeds it 0.4 mA from vdd, and `vbbuf` is now a 4 µm/0.5 µm PMOS diode in the bias cell fed by an NMOS mirror output. The gate swings below vss by the signal peak, which the rppd and the MIM cap tolerate. A 25 fF load on each output stands for the wiring and the n-well's capacitance to the substrate.

| corner | output level (V) | source VSD at −25 dBm, least (V) | source vdss (V) | current (mA) |
|---|---|---|---|---|
| tt | 0.574 | 0.467 | 0.232 | 0.81 |
| ss_cold | 0.658 | 0.268 | 0.196 | 0.74 |
| ss_hot | 0.608 | 0.378 | 0.256 | 0.76 |
| ff_cold | 0.546 | 0.554 | 0.204 | 0.87 |

The committed block bench `ifbuf_ac` drives each side through a copy of the mixer's rppd load and gives −1.13 dB at tt, −1.11 dB at ss_cold, −1.18 dB at ss_hot and −1.11 dB at ff_cold (`signoff sim signoff/lofem.toml ifbuf_ac --corner CORNER`, schematic). The table's columns come from `compress` and the `supply` bench in `signoff run signoff/lofem.toml`, at the commit that brought in the PMOS buffer. The NMOS figures came from a block AC run that is not in the project, so they are left out.
