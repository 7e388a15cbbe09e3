# Balun layout

The balun is drawn by `layout/balun.tcl`, which places the kit's generated devices in Magic and draws every wire by hand. `make layouts` writes `build/layout/balun.gds`, and `layout/finish_gds.py` then adds the EXTBlock layer that Magic leaves off the rppd resistors. The cell is 83 µm by 96 µm (7930 µm²), and almost all of it is capacitor.

![balun layout](../plots/layout_balun.png)

## Floorplan

The transistors sit in one row near the top of the cell, with the load resistors R1 and R2 directly above M3 and the M4/M5 group, and the `vdd` rail above them. R4 sits between M3 and R1 in the same column, so the M3 drain bar reaches R4 and R4 reaches R1 through two short Metal3 straps. The four large capacitors fill the area below the row in two bands. C1 and C8 are in the upper band, and their bottom plates (both on `src`) are joined by a Metal5 strip in the gap between them, which a Metal4 strap from the row reaches. C3 and C4 are in the lower band with their bottom plates joined to `vss` the same way. R3 runs vertically in the right channel between the top plate of C8 (`g4`) and the `vbsink` line, and `vbcg` and `vss` come down the left channel to C3.

| Port | Layer | Where |
|---|---|---|
| `vdd` | Metal3 | rail above R1 and R2 |
| `vss` | Metal3 | left channel |
| `in` | TopMetal1 | tab on the top plate of C1, left edge |
| `outp` | Metal3 | strap from R4 to R1 |
| `outn` | Metal3 | strap from M4 to R2 |
| `vbcg` | Metal2 | left channel |
| `vbsink` | Metal2 | right channel |

The cap_cmim generator in Magic stops at 30 µm a side, so the script raises its `wmax` and `lmax` to place C1 and C3 at 36 µm. The kit's deck only limits a MIM to 5625 µm². Note that every cap keeps the schematic's pin order, so the top plate of C1 is on `in` and its bottom plate on `src`.

## Matching

Every finger is 5 µm wide and 0.13 µm long. M4 (8 fingers) and M5 (12 fingers) are built from two-finger units that share their `vss` sources, in the order B A B A B B A B A B (A is M4, B is M5). The pattern is mirror symmetric, so both devices have their centroid at the middle of the row. M4 takes its gate contacts on top and M5 at the bottom, so `g4` and `vbsink` each have a gate bar of their own. M3 is a single 12-finger device to the left of this group, at the same orientation and finger pitch. Each group has a one-finger dummy at both ends with gate, source and drain on `vss`, and substrate taps sit at both ends of the row and between the groups.

The strips are wired on three Metal3 bars across the row, with `src` at the bottom, `vss` in the middle and the outputs on top. We put `vss` between `src` and the outputs on purpose, because the `src` bar next to `outn` added 1.5 fF that fed the input straight into the CS output. The `vss` bar is 0.46 µm wide, so that it stands 0.24 µm from its wider neighbours, the space that rule Mn.e sets beside a line wider than 0.39 µm (see the note on the wide-line space).

## Problems on the way

The first substrate taps failed Cnt.c and Cnt.g2 because a `ptapc` painted edge to edge puts its contacts too close to the Activ edge. The taps are now drawn as `ptap` with a `ptapc` inset by 0.1 µm.

The first layout passed DRC and LVS but had a phase error of 6.6 to 8.8° at tt against 0.8 to 1.7° on the schematic. Deleting capacitors one at a time from the extracted netlist showed that the drain to source coupling between the fingers made most of it, since 21 fF from `outp` to `src` and 15 fF from `outn` to `vss` both let `outp` lead. We made three changes. The generator's full-length Metal2 strips were removed (`viasrc 0 viadrn 0`), and each strip now reaches its bar through a short via stack. The contact strips cover 40% of the finger (`diffcov 40`), which halves the remaining Metal1 coupling. The bar order was changed as described above. At tt the worst phase error fell from 8.8° to 5.7° without the Metal2 strips, to 4.6° with the shorter contact strips and to 3.7° with the new bar order, while the gain mismatch moved by less than 0.02 dB.

The shorter contact strips add some source and drain resistance along the finger, which a capacitance-only extraction does not show.

## Results

Magic extracts 117 fF of wiring capacitance in total. The outputs see 10.0 fF (`outp`, of which 3.8 fF goes to `src`) and 6.7 fF (`outn`), against the 3 fF each that the schematic assumed. `src` carries 43 fF, mostly the Metal5 bottom plates of C1 and C8.

The table gives the worst of 16 mismatch samples at each corner from `signoff run signoff/balun.toml` at commit ac80b02, with the 3.75 µm C2 of that commit, next to the schematic from `signoff sim signoff/balun.toml balun_ac --corner NAME --schematic`.

| Corner | Gain mismatch, extracted | Gain mismatch, schematic | Phase error, extracted | Phase error, schematic |
|---|---|---|---|---|
| tt | 0.68 dB | 0.66 dB | 3.7° | 1.7° |
| ss_cold | 0.83 dB | 0.86 dB | 3.0° | 1.1° |
| ss_hot | 0.71 dB | 0.69 dB | 3.8° | 1.6° |
| ff_cold | 0.81 dB | 0.82 dB | 3.6° | 1.8° |

The phase row is met at every corner with about 1.2° to spare. The gain row misses the 0.6 dB limit by the same amount as the schematic, because the CG/CS current ratio follows `vdd` while M4 has no cascode, and it stays listed in `signoff/pending`. About 2° of phase is still lost to the layout. Of that, about 1.4° comes from the 5.4 fF between `outn` and `vss`, spread over the finger strips, the `outn` bar and its strap, so it has no single cause left to remove.

C2 later grew to 4.9 µm for the drawn mixer's load (see the note on the chain with the drawn core), and has since been replaced by R4 in series with M3's drain, which matches the phase with less band tilt (see the note on the balun's band tilt). The wiring figures above predate that change. The configuration now loads the balun with the drawn mixer, as the chain does.
