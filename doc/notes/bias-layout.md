# Bias layout

The bias cell is drawn by `layout/bias.tcl`, which places the kit's generated devices in Magic and wires them by hand. `make layouts` writes `build/layout/bias.gds` as one flat cell, and `layout/finish_gds.py` then adds the EXTBlock layer over the six rppd bars. The cell measures 154 µm by 39.1 µm (6021 µm²), and `doc/plots/layout_bias.png` shows it (`python3 layout/render_png.py build/layout/bias.gds doc/plots/layout_bias.png 800`). Every device of `xschem/bias.sch` is drawn at its schematic size, on the generator's 10 nm width grid, and `signoff run -j 2 signoff/bias.toml` ends in SIGNOFF PASS at commit e99a307.

![bias layout](../plots/layout_bias.png)

## Floorplan

From the bottom, the cell holds three lines of rppd bars, a wiring channel, one NMOS row on a p-tap rail, a second channel and the PMOS mirror array. The array is two rows of unit transistors, and MP7 with MPT forms a third, shorter row to the right of it. All PMOS devices of the mirror share one n-well with a tap strip under each row, and the n-well is cut back above the MP7 row.

The NMOS row runs, from the left, through the LNA replicas (MRC1, MR1, MR2, MR3), the reference mirror (MNTR, MNREF, MNP, MNCM, MNGS, MNBUF), MR5 in an n-well island of its own, the balun and LO replicas (MR4, MRCG, MNVT, MRLO), the Gm stack (MRSW, MRGM) and the Widlar pair. Every device has its gate contact on top. Sources on vss come down on Metal1 to the tap rail, and every other stripe reaches a channel on Metal2, upwards for drains and gates, downwards for the sources that feed an rppd bar.

The wiring is a grid of two layers:

| layer | runs | carries |
|---|---|---|
| Metal2 | vertical, one per terminal | a stripe, gate pad or rppd end to its net's track |
| Metal3 | horizontal tracks | one net each, in the PMOS rows and in the two channels |
| Metal4 | vertical straps | one net each, joining its tracks in the rows and channels |

In the PMOS rows each net has a fixed track over the fingers, and every drain stripe drops a via onto it. In the two NMOS channels the script packs the tracks, so two nets share a track where their spans are apart, and the upper channel needs five tracks and the lower one three. A replica sits right under the strap of the net that feeds it, so its gate and drain net is one short track from the strap, and the port label sits on that strap.

| port | layer | where |
|---|---|---|
| vdd | Metal2 | left end of the row A supply rail |
| vss | Metal1 | left end of the NMOS tap rail |
| iref, vbbuf | Metal3 | on their tracks in the upper channel |
| vb1, vb2, vbsf, vbcg, vbsink, vbgm, vblo, vcm, ibcmfb | Metal4 | on their straps, 0.3 µm above the lowest via |

## Matching

The nine mirror units (MPREF, MPTR, MP1, MP2, MP3, MP4, MP4B, MP6, MP9, each 8 fingers of 6 µm by 2 µm) and MP8 are built from two-finger units that share their source stripes with their neighbours. Each row holds 19 units between dummies. A unit transistor has two units in each row at mirrored places, and row B takes the units in the reverse order of row A, so all nine share the centroid of the array. MP8 takes the middle unit of both rows.

| slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 to 18 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| row A | MP3 | MP4B | MP2 | MP6 | MPTR | MPREF | MP1 | MP4 | MP9 | MP8 | slots 8 to 0 mirrored |
| row B | MP9 | MP4 | MP1 | MPREF | MPTR | MP6 | MP2 | MP4B | MP3 | MP8 | slots 8 to 0 mirrored |

Units gated by ptrack have their gate contacts on top and units gated by pref below, so each gate net is one Metal1 bus along the row that passes over the other units' poly ends. The diodes MPTR and MPREF tie their drain stripes to their own bus. The dummy at each end of a row has its gate contact on the side that its neighbour leaves free and is tied to vdd. MPWA is a single finger, and a finger's drain stripe can only end a row, so MPWA closes row B with one more dummy beyond it, whose gate, source and drain are all on ptat_ref. LVS drops that dummy with the others.

MP7 (16 fingers of 3.44 µm) and MPT (one finger of 3 µm) have other finger widths, so they form their own row, with MPT between two halves of eight MP7 fingers and a dummy at each end. One gate bus on gm_ptat runs over all three devices.

The reference mirror is grouped as one block on the tap rail. The Widlar pair is drawn the same way as MP7 and MPT, with MNWA (2 fingers of 5 µm) between two halves of four MNWB fingers of 10 µm, the finger width of the schematic.

The rppd bars are the kit generator's straight bars (`snake 0`), with `bar 0` and `guard 0`, laid on their side, so no bar is bent. RW (124 µm) and RLO (75 µm) each have a line of their own, and the short bars share the top line under the devices they serve. The long bars start in gaps of the lines above them, so their Metal2 rises cross no other bar.

## Drawn sizes

The generator draws widths on a 10 nm grid, so two replicas come out slightly wide, both within the 1% that LVS allows.

| device | schematic | drawn | effect, tt |
|---|---|---|---|
| MRC1 | 0.585 µm | 0.59 µm | r1_mid 0.8 mV higher |
| MR3 | 0.625 µm | 0.63 µm | vbsf 1.3 mV lower |
| MP7 | 55 µm in 16 fingers | 16 × 3.44 µm = 55.04 µm | vbgm feed 0.07% higher |

## Wiring capacitance

The extraction gives 582 fF of wiring in all (`bias.wiring_fF` from `signoff run -j 2 signoff/bias.toml` at e99a307). The schematic carries a 5 fF estimate on each of 13 nets. The table sums each net's extracted capacitors in `build/signoff/bias/netlists/bias.spice` from that run.

| net | extracted (fF) | estimate (fF) |
|---|---|---|
| pref | 160.2 | 5 |
| ptrack | 134.2 | 5 |
| vbcg | 51.5 | 5 |
| vbsink | 46.4 | 5 |
| iref | 45.3 | 5 |
| vblo | 41.6 | 5 |
| vbsf | 40.1 | 5 |
| vb1 | 33.7 | 5 |
| vb2 | 32.7 | 5 |
| ibcmfb | 32.7 | 5 |
| vbgm | 21.2 | 5 |
| vcm | 6.4 | 5 |
| vbbuf | 3.7 | 5 |
| gm_ptat | 42.1 | none |
| ptat_ref | 22.7 | none |

The array's tracks run the length of the rows over the vdd source stripes, so most of their capacitance is to vdd, 102 fF of it on pref alone. These nets are all at DC. The mirror gates pref and ptrack already carry about 10 pF of gate, to which the wiring adds under 2%, and on the bias outputs it only adds decoupling. The LNA's three bias lines are the ones where coupling to each other could matter, so their tracks are kept apart by the two mirror gate nets, and the largest coupling left among them is 4.0 fF between vb2 and vbsf. The largest couplings are between the balun's two lines vbcg and vbsink (21.7 fF), which both end on the balun's MIM decoupling capacitors, and between ptrack and vb1 (18.4 fF).

## Branch error

`bias_op` runs on the extracted bias through `signoff/bias.toml`, with the balun and the mixer extracted and the other cells as schematics, as in the chain. The schematic figures come from `signoff sim signoff/lofem.toml bias_op --corner C -j 2`, with the same bench and the same neighbours, both at e99a307.

| corner | schematic (%) | extracted (%) | worst branch |
|---|---|---|---|
| tt | 2.1933 | 2.1934 | ptat_leg (MPWA) |
| ss_cold | 8.3622 | 8.3622 | vblo (MP8) |
| ss_hot | 8.2345 | 8.2345 | vb2 (MP2 against the tracking law) |
| ff_cold | 9.1271 | 9.1273 | vb1 (MP1 against the tracking law) |

The limit is 10%. The extraction is capacitance only, so the branch currents move only through the drawn sizes above, and the worst figure, 9.13% at ff_cold, is the schematic's own.

## Branch currents through meters

Extraction renames the devices, splits them finger by finger and may list a finger's source first, so `bias_op` no longer reads device probes. It runs as the command bench `lofem/bias_bench.py`, which finds each branch in the bias netlist by its model, its gate net and its drain and source nets, in either order, and drains all fingers of the branch through one 0 V meter. Dummies tied to a rail match no branch and are left alone. The bench then runs `benches/bias_op.sp`, whose measurements and figures read the meters in place of the probes. It stops with an error when a branch is missing, when one branch comes with fingers of two sizes, or when ngspice fails.

MP4 and MP4B share all three nets, so one meter holds both, and the deck prints `vbsink_now` and `vbsink_early` in place of the four halves `vbsink_a_now` to `vbsink_b_early`. Every other figure keeps its name and formula. A meter reads the drain terminal current, which is the channel current less the gate tunnelling current into the drain (77 pA on MNREF at tt), so the branch currents read 1 to 2 ppm lower than the probes did, and the Widlar branch up to 10 ppm higher.

We compared every printed figure on the schematic bias, the old deck at fb17d06 against the new bench at c3df13d (`signoff sim signoff/lofem.toml bias_op --corner C -j 2`). The two decks share 73 figures.

| corner | same to five significant figures | differ in the fifth figure |
|---|---|---|
| tt | 63 | ref_now, ref_early, ref_ua, vbcg_now, vbcg_early, vblo_now, vblo_early, vblo_ua, worst_branch_error_pct (2.1934 to 2.1933), settling_drift_pct (0 to 0.00005) |
| ff_cold | 72 | worst_branch_error_pct (9.1272 to 9.1271) |

The row figure moves 46 times as much as ptat_leg_ua does, because it is that current's error against 2.5 µA. Run with the meters in place but the old probes, the deck gives all 77 figures of the old deck digit for digit, so the meters do not disturb the circuit, and the differences are only the gate current that a meter sees.

## Failures met while drawing

- MNWB was first drawn as 16 fingers of 5 µm, the finger width of MNWA, since LVS accepts any split of the same total width. The Widlar current in weak inversion follows the finger width, and it fell from 1.621 µA to 1.462 µA at tt, which took the Gm bias (vbgm) down by 14%. The row did not show it, because `bias_op` checks vbgm against the Widlar current that it measures. MNWB is now drawn as eight fingers of 10 µm, as in the schematic, and the Widlar current is 1.6213 µA extracted.
- LVS found an extra PMOS on a floating net, because the ibcmfb tracks of the two array rows had no strap between them, so MP9's units in row B were cut off. An ibcmfb strap now joins them.
- LVS found no resistors, because the GDS held no pSD around the rppd bars, and `layout/finish_gds.py` places EXTBlock only where pSD covers a bar. Magic's `drc style drc(full)` changes the GDS output style, so the script now writes the GDS before it runs Magic's rule check.
- Magic's own check wanted every via drawn 0.2 µm square, and it flagged Metal1 notches where a diode's drain tie ended inside the gate strip. The script now draws 0.2 µm vias, and every tie covers the full height of its gate strip.

The kit's KLayout deck found nothing in the drawn cell in any run (`signoff run signoff/bias.toml --only drc` and the two full runs).
