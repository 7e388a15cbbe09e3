# CMFB amplifier layout

The amplifier is drawn in three rows of single fingers on a common vertical axis, with the
compensation capacitor C1 to their right (`layout/cmfb.tcl`, 1417 µm² with the capacitor).

| Row | Devices | Pattern |
|---|---|---|
| bottom | M1 (2 µm / 1 µm) and the tail M2 (four fingers of 2 µm / 1 µm) | dummy, M2, M2, M1, M2, M2, dummy |
| middle | error pair M3 (cms) and M4 (vcm), two fingers of 4 µm / 1 µm each | dummy, M3, M4, M4, M3, dummy |
| top | PMOS loads M5 (diode) and M6, two fingers of 6 µm / 0.5 µm each | dummy, M5, M6, M6, M5, dummy |

The pair and the loads are in common centroid about the same axis as the mirror, so a linear
gradient across the block moves both halves alike. The dummies have their gate, source and drain
on the row's tap strip. Sources on a supply land on the tap strip on Metal1; every other diffusion
drops on Metal2 to a Metal3 bus below its row, and the gates rise to buses above it. Metal4 straps
at both sides join each net's buses. C1's top plate is pgate, as the schematic has it, and its
bottom plate on Metal5 is cms.

## Extraction

C-only extraction (`signoff run signoff/cmfb.toml`, tree of commit fb82e8d plus this layout)
gives 56.4 fF of wiring in all. Per net, summed over every coupling:

| Net | Wiring (fF) | Estimate in the schematic (fF) |
|---|---|---|
| pgate | 17.7 | 3 (C2) |
| cms | 16.2 | none |
| da | 14.9 | none |
| tail | 12.1 | none |
| ibias | 7.5 | none |
| vcm | 4.0 | none |

Most of cms is C1's bottom plate to the substrate (10.7 fF). Both pgate and cms load nodes that
sit far below the loop's unity-gain frequency in impedance, so the estimate of 3 fF was low
without any effect on the margin.

## Phase margin

`cmfb_loop` at each corner, the schematic CMFB in the chain (`signoff sim signoff/lofem.toml
cmfb_loop --corner C`) against the drawn one (`signoff run signoff/cmfb.toml`), both with the
drawn mixer and balun:

| Corner | Schematic (deg) | Extracted (deg) |
|---|---|---|
| tt | 73.41 | 73.42 |
| ss_cold | 69.07 | 69.27 |
| ss_hot | 72.30 | 72.67 |
| ff_cold | 74.78 | 74.59 |

The row (at least 50°) holds at every corner. The first layout passed DRC and LVS, so no failure
is recorded here.
