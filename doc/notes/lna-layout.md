# LNA layout

The LNA core is drawn by `layout/lna.tcl`, which places the kit's generated devices in Magic and wires them by hand, like the balun and the mixer. `make layouts` writes `build/layout/lna.gds`, and `layout/finish_gds.py` adds the EXTBlock layer over R1, R2 and R3. The cell is 86.8 µm by 70.2 µm (6090 µm²), and C2 takes most of it. The coils are not part of the cell. `in`, `src`, `d1` and `d2` are the coil terminals that `spice/lofem.spice` ties to the lumped coils.

![LNA layout](../plots/layout_lna.png)

## Floorplan

C2 (58 µm by 58 µm) fills the lower left. Its top plate is `in` on TopMetal1, and its bottom plate is `g1` on Metal5. ML1 and MC1 sit in one diffusion strip along the top edge of C2, with ML1's 104 fingers of 5 µm on the left and MC1's 16 fingers on the right. MC1's first stripe is ML1's last drain stripe, so the two devices share that piece of `c1` diffusion. R1 runs up the left edge from `vb1` at its foot into the corner of the gate strap. The second stage is a column to the right of C2. From the top it holds R2, ML3, MS3, C4 and ML2, with R3 beside C4 and the `vdd` and `vss` rails on Metal3 along the right edge. A substrate tap runs along the top of the input row and under each second-stage device.

| Port | Layer | Where |
|---|---|---|
| `vdd` | Metal3 | rail in the second-stage column |
| `vss` | Metal3 | rail at the right edge |
| `in` | TopMetal1 | top plate of C2 |
| `src` | Metal5 | source plate over the middle of ML1 |
| `d1` | Metal3 | drain bar of MC1, at its right end |
| `d2` | Metal3 | drain bar of ML2, at its left end |
| `vb1` | Metal2 | foot of R1 |
| `vb2` | Metal2 | top of R3 |
| `vbsf` | Metal2 | gate strap of MS3, at the right edge |

## ML1 and the input

Every ML1 finger has a gate contact at both ends (`topc 1 botc 1`), 104 at the top and 104 at the bottom. Each side's contacts sit on a Metal1 strap with Metal2 over it. The bottom strap is fed along its whole length from the Metal5 plate of C2 through via towers every 2 µm, and the top strap joins it at the left end of the row. The generator runs both ML1's and MC1's top gate bars to the centre of the shared stripe, which would short `g1` to `vdd`, so the script cuts 0.2 µm of Metal1 there after flattening.

The sources rise on short Metal2 feet to plates on Metal3, Metal4 and Metal5 over the upper half of the row. The plates are 53 µm long and 1.95 µm (Metal3) or 4.45 µm (Metal4, Metal5) wide, and the `src` port sits in their middle, so no source current travels more than about 27 µm of wide plate. We estimate a few pH for that path, against the 0.1 nH that moves the match. The extraction gives capacitance only, so this figure is not checked by any run.

The drains drop on Metal2 feet to a `c1` bar on Metal3 below the middle of the row. The bar widens in three steps (0.6, 1.1 and 1.7 µm) towards MC1, because it gathers ML1's whole current there. `c1` is the largest noise term at 8 GHz, and its wiring was the main concern of the layout (see below).

## Contacts and coupling

The first layout used the generator's stripes with contacts over half of each finger and Metal2 along every source. It extracted 67 fF between `c1` and `src` and 89 fF on `c1` in all, since each of the 61 drain stripes faced a source stripe on both sides over its whole contact. The contacts now cover the middle fifth of each finger (`diffcov 20`, the least that the generator draws). The drains take one via at the lower end of their contact and the sources one at the upper end, and each goes on a Metal2 foot just long enough to reach its bar or plate. `c1` and `src` then face each other only along the contacts. MC1 carries two fingers' current on each stripe, so its stripes get a second via on a longer foot. The second stage was drawn the same way, with contacts over the middle half of each finger.

| Wiring (fF) | full stripes | contacts on the middle fifth |
|---|---|---|
| `c1`–`src` | 67.0 | 20.4 |
| `c1`, all | 89.4 | 34.7 |
| `src`, all | 95.1 | 37.4 |
| `s3`, all | 25.3 | 10.4 |
| `d2`, all | 14.3 | 4.2 |

The `c1`–`src` coupling left is the Metal1 of the contacts themselves, which the generator centres on every finger.

## DC currents and metal widths

The widths follow the maximum current densities of the kit's process specification (section 2.15, for 11 years at 105 °C). Metal1 takes 1 mA/µm, or 0.36 mA on a line of up to 0.36 µm, and Metal2 to Metal5 take 2 mA/µm, or 0.6 mA up to 0.3 µm. Each Via1 to Via4 takes 0.4 mA and each contact 0.3 mA. The currents are the largest of the four corners from the `sparam` operating point.

| Path | Current (mA) | Drawn | Allowed (mA) |
|---|---|---|---|
| ML1 source or drain stripe | 0.06 | one via, Metal2 foot of 0.2 µm | 0.4, 0.6 |
| `src` plates | 3.24 | Metal3 1.95 µm, Metal4 and Metal5 4.45 µm | 3.9 on Metal3 alone |
| `c1` bar, by third of the row | 1.08, 2.16, 3.24 | Metal3 0.6, 1.1, 1.7 µm | 1.2, 2.2, 3.4 |
| MC1 stripe | 0.41 | two vias, Metal2 foot of 0.2 µm | 0.8, 0.6 |
| `d1` bar, port to MC1 | 3.24 | Metal3 1.95 µm | 3.9 |
| ML3 to MS3 through `s3` | 1.51 | Metal3 bars 1.3 µm, Metal4 1.0 µm, six Via3 | 2.6, 2.0, 2.4 |
| ML2 stripe | 0.54 | two vias each level, Metal2 foot of 0.2 µm | 0.8, 0.6 |
| `d2` bar | 2.42 | Metal3 1.3 µm | 2.6 |
| `vdd` rail | 1.55 | Metal3 1.5 µm | 3.0 |
| `vss` rail | 3.89 | Metal3 2.5 µm | 5.0 |

The currents at tt are 3.19 mA in ML1, 1.51 mA in ML3 and 2.39 mA in ML2, and the worst are ML1 and ML2 at ss_hot (3.24 and 2.42 mA).

## Wiring capacitance

Magic extracts 172.3 fF of wiring capacitance in the cell (`signoff run -j 2 signoff/lna.toml` at commit 542ecf3). The schematic carries wire loads on six nets, which LVS ignores.

| Net | Extracted (fF) | Largest parts (fF) | Estimate in the schematic (fF) |
|---|---|---|---|
| `in` | 13.3 | `vss` 7.3, `g1` 5.3 | 5 (C5) |
| `g1` | 83.5 | `vss` 58.7, `src` 10.3, `c1` 8.8 | 5 (C6) |
| `src` | 37.4 | `c1` 20.4, `g1` 10.3, `vss` 6.1 | none |
| `c1` | 34.7 | `src` 20.4, `g1` 8.8, `d1` 3.3 | 5 (C7) |
| `d1` | 9.5 | `vss` 3.5, `c1` 3.3, `vdd` 1.7 | 5 (C8) |
| `s3` | 10.4 | `vss` 5.1, `vdd` 3.1 | 5 (C9) |
| `g2` | 7.2 | `vss` 5.8 | 3 (C10) |
| `d2` | 4.2 | `vss` 3.9 | none |

Most of `g1` is the Metal5 bottom plate of C2 over the substrate, 59 fF for the 3500 µm² plate, which no wiring change can remove. The kit's `cap_cmim` model has no substrate term, so this capacitance is new to the design. `c1`, `in` and `g1` carry several times their estimates.

## Results

S11 holds at every corner with the LNA extracted, with about 1.8 dB to spare. The schematic columns come from `signoff sim signoff/lofem.toml sparam lna_noise --corner C` and the extracted ones from `signoff run -j 2 signoff/lna.toml` (SIGNOFF PASS), both at commit 542ecf3. The noise figure is the worst from 3.1 to 8 GHz, which falls at 8 GHz at every corner.

| Corner | S11 worst, sch. (dB) | S11 worst, extr. (dB) | NF, sch. (dB) | NF, extr. (dB) |
|---|---|---|---|---|
| tt | −10.03 | −10.78 | 4.42 | 4.66 |
| ss_cold | −11.33 | −10.80 | 3.96 | 4.12 |
| ss_hot | −10.15 | −10.98 | 5.10 | 5.36 |
| ff_cold | −10.42 | −10.85 | 3.78 | 3.94 |

| Corner | NF 3.1 GHz, sch. / extr. (dB) | NF 5.5 GHz, sch. / extr. (dB) |
|---|---|---|
| tt | 4.12 / 4.31 | 3.38 / 3.67 |
| ss_cold | 3.73 / 3.92 | 3.01 / 3.23 |
| ss_hot | 4.98 / 5.21 | 4.04 / 4.36 |
| ff_cold | 3.46 / 3.62 | 2.79 / 3.02 |

| Corner | Gain 3.1 GHz, sch. / extr. (dB) | Gain 7128 MHz, sch. / extr. (dB) | Gain 7920 MHz, sch. / extr. (dB) |
|---|---|---|---|
| tt | 12.09 / 12.32 | 17.23 / 16.86 | 15.75 / 15.22 |
| ss_cold | 11.25 / 11.47 | 16.86 / 16.70 | 15.50 / 14.92 |
| ss_hot | 11.07 / 11.38 | 16.31 / 15.99 | 14.78 / 14.25 |
| ff_cold | 12.12 / 12.27 | 16.95 / 16.64 | 15.47 / 14.97 |

The gain is the voltage gain from the RF pin to `d2`. The configuration records the noise figures and gains at every corner in rows without a limit. The specification's noise figure stays on the schematic LNA in the chain's configuration.

## Where the extracted figures move

Only a small part of the change comes from the wiring. We reran the decks that `signoff run` wrote (`run.sp` with its `cells.spice`, under `build/signoff/lna/spec/`, commit 542ecf3) in ngspice 45 with edited netlists.

| Netlist, NF worst (dB) | tt | ss_hot |
|---|---|---|
| schematic LNA | 4.42 | 5.10 |
| schematic LNA, ML1 as 104 one-finger devices with `pre_layout=0` | 4.59 | 5.28 |
| extracted LNA without its wiring capacitors | 4.58 | 5.28 |
| extracted LNA | 4.66 | 5.36 |

The wiring costs about 0.08 dB. The rest comes from the way the kit models the extracted ML1. Magic extracts each finger as a device of its own, and the kit's `sg13_lv_nmos` divides its outer fringe term (`cfrw`) by `ng`, so every extracted finger carries a whole device's fringe. At tt, 27 °C and 0.5 V on gate and drain, ML1's overlap capacitances are 259 fF (gate to source) and 250 fF (gate to drain) as 104 one-finger devices, against 156 and 147 fF as one 104-finger device with the same `pre_layout=0`, and 224 and 212 fF in the schematic (`pre_layout=1`). The layout can't change this while ML1 keeps its 104 fingers. At ss_hot, removing the capacitors of one net at a time lowers the noise figure at 8 GHz by 0.05 dB for `c1`, 0.05 dB for `src` and 0.03 dB for `s3` and `g2` together. Those on `d1` cost 0.08 dB at 8 GHz but help by 0.07 and 0.10 dB at 3.1 and 5.5 GHz, presumably because they tune the first tank lower, and those on `g1` help by 0.02 dB at 8 GHz and cost 0.08 and 0.12 dB lower in the band.

## Bench changes

`benches/sparam.sp` read the stage currents through device probes (`@n.xdut.xcore.xlna.xml1.nsg13_lv_nmos[ids]` and the like), and the extracted LNA has no such devices. The bench now drives `lofem_core` with the LNA on a supply of its own and reads ML1's current in Ls, ML2's in LL2 and the follower's as the LNA supply current less the two. S11, the gains and `mu_min` are unchanged to ten digits on the schematic at tt (commit 90834e2 against fb17d06). The currents read 3.1881, 1.5061 and 2.3867 mA, against 3.1998, 1.4909 and 2.3902 mA from the probes. The gap (0.4, 1.0 and 0.15%) lies between PSP's `ids` and the terminal current, since LL1 with R2 carries exactly the current in Ls.

`benches/lna_noise.sp` named the LNA's devices for its contributor shares. The deck now prints the noise figures itself and writes its whole noise plot to `lna_noise.raw`, and `lofem/noise.py` sums the contributors, finding the LNA's devices by the nets at their terminals in the run's netlist. On the schematic it gives every share and Friis term of the old deck to the printed digits. A configuration that wants the shares names it as the bench's `post` (`python3 -m lofem.noise lna_noise.raw`), as `signoff/lna.toml` does.

## Problems on the way

- C4's top plate was open, so LVS split `s3`. A TopVia1 area of 0.42 µm gives no cut, because Magic cuts TopVia1 as a 0.42 µm square with 0.1 µm to spare on each side. The area is now 0.8 µm.
- The Metal2 from R2's `d1` end stopped 0.065 µm short of its via pad, and LVS found R2 off `d1`.
- MC1's second via on each drain foot first sat above the `c1` bar, which left small Metal3 pads (M3.b, M3.c1, M3.d). The feet now reach down into the bar.
- The via arrays of the script touched the edge of the Metal1 at the left gate joiner (V1.c, V1.c1). The arrays now keep 0.05 µm from every edge.
