# Chain: compression at ss_cold

The compression row compares the conversion gain at 7128 MHz for −45 dBm and −25 dBm available (`compress`). It held at tt with 0.73 dB but missed at ss_cold with 1.41 dB, because the chain carried 26.8 dB at tt against its 22.5 dB budget. The balun was the easiest stage to bring back, since it gave 4.9 to 5.2 dB differential against a budget of +3 dB and its gain is set by two rppd loads alone.

## Balun loads

Both loads were widened at the same 1.6 µm length, so the two resistors keep tracking. The outputs rest higher by the smaller drop (1.13 V on `outp` at tt). The mixer takes them through its coupling caps, so its bias does not move.

| device | before | after |
|---|---|---|
| R1 (CG load, `outp`) | rppd w = 5.15 µm, l = 1.6 µm | rppd w = 6.645 µm, l = 1.6 µm |
| R2 (CS load, `outn`) | rppd w = 4 µm, l = 1.6 µm | rppd w = 5.18 µm, l = 1.6 µm |
| C2 (pole match on `outp`) | cap_cmim 3.5 µm square | cap_cmim 3.75 µm square |

With the width ratio held exactly (6.67 and 5.18 µm), the signed gain ratio moved by −0.05 dB at both tt and ss_cold, and the `outp` lead at 8 GHz grew by 0.5°, probably because the lower loads move both output poles up while the CS path keeps its fixed Cgd feedthrough. We narrowed R1 by 0.37% to put the ratio back where it was, and grew C2 from 3.5 to 3.75 µm to take the phase back. A larger C2 flattens the phase further (4 µm gives 1.4° at tt) but tilts the ratio by about 0.05 dB at 8 GHz, and that is the side on which the tt samples already miss.

The balun rows are no worse than before (`balun_ac`, schematic, worst of 16 samples).

| corner | gain mismatch, before | gain mismatch, after | phase error, before | phase error, after | differential gain at 5.5 GHz over the samples, after |
|---|---|---|---|---|---|
| tt | 0.659 dB | 0.658 dB | 1.94° | 1.87° | 2.60 to 3.59 dB |
| ss_cold | 0.869 dB | 0.863 dB | 1.38° | 1.30° | 3.67 to 4.76 dB |

The gain row still misses at both corners, for the reasons given in the note on balun current-ratio drift. Note that the balun gains 1.1 dB more at ss_cold than at tt, because the rppd loads are at their worst-case corner and cold.

## Results

All figures are from the schematic without mismatch. The chain gain is the −45 dBm gain from `compress`.

| corner | compression, before | compression, after | chain gain, before | chain gain, after | mixer swing, after | buffer source VSD less vdss, after | mixer load VSD less vdss, after |
|---|---|---|---|---|---|---|---|
| tt | 0.73 dB | 0.46 dB | 26.82 dB | 24.95 dB | 0.208 V | 0.244 V | 0.036 V |
| ss_cold | 1.41 dB | 1.05 dB | 28.25 dB | 26.44 dB | 0.224 V | 0.054 V | 0.076 V |
| ss_hot | 0.82 dB | 0.61 dB | 23.99 dB | 22.16 dB | 0.153 V | 0.106 V | 0.097 V |
| ff_cold | 0.75 dB | 0.43 dB | 27.69 dB | 25.77 dB | 0.227 V | 0.413 V | 0.013 V |

At ss_cold the mixer swing was 0.260 V, the buffer source margin 0.025 V and the load margin 0.044 V before the change. At ff_cold the load margin was −0.015 V. The loads still sit short of the 0.05 V that the budget asks for at tt and ff_cold.

At ss_hot, the corner with the least gain, the conversion gain fell from 21.92 to 20.16 dB at 7920 MHz (`conv_7920`) and from 22.33 to 20.25 dB at 3432 MHz (`conv_3432`). Both keep more than the 1.5 dB of margin over 16 dB.

The compression row now holds at tt, ss_hot and ff_cold and misses at ss_cold by 0.05 dB.

## Where the compression comes from

A scratch run that took the fundamental at each stage's output over the same window as `compress` put most of the compression in the mixer, with the LNA expanding a little at −25 dBm and hiding part of what the later stages lose. The IF buffer was no longer a factor. An operating point of the chain showed the Gm devices (M1, M2) at the knee, with a VDS only a few tens of millivolts above their vdss at ss_cold and tt. That deck is not in the project, so its stage figures are left out here. The behavioural model's own stage runs will give the split again from a committed bench.

## Next step

Two changes outside the balun should each close the remaining 0.05 dB, and they can be combined.

- Bring the LNA to its 15 dB budget to `d2`. At 7128 MHz it gives 17.1 dB at both tt and ss_cold. A cut of 2 dB should bring the Gm gate drive at ss_cold below the level at which the mixer compresses at tt, and relieves the balun as well. The conversion gain at ss_hot would fall to about 18.2 dB, still above 17.5 dB. The LNA's expansion will shrink with its output level, so the result must be simulated, not extrapolated.
- Give the Gm pair more VDS by raising `vblo` by about 80 mV. The mixer outputs are centred near 0.62 V over the −25 dBm run at ss_cold, so the switches have about 0.40 V of VDS and can give up 80 mV. The `vbgm` replica stack sits under a switch copy at `vblo`, so it follows. The load margin at ff_cold (0.013 V) must be checked again after that move.

## Gm pair headroom

After the balun change the compression at ss_cold was 1.05 dB, most of it in the mixer. The Gm devices ran at the knee there. We raised `vblo` by lengthening RLO in the bias cell from 23 to 31 µm, so the switch-copy diode sits on 0.31 V instead of 0.23 V. The `vbgm` stack hangs under a switch copy at `vblo`, so the Gm current stays put while the Gm drains move up by about 80 mV.

| corner | compression | chain gain at −45 dBm | least Gm VDS | mixer load VSD less vdss | buffer source VSD less vdss |
|---|---|---|---|---|---|
| tt | 0.51 dB | 24.75 dB | 0.285 V | 0.040 V | 0.248 V |
| ss_cold | 0.57 dB | 24.99 dB | 0.274 V | 0.092 V | 0.069 V |
| ss_hot | 0.38 dB | 20.77 dB | 0.311 V | 0.111 V | 0.119 V |
| ff_cold | 0.40 dB | 25.71 dB | 0.262 V | 0.014 V | 0.414 V |

These come from `compress` in `signoff run signoff/lofem.toml` on the schematic at commit c9632d0, when the bench still printed the loads' margin against their saturation voltage. The row now holds at every corner. The change cost 1.4 to 1.5 dB of conversion gain at ss_cold and ss_hot and 0.2 dB at tt, and `conv_7920` at ss_hot fell from 20.16 to 18.62 dB, which still keeps 1.1 dB over the 17.5 dB that the plan holds there. `bias_op` still finds every branch within 7.3% of its current at ss_cold and 4.9% at ff_cold, and the CMFB phase margin is 71.0° at ss_cold. The mixer loads still sit short of the 0.05 V of margin that the budget asks for at tt and ff_cold.

The tables of compression and gain come from `compress`, `conv_3432`, `conv_7920` and `balun_ac`.
