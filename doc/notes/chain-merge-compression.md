# Chain: compression past its limit when three block changes met

Three changes were each checked on their own bench and corner and then merged: the balun's R4 in place of C2, the mixer's four-finger switches, and the LNA's held ML1 current with its re-match (attempt 5). Each moved the gain at ss_cold up a little, and together they took the chain's compression at ss_cold past the specification's 1 dB.

| tree | compression at ss_cold | run |
|---|---|---|
| e3e5414, before | 0.79 dB | `signoff run signoff/lofem.toml` |
| balun R4 merged (9ac7474) | 0.84 dB | `signoff sim signoff/lofem.toml compress --corner tt,ss_cold,ss_hot,ff_cold -j 2` |
| LNA attempt 5 alone (8bb4380) | 0.96 dB | the same command on that commit |
| all three merged (15211dc) | **1.044 dB** | the same command |
| Widlar Gm bias added (4798825) | 0.585 dB | `doc/notes/gain-tracking-bias.md` |
| LNA tracking bias added (3ffff98) | 0.48 dB (0.61 dB worst, at tt) | `signoff run signoff/lofem.toml` |

The cause is the gain at ss_cold. Cold mobility put the chain 4.6 dB above ss_hot at 7128 MHz, and every change that won gain at ss_hot added it at ss_cold as well. At −25 dBm the mixer's input reached 217 mV differential there, and the balun's CG path and the Gm pair compressed 0.71 and 0.94 dB (a stage split of the `stage_gain` deck at 7128 MHz, −45 and −25 dBm, run from a scratch configuration that is not in the project).

The fix was to make the spread itself smaller rather than cut gain everywhere. The Gm pair's current now comes from a Widlar source that falls to 0.6 of its tt value at ss_cold, and the LNA's stages take a current that rises with temperature (`doc/notes/gain-tracking-bias.md`, `doc/notes/lna-nf-attempt-8.md`). We now run `compress` at all four corners after every merge of a gain change, not only at the corner the change aimed at.

## Stale copies in two benches

Two benches carried copies of mixer figures that had moved. `ifbuf_ac` drove the buffer through 7.7 µm rppd copies of the mixer's load pair, which has been 9 µm long since the longer load of the drawn core. `cmfb_loop` held the quad at ±0.38 V, the LO peak of the eight-finger switches, while the four-finger switches see 0.394 V on `glp` at tt (`doc/notes/mixer-lo-level.md`). Both now use the present values. With the 9 µm copies `ifbuf_gain` reads −1.14, −1.13, −1.19 and −1.13 dB (tt, ss_cold, ss_hot, ff_cold, `signoff run signoff/lofem.toml` at 3ffff98) against −1.13, −1.11, −1.18 and −1.11 dB before. The CMFB margin was not rerun with the old split alone, so its share of the change is not known; the present figure is 69.1° at ss_cold.
