# Balun: current-ratio drift without the cascode

The balun is back on the topology without a cascode. `d2` drives one 2 pF cap_cmim onto M3's source, M4's gate takes that node through a second cap_cmim and sits on `vbsink` through a 20k rppd, and a 3.5 µm cap_cmim on `outp` matches the output poles. M3 and the sink M5 are 60u/0.13u and M4 is 40u/0.13u. The sink is 1.5 times M4 because M4 runs at about 1.07 V of VDS and the sink at 0.28 V, and at L = 0.13 µm that VDS step alone is worth 40% of current. The two paths carry 0.96 and 1.0 mA at tt, and the differential gain from `d2` is 4.9 to 5.2 dB.

In `bias`, the `vbsink` diode is a 2.4u/0.13u sink copy at 40 µA (the sink's density), fed by two 20 µA PMOS units, and the `vbcg` diode is a 1.2u/0.13u M3 copy over a 23 µm rppd. That gives 0.28 V of sink VDS at tt and puts `vbcg` at 0.93 V at ss_cold, where its PMOS unit still carries 18.5 µA. The wider M3 is what makes room for the extra 50 mV of sink VDS under 1.08 V. `bias_op` counts both `vbsink` units in its bias supply figure.

## Results

Attempt 1 is the cell above (`balun_ac`, schematic, 16 samples a corner).

| corner | gain mismatch, nominal | gain mismatch, worst of 16 | phase error, worst of 16 |
|---|---|---|---|
| tt | 0.24 dB | 0.55 dB | 2.5° |
| ss_cold | 0.41 dB | 0.76 dB | 2.0° |
| ss_hot | 0.31 dB | 0.68 dB | 2.6° |
| ff_cold | 0.35 dB | 0.72 dB | 2.5° |

The phase row now holds with margin at every corner. The gain row holds only at tt. The signed ratio runs from −0.55 to +0.27 dB over the tt samples and from −0.14 to +0.76 dB over the ss_cold samples, so no R1 trim can bring both within 0.6 dB. With the newer LNA, mixer and IF buffer cells and their bias branches, the tt figures are 0.25 dB nominal and 0.66 dB worst of 16 for the gain, and 1.9° worst for the phase.

## What is left of the drift

Two things add up. Without mismatch the CG path is 0.2 to 0.4 dB stronger at the ss corners and about 0.3 dB weaker at ff_cold than at tt, a span of about 0.75 dB. Over 16 samples the ratio has σ of 0.22 dB at each corner, which adds ±0.35 dB.

The span follows the M4-to-sink current ratio, which rises by several percent from ss_cold to ff_cold. About half of that is supply (M4's VDS follows vdd while the sink's is set by `vbcg`), and half is process and temperature at a fixed supply. We tried the following in the cell, each over the four corners without mismatch and with R1 re-centred:

- M3 40u, M4 31u and the sink 43u at L = 0.13 µm with 0.31 V of sink VDS, which narrowed the span most but put `vbcg` near 1.0 V at ss_cold, too high for its PMOS unit;
- the same at 0.24 V of sink VDS, no better than the present cell;
- the same with M4's VDS lowered by 0.2 V through a bypassed rppd in series with R2, which cost phase;
- all three devices at L = 0.16 µm, and at L = 0.2 µm;
- M3 at 100u for more sink VDS under the same `vbcg`;
- M3 and the sink at 80u with M4 at 52u.

None brought the span without mismatch much below 0.6 dB.

A longer channel does not help. At L = 0.2 µm the supply alone still moves the ratio almost as much as at 0.13 µm. More sink VDS does help, but `vbcg` can't rise above about 0.93 V at ss_cold without its PMOS unit dropping out of the 10% window. A wider M3 buys that headroom only by running M3 at a lower density than M4, and then the gm ratio drifts with process instead. Lowering M4's VDS makes its own output conductance worse. The pole-matching cap trades band tilt for phase, so it can't be used to take out the gain span.

The mismatch part comes from the balun devices and the two replicas. The 40 µA `vbsink` replica still has σ of about 7 mV, and the two worst samples at tt are the two whose `vbsink` sits 10 and 13 mV low. The `vbcg` replica moves the sink VDS with σ of 9 to 10 mV.

## Next steps

The cell alone reaches a span of about 0.75 dB plus ±0.35 dB of mismatch, against a limit of ±0.6 dB. We see three ways forward, each outside the cell. A `vbcg` that rises with vdd by about 0.2 V per volt would let the sink current track M4's, but by our estimate a resistor from vdd into the `vbcg` level needs 12 to 15 µA, which the 0.3 mA bias budget does not have. More replica area (a longer or wider `vbcg` copy, and a `vbsink` copy beyond 40 µA) should narrow the mismatch spread, again at a cost in bias current. A cascode on M4 removes the supply term but brings back the phase lag recorded for the cascoded cell.

The variants in the list were run in a working copy and are not in the project, so only their outcome is given. The results table comes from `balun_ac` in `signoff run signoff/lofem.toml`.
