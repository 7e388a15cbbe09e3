# Mixer layout

The mixer is drawn by `layout/mixer.tcl`, which places the kit's generated devices in Magic and wires them by hand. `make layouts` writes `build/layout/mixer.gds` as one flat cell, and `layout/finish_gds.py` then adds the EXTBlock layer that Magic leaves off the rppd resistors. The cell measures 76 µm by 60 µm (4539 µm²), and `doc/plots/layout_mixer.png` shows it (`make datasheet` renders it with `python3 layout/render_png.py build/layout/mixer.gds doc/plots/layout_mixer.png 800`).

![mixer layout](../plots/layout_mixer.png)

## Floorplan

The transistors sit in one column of six rows down the middle of the cell, from the bottom: two Gm rows, two quad rows and two PMOS load rows in a shared n-well. The quad rows are placed right above the Gm rows, so the quad sources and the Gm drains meet on short vertical straps instead of long buses.

Each coupling capacitor is placed beside the rows it feeds, with the RF pair on the signal's own side of the column: C1 (gp) and C3 (glp) on the left, C2 (gn) and C4 (gln) on the right, C1 and C2 level with the Gm rows and C3 and C4 level with the quad rows. The bias resistors lie on their side along the bottom and top edges. R1 and R2 run under the Gm capacitors with their vbgm ends meeting in the middle, and R3 and R4 run above the LO capacitors. The outer end of each resistor drops on Metal5 straight into the bottom plate of its capacitor. The load resistors R5 and R6 lie above the PMOS rows, with cms on the short link between them.

In every row the drain and quad source stripes drop on Metal2 to Metal3 buses below the row, and the gates rise to their buses above it. The buses only span their row. Vertical straps at fixed columns join the rows:

| net | layer | column (µm from the centre) |
|---|---|---|
| xp, xn | Metal4 | −3, +3 |
| ifp, ifn | Metal5 | −7, +7 |
| vss | Metal1 | ±8.6 |
| gp, glp / gn, gln | Metal4 | −10 / +10 |
| vdd | Metal1 | ±15.2 |
| pgate | Metal4 | +15.6 |

The capacitor feeds run on Metal5 from each bottom plate to its gate strap. Source stripes on vss or vdd land directly on the tap strip under their row, so neither supply has a bus beside the signal buses. In the Gm rows they come down on Metal1 and carry no Metal2 at all (`viasrc 0`), which keeps them away from the Metal2 drops of xp and xn beside them. The buses below the rows are ordered so that the two nets of a pair never sit side by side: xp, tap, xn in the Gm rows, ifp, source, ifn in the quad rows (1.1 µm apart) and ifp, tap, ifn in the PMOS rows. The gate buses are 1.4 µm apart. On the quad and PMOS rows the generator's full-length Metal2 on each stripe is left out (`viasrc 0 viadrn 0`), and two vias at the foot of the stripe take its place. The quad's contacts cover half of each finger (`diffcov 50`), so its foot vias sit 1.53 µm up the stripe, at the lower end of the contact. Every NMOS row has a two-finger dummy at each end, with gate, source and drain on vss, which LVS drops.

| port | layer | where |
|---|---|---|
| vdd, vss | Metal1 | on the left supply strap |
| rfp, rfn, lop, lon | TopMetal1 | on the top plate of C1 to C4 |
| ifp, ifn | Metal5 | on the IF strap, where it turns to R5 or R6 |
| pgate | Metal4 | on the pgate strap |
| vbgm | Metal2 | on the link between R1 and R2 |
| vblop, vblon | Metal2 | at the inner contact of R3 and R4 |
| cms | Metal2 | on the link between R5 and R6 |

## Matching

Each matched row is one generated device with shared diffusions, so a drain stripe always serves two fingers of the same transistor. The fingers are assigned by drain stripe in the pattern A | BB AA BB ... | A, with sources on the odd stripes.

- The Gm pair takes two rows of 22 fingers of 1 µm. With 11 drain pairs per transistor no single row can be symmetric, so the second row swaps M1 and M2. The finger positions of each device then sum to 115 in one row and 116 in the other, and both devices share one centroid.
- The quad takes one row of 8 fingers of 4 µm per source node, with M3/M4 on `xp` and M6/M5 on `xn`. Each row is mirror-symmetric, the drains of both rows line up column by column, and the LO phases are crossed between the rows.
- The PMOS loads take two rows of 32 fingers of 5 µm, each mirror-symmetric.

The straps of each pair sit at mirrored columns, so both halves see the same wiring.

## Wiring coupling

The first layout lost 3.5 dB of chain gain to its wiring. It had a column of eleven adjacent Metal4 trunks (vss, vdd, gp, gn, glp, gln, ifp, ifn, pgate, xp, xn) at minimum spacing to the left of the rows, and every row ran three or five Metal3 buses 0.3 µm apart from its far end to that column, up to 38 µm long. The capacitors sat in a block far from the rows. Both nets of each differential pair, and the RF nodes next to the IF nodes, therefore ran side by side over tens of micrometres. Deleting the wiring caps of one net group at a time showed where the gain went (gp/gn 1.5 dB, xp/xn 1.8 dB, ifp/ifn 1.0 dB, glp/gln 0.14 dB). Per femtofarad the gate and source nodes of the Gm pair cost by far the most, and coupling between the two nets of a pair costs more than the same capacitance to a supply.

The present floorplan removes the trunks and the long buses, and keeps every signal strap in a column of its own. The extracted wiring capacitance (C only) falls from 386.6 fF to 251.5 fF, and the coupling within each pair nearly disappears:

| caps (fF) | before | after |
|---|---|---|
| gn–gp | 21.5 | 6.8 |
| xn–xp | 9.5 | 1.9 |
| ifn–ifp | 23.5 | 3.5 |
| gln–glp | 18.2 | 5.0 |
| ifp–xp, ifp–xn, ifn–xp, ifn–xn | 15.1, 15.0, 11.7, 11.8 | 7.6, 7.7, 8.8, 9.0 |
| ifp–vdd, ifn–vdd | 36.1, 24.9 | 15.7, 16.1 |
| vss–xp, vss–xn | 20.3, 14.2 | 12.4, 15.7 |
| gp–vss, gn–vss | 13.5, 10.0 | 9.3, 9.9 |

With the extracted mixer in the chain and the balun still a schematic, `signoff sim signoff/lofem.toml conv_7128 --corner tt` gave a conversion gain of 23.16 dB (this layout as committed in 53cfd69, run from a working copy whose `signoff/lofem.toml` listed only the mixer's layout), against 21.29 dB for the first layout, 24.73 dB on the schematic and 24.82 dB with every wiring cap deleted. The remaining 1.7 dB mostly comes from inside the rows, where the layout can do little more:

- gn–gp (6.8 fF, worth about 0.3 dB on its own) sits at the gate contacts and risers of the Gm rows, where a gp finger and a gn finger face each other across every other source stripe. The common-centroid pattern needs these boundaries.
- The quad couples its sources to its drains (about 33 fF in total, worth about 0.4 dB) along the 4 µm Metal1 stripes and the Metal2 drops below them. Leaving out the generator's Metal2 on the stripes took off about a third of it.
- The gp/gn to vss caps include the Metal5 bottom plates of C1 and C2 over the substrate.

A later pass (`doc/notes/core-gain.md`) measured each stage's gain in the chain and found that the quad source nodes now cost the most, about 0.03 dB a femtofarad at ss_hot and 7920 MHz. The switches went from 8 to 4 fingers of 4 µm, the quad's contacts were shortened to half the finger, and the Gm source stripes lost their Metal2. At commit 57cc75e the wiring is 214.4 fF:

| caps (fF) | cbf190b | 57cc75e |
|---|---|---|
| vss–xp, vss–xn | 12.4, 15.7 | 6.0, 7.9 |
| ifp and ifn to xp, to xn | 16.4, 16.7 | 7.2, 7.4 |
| xn–xp | 1.9 | 4.0 |
| xp, xn in total | 32.7, 36.6 | 18.8, 21.2 |

xn–xp grew because the Metal2 of the vss stripes no longer sits between the xp and xn drops of the Gm rows. It costs twice its value for a differential signal, and the change still takes 1 to 2 fF a side off in that count.

## Problems on the way

- With separate gates (`conn_gates 0`) at l = 0.13 µm, the generator's gate vias leave 0.08 µm of Metal1 between neighbouring gates (M1.b). The NMOS rows are therefore generated with `viagate 0`, and each gate is lifted by a short Metal1 riser and a via drawn in the script.
- At l = 0.5 µm the generator's gate via strip sits 0.105 µm from the drain Metal2 (M2.b). The PMOS rows are also generated with `viagate 0`, and the gate Metal1 strip is lifted to the pgate bus every fourth finger.
- The first Metal2 link from a dummy's drain to its gate strip left a 0.045 µm sliver (M2.a). The link now covers the whole first gate pad.
- Magic writes rppd without EXTBlock (111/0), so the extraction found no resistors. `layout/finish_gds.py` covers the pSD of every resistor body with EXTBlock, which satisfies Rppd.d.
- The foot vias of the PMOS stripes first sat 0.055 µm from the end of the 0.26 µm Metal1 stripe, which fails the endcap rule V1.c1. They now sit 0.25 µm up the stripe, and the second via is 0.5 µm above the first (V1.b).
- The resistors are turned on their side with `rotate 90` right after placement. Rotation keeps the lower left corner of the instance, so the script places them by that corner.
- With the quad's contacts at half the finger (`diffcov 50`), foot vias placed 0.2 and 0.3 µm above the nominal lower end of the contact failed V1.c1 on every lower via. They now sit 0.5 µm above it.
- Leaving the generator's Metal2 off the Gm stripes with `viadrn 0` failed LVS, because the generator's drain stripes are the xp and xn stripes here, which then had nothing to reach their drops. The vss stripes are its source stripes, and they go without Metal2 (`viasrc 0`).

## Results

`signoff run signoff/mixer.toml` gives zero DRC errors, an LVS match and 251.5 fF of wiring capacitance (C only) at commit 53cfd69, 252.4 fF since the load pair was lengthened (commit cbf190b) and 214.4 fF with the four-finger switches (commit 57cc75e). The `swapped_drain` fault (`tests/faults/mixer_swapped_drain.patch`) is caught by LVS.

The `cmfb_pm` row first gave no value. `benches/cmfb_loop.sp` read the Gm current from `@n.xdut.xmixer.xm1` and `xm2`, and the extracted netlist renumbers its devices, so ngspice reported an error and signoff discarded the run. In DC all of the Gm current flows through the PMOS loads, so the bench now takes it as `i(vmixer)`. The row holds on the extracted mixer at every corner, worst 70.3° at ss_cold (`signoff run signoff/mixer.toml` at commit 244c1e1) and 69.7° with the longer load pair (commit e8865dc), within 1.5° of the schematic. With the four-finger switches it is 70.2° (commit 57cc75e).
