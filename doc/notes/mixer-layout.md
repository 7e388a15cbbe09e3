# Mixer layout

The mixer is drawn by `layout/mixer.tcl`, which places the kit's generated devices in Magic and wires them by hand. `make layouts` writes `build/layout/mixer.gds` as one flat cell, and `layout/finish_gds.py` then adds the EXTBlock layer that Magic leaves off the rppd resistors. The cell measures about 100 µm by 50 µm (4998 µm²), and `doc/layout_mixer.png` shows it (`python3 layout/render_png.py build/layout/mixer.gds doc/layout_mixer.png 1200`).

![mixer layout](../layout_mixer.png)

## Floorplan

The four 18 µm coupling capacitors sit in a 2 × 2 block on the left, with C1 and C2 (RF) below C3 and C4 (LO). Next to them stand the bias resistors R1 to R4, each 30 µm long and placed a little higher than its neighbour so that every top contact gets a feed level of its own. The load resistors R5 and R6 sit above them. A column of eleven vertical Metal4 trunks (vss, vdd, gp, gn, glp, gln, ifp, ifn, pgate, xp, xn) separates these parts from the transistor rows on the right.

The transistors are placed in six rows, from the bottom: two Gm rows, two quad rows and two PMOS load rows in a shared n-well. In every row the diffusion stripes drop on Metal2 to horizontal Metal3 buses below the row, and the gates rise to their buses above it. Each bus runs left to its trunk. A substrate tap strip runs under every NMOS row and an n-well tap strip under every PMOS row, each taken on Metal1 to the vss or vdd trunk. Every NMOS row has a two-finger dummy at each end, with gate, source and drain on vss, which LVS drops.

| port | layer | where |
|---|---|---|
| vdd, vss, ifp, ifn, pgate | Metal4 | on the trunk |
| rfp, rfn, lop, lon | TopMetal1 | on the top plate of C1 to C4 |
| vbgm, vblop, vblon | Metal2 | at the bottom contact of R1, R3 and R4 |
| cms | Metal2 | on the link between R5 and R6 |

## Matching

Each matched row is one generated device with shared diffusions, so a drain stripe always serves two fingers of the same transistor. The fingers are assigned by drain stripe in the pattern A | BB AA BB ... | A, with sources on the odd stripes.

- The Gm pair takes two rows of 22 fingers of 1 µm. With 11 drain pairs per transistor no single row can be symmetric, so the second row swaps M1 and M2. The finger positions of each device then sum to 115 in one row and 116 in the other, and both devices share one centroid.
- The quad takes one row of 16 fingers of 4 µm per source node, with M3/M4 on `xp` and M6/M5 on `xn`. Each row is mirror-symmetric, the drains of both rows line up column by column, and the LO phases are crossed between the rows.
- The PMOS loads take two rows of 32 fingers of 5 µm, each mirror-symmetric.

## Problems on the way

- With separate gates (`conn_gates 0`) at l = 0.13 µm, the generator's gate vias leave 0.08 µm of Metal1 between neighbouring gates (M1.b). The NMOS rows are therefore generated with `viagate 0`, and each gate is lifted by a short Metal1 riser and a via drawn in the script.
- At l = 0.5 µm the generator's gate via strip sits 0.105 µm from the drain Metal2 (M2.b). The PMOS rows are also generated with `viagate 0`, and the gate Metal1 strip is lifted to the pgate bus every fourth finger.
- The first Metal2 link from a dummy's drain to its gate strip left a 0.045 µm sliver (M2.a). The link now covers the whole first gate pad.
- Magic writes rppd without EXTBlock (111/0), so the extraction found no resistors. `layout/finish_gds.py` covers the pSD of every resistor body with EXTBlock, which satisfies Rppd.d.

## Results

`signoff run signoff/mixer.toml` gives zero DRC errors, an LVS match and 386.6 fF of wiring capacitance (C only). The `swapped_drain` fault (`tests/faults/mixer_swapped_drain.patch`) is caught by LVS.

The `cmfb_pm` row first gave no value. `benches/cmfb_loop.sp` read the Gm current from `@n.xdut.xmixer.xm1` and `xm2`, and the extracted netlist renumbers its devices, so ngspice reported an error and signoff discarded the run. In DC all of the Gm current flows through the PMOS loads, so the bench now takes it as `i(vmixer)`. The row then holds on the extracted mixer at every corner, worst 70.3° at ss_cold (`signoff run signoff/mixer.toml`), within 1° of the schematic.
