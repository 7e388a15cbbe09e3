# IF buffer layout

The IF buffer is drawn by `layout/ifbuf.tcl`, which places the kit's generated devices in Magic and wires them by hand. `make layouts` writes `build/layout/ifbuf.gds` as one flat cell, and `layout/finish_gds.py` adds the EXTBlock layer over the two gate resistors. The cell measures 57.4 µm by 45.8 µm (2629 µm²), and the two capacitors take more than half of it.

![IF buffer layout](../plots/layout_ifbuf.png)

## Floorplan

The p half sits to the left of a vertical axis and the n half is its mirror image to the right. From the bottom, the cell holds the `vdd` rail, the two current sources MSP and MSN, the `outp` and `outn` strips, the two followers MFP and MFN, the `vss` rail and the coupling capacitors CCP and CCN. The gate resistors RBP and RBN stand beside the transistors, at the outer edges.

Every PMOS group has its own n-well and tap:

- MSP and MSN share one n-well on `vdd`, which spans the axis, with its tap under the `vdd` rail.
- MFP and MFN each have an n-well of their own on `outp` or `outn`, because a follower's body is tied to its source. The tap of each runs under its output strip, so the strip is both the well tie and the output wire.
- The follower wells sit 1.8 µm from the source well, the kit's minimum between wells on different nets.

Each device is one generated row with its gate contacts on the side away from the outputs. The source rows put `vdd` on the even stripes (9) and `outp` on the odd ones (8), and the follower rows put `outp` on the even stripes (5) and `vss` on the odd ones (4), so the fewer, inner stripes carry the junction that loads the output. The output stripes reach their strip on Metal1. The `vdd` and `vss` stripes cross the gate bar on Metal2 and drop onto their rails, each with two vias. The two `vbbuf` gate bars are joined across the axis.

The follower's gate bar runs straight on to the top of the inner resistor bar, and a via stack on the way climbs to a 4.5 µm TopMetal1 tab on the top plate of the capacitor. `gp` is therefore about 2 µm of Metal1, one stack and the tab. The bottom plate (Metal5) is `inp`, as in the schematic, so the plate's capacitance to the substrate loads the mixer output and not the gate.

| port | layer | where |
|---|---|---|
| `vdd` | Metal1 | bottom rail |
| `vss` | Metal1 | rail under the capacitors |
| `inp`, `inn` | Metal5 | bottom plate of CCP, CCN, along the lower edge |
| `outp`, `outn` | Metal1 | output strip, inner end |
| `vbbuf` | Metal1 | source gate bars, on the axis |

The DC paths are sized for at most 1 mA per µm of width. The buffer draws 0.74 mA (ss_hot) to 0.82 mA (ff_cold) for both sides in the operating point of `ifbuf_ac`, so each output strip (1 µm) carries at most 0.41 mA and each rail (1.5 µm) at most 0.82 mA. The largest current in one stripe is about 0.1 mA, in each follower drain, which drops on 0.2 µm of Metal2 through two vias.

## Gate resistors

The kit's rppd generator draws a long resistor as one straight bar. It bends one into a snake only when asked, and then the bends count as extra length in LVS. Our first floorplan used straight 110 µm bars up the outer edges (commit e41ccaa). They set the cell at 62 µm by 113 µm (6974 µm²) with most of it empty, and the `gp` route needed a 20 µm TopMetal1 tab and 14 µm of Metal2 to reach the resistor head.

Each resistor is now one generated array of eight 13.75 µm bars (`nx 8`, at the generator's own spacing), joined at alternate ends on Metal1. `gp` enters at the top of the inner bar and `vss` leaves at the top of the outer one, right beside the `vss` rail. LVS merges bars in series, so it compares one rppd of 0.5 µm by 110 µm with the schematic. Note that the kit's model adds 70 Ω for each contact head, so the eight bars simulate 57.0 kΩ against 56.0 kΩ for the single bar at 27 °C (1.75% more, from an operating point of both in ngspice with the typical resistor corner). The higher value loads `gp` slightly less.

## Wiring capacitance

The schematic carries an estimated wire load on each signal net (`lvs_ignore` capacitors to `vss`). The extraction (C only, `signoff run -j 2 signoff/ifbuf.toml` at commit a7680ee) gives the following on each side. The two sides agree to the last digit.

| net | estimated (fF) | extracted (fF) | largest parts (fF) |
|---|---|---|---|
| `inp` | 3 | 10.5 | `vss` 7.8, `gp` 2.1, `inn` 0.5 |
| `gp` | 2 | 10.0 | `vss` 5.5, `inp` 2.1, `outp` 1.4, `gn` 0.8 |
| `outp` | 25 | 18.0 | `vss` 9.1, `vdd` 5.2, `vbbuf` 2.2, `gp` 1.4 |

The whole cell has 116.8 fF of wiring capacitance. Of that, 19.1 fF lies between `vbbuf` and `vdd`, which does no harm because `vbbuf` is a PMOS gate bias taken against `vdd`.

Most of the `inp` figure is the Metal5 bottom plate over the substrate, which the estimate left out. Most of the 5.5 fF from `gp` to `vss` is the TopMetal1 top plate, which Magic counts against the substrate although the bottom plate lies under all of it. The extraction rules do not screen it through the MIM, so we take the figure as a conservative one. The 0.8 fF between `gp` and `gn` is the side wall of the two top plates, 4.6 µm apart.

To see what each group costs, we reran the deck that `signoff sim signoff/ifbuf.toml ifbuf_ac --corner tt` writes, with one group of extracted capacitors deleted at a time:

| deleted | gain at tt (dB) |
|---|---|
| nothing | −1.184 |
| every wiring capacitor | −1.094 |
| those on `gp` and `gn` | −1.119 |
| those on `inp` and `inn` | −1.174 |
| those on `outp` and `outn` | −1.175 |
| `gp` to `gn` alone | −1.168 |

`gp` costs about 0.009 dB a femtofarad to `vss`, because it divides against the 1 pF coupling cap. `inp` and the outputs cost about a tenth of that, since the mixer's 1.2 kΩ and the follower drive them. The first floorplan, with its longer `gp`, gave −1.21 dB at tt and −1.26 dB at ss_hot (commit e41ccaa, then still with one via on each follower drain).

## Results

`signoff run -j 2 signoff/ifbuf.toml` at commit a7680ee ends in SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match and the `ifbuf_gain` row met at all four corners. DRC and LVS passed at the first build of each floorplan, so no fix was needed.

| corner | gain, schematic (dB) | gain, extracted (dB) |
|---|---|---|
| tt | −1.142 | −1.184 |
| ss_cold | −1.129 | −1.176 |
| ss_hot | −1.191 | −1.239 |
| ff_cold | −1.128 | −1.163 |

The limit is −1.5 dB. The schematic figures are from `signoff sim signoff/lofem.toml ifbuf_ac --corner CORNER` at commit fb17d06, whose buffer schematic is the one drawn here. The extracted figures are from `signoff sim signoff/ifbuf.toml ifbuf_ac --corner CORNER` at commit a7680ee, and the signoff run gives the same worst, −1.239 dB at ss_hot. The layout costs 0.04 to 0.05 dB at every corner. The output rests at 0.54 V (ff_cold) to 0.66 V (ss_cold) on both netlists.

`signoff/ifbuf.toml` lists the buffer's layout and includes only the bias cell's schematic, because `ifbuf_ac` places nothing else. The drawn balun and mixer are left out for that reason, since they would add their own DRC and LVS to the run without entering the bench.
