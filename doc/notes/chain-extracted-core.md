# Chain: gain and balun phase with the drawn core

Once the chain simulated the extracted mixer and balun (commit 53cfd69, `signoff run signoff/lofem.toml`), two rows moved past their limits at ss_hot. The conversion gain at 7920 MHz fell to 15.67 dB, against 18.62 dB on the schematic, and the balun's phase error reached 5.25° (sample 10), against 3.8° with the schematic mixer as its load. Every other row held.

This note describes the core as it stood then. The pole-matching C2 on `outp` has since been replaced by a series rppd on M3's drain (`doc/notes/balun-tilt.md`), and the mixer's switches and wiring were cut down (`doc/notes/core-gain.md`), so the figures below are history.

## Gain

The drawn mixer still costs about 1.6 dB at tt after its rewiring (see the note on the mixer layout), and the drawn balun about 0.6 dB. The loss falls on every corner alike, so ss_hot, which already had the least gain, went below 16 dB at the top of the band.

We lengthened the mixer's load pair R5 and R6 from 7.7 µm to 9 µm at the same 2 µm width. They carry no DC, so the output common mode and the CMFB keep their operating point. The gain rose by only about 0.5 dB at ss_hot and 7920 MHz, less than the 1.4 dB that the resistance alone would give, because the PMOS loads' output resistance and the IF node's capacitance share the load. The compression at ss_cold is now 0.79 dB, against 0.76 dB before the change. It sits in the front of the chain, since the mixer output swings only 0.15 V peak there.

## Balun phase

The mixer's drawn gate wiring adds about the same capacitance to both balun outputs, through C1 and C2 of the mixer. The CS output `outn` has the larger load resistor (R2 is 5.18 µm wide against 6.645 µm for R1), so the same capacitance makes a lower pole there and `outp` leads. That is the case that the pole-matching cap C2 on `outp` covers, and we grew it from 3.75 µm to 4.9 µm square.

## Results

With both changes the chain holds every row except the two listed before (`signoff run signoff/lofem.toml`, extracted balun and mixer):

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| conversion gain, 7920 MHz (dB) | 21.24 | 20.91 | 16.19 | 22.64 |
| balun phase error, worst of 16 (°) | 2.27 | 1.47 | 2.29 | 2.33 |
| balun gain mismatch, worst of 16 (dB) | 0.73 | 0.76 | 0.63 | 0.83 |
| compression (dB) | 0.50 | 0.79 | 0.46 | 0.40 |

The `vbcg` feed added later to the bias cell moved the gain mismatch to 0.58, 0.64, 0.52 and 0.55 dB, moved the phase error by less than 0.1° and the gain and compression by 0.01 dB or less (`doc/notes/balun-bias-tracking.md`).

The gain at ss_hot and 7920 MHz keeps only 0.19 dB over the limit, against the 1.5 dB we aim for, and the compression at ss_cold keeps 0.21 dB against 0.3 dB. Both follow from the spread of gain over the corners (4.6 dB between tt and ss_hot at 7920 MHz), so more gain at ss_hot alone would need bias that tracks temperature and the rppd sheet, as `doc/crossings.md` proposes.

The balun's own configuration then loaded it with the schematic mixer, whose wire loads are the 3 fF estimates. There the larger C2 over-corrected a little. The phase error is at most 1.4°, but the gain ratio tilts, and the worst sample reaches 1.04 dB at ff_cold (`signoff run signoff/balun.toml`).

## Bench probes

With the mixer extracted, `compress` gave no value at any corner, because it read the PMOS loads' saturation voltage from `@n.xdut.xcore.xmixer.xm7` and `xm8`, and the extracted netlist renumbers its devices. The bench now prints the loads' least VSD (`pmos_vsd_min_v`) without the saturation voltage beside it. `cmfb_loop` met the same problem with the Gm devices and now takes the Gm current from the mixer's supply.
