# Behavioural model

`lofem/model.py` reduces the chain to four stages (LNA, balun, mixer, IF buffer) and cascades them. Each stage is given by its in-chain voltage gain, its input and output resistance, a noise figure, an input 1 dB compression point and an IIP3, all read from a JSON file that a bench writes for one corner. `python3 -m lofem.model PARAMS.json` prints `cg_db`, `gain_available_db`, `ip1db_dbm`, `iip3_dbm` and `nf_db`, and `iip2_dbm` and `lo_feedthrough_dbm` when the file holds an `imbalance` object, and `irr_db` when it holds a `quadrature` object. The file format is given in the docstring of `load_parameters`, and a bad file is refused with its name and the key at fault.

## Equations

The conversion gain is the sum of the stages' voltage gains in dB, from the `rf_in` node to the differential IF output. Each voltage gain is converted to an available power gain with the source and load resistances the stage sees in the chain, so that mismatched interfaces (the balun's rppd loads into the Gm gates, for example) are counted correctly. The noise factor follows Friis, with each stage's noise factor taken for the previous stage's output resistance. The IIP3 is the input-referred sum 1/IIP3 = 1/IIP3₁ + G₁/IIP3₂ + G₁G₂/IIP3₃ + ... in linear power with available gains, which adds every stage's IM3 in phase, the worst case. We apply the same sum to the 1 dB compression point, which is only a first-order estimate. Helpers give the IIP3 of a memoryless cubic from its 1 dB point (9.64 dB higher) and fit a₁ and a₃ to a gain curve taken at two or more input levels.

The IIP2 comes from the square-law term of the tailless Gm pair. For two close tones the low-frequency beat of each device follows the square of its envelope, so the common-mode IM2 current is a₂A²(1 + k²)/2 and the differential one is a₂A²|1 − k²|, with A the drive at `rfp` and k the amplitude ratio of `rfn` to `rfp`. A phase error that is the same for both tones does not change the beat. It only costs wanted gain through |1 + k e^{jφ}|, and the common-mode fraction |1 − k e^{jφ}| / |1 + k e^{jφ}| of the drive enters the IM2 through its in-phase part alone. An ideal quad moves both IM2 currents away from the IF. The common-mode current leaks through the difference between the DC values of the two pairs' switching functions, and the differential current through their mean (a duty-cycle error). The model adds the two leaks in magnitude, which is the worse of their two relative signs. `offset_to_duty_error` converts a switch offset against a sinusoidal LO into that DC value.

The LO line at the mixer output is (4/π) I (ΔI/I + δq), with I the DC current of each Gm device, ΔI/I their mismatch and δq the mismatch of the two pairs' switching functions at the LO fundamental, again added in magnitude. It is given as power in a resistance equal to the mixer's output impedance at the LO frequency. Note that a switch offset moves the DC and second harmonic of a pair's switching function but not its fundamental, and the balun's RF imbalance carries no DC or LO-rate current, so neither enters the LO line directly.

The image rejection of the quadrature top follows from its I/Q gain ratio g and its phase error φ from 90°, as (1 + 2g cos φ + g²)/(1 − 2g cos φ + g²). It is the same for g and 1/g and for ±φ. `image_rejection_db` holds this equation, and `lofem/iq.py` calls it on the figures that it measures, so the equation is written once. A pair in perfect balance has a zero denominator and gives infinity. For example, 0.55 dB and 1° give g = 1.06537 and a ratio of 4.26542/0.00460, or 29.7 dB, and 0.3 dB and 2° give 32.2 dB. Both pairs are worked by hand in the model's tests.

## Sources

- H. T. Friis, "Noise figures of radio receivers", Proc. IRE, 1944, for the noise cascade.
- B. Razavi, "RF Microelectronics", 2nd ed., chapter "Basic Concepts in RF Design", sections "Effects of Nonlinearity" (gain compression, intermodulation, cascaded nonlinear stages) and "Noise" (noise figure of cascaded stages).
- B. Razavi, "RF Microelectronics", 2nd ed., chapter "Transceiver Architectures", the direct-conversion receiver's "Even-Order Distortion", and chapter "Mixers", section "General Considerations", on port-to-port feedthrough.
- B. Razavi, "RF Microelectronics", 2nd ed., Section 4.2.4, "Image-Reject Receivers", on the image rejection of a quadrature pair with gain and phase mismatch.
- D. Manstretta, M. Brandolini, F. Svelto, "Second-order intermodulation mechanisms in CMOS downconverters", IEEE JSSC 2003, on IM2 from the transconductor leaking through switching-stage mismatch.

The project holds no copy of these sources, and they are cited by their published titles and sections.

## Limits

The model simulates nothing. Every stage figure comes from the parameter file, so its noise figure is only as good as the mixer and buffer noise factors given there, which are estimates rather than transistor noise runs. Stages are memoryless and resistive, so the 0.5 pF load, the balun's phase slope across a tone pair and any AM-to-PM are left out. The quad's own IM2 (its switching-pair mechanism, set by the capacitance at the pairs' common source), self-mixing and the Gm devices' own a₂ mismatch are not modelled, so the model's IIP2 is optimistic wherever they matter.

The model's IIP3 is also optimistic against a true two-tone test. `make twotone` (doc/twotone.md) gives −14.98 dBm for the chain at tt, 2.6 dB below the model's −12.36 dBm and 2.5 dB below the chain's own two-level single-tone fit. A gain-compression fit sees only the part of the third-order term that is in phase with the signal, and the LNA's expansion cancels much of that part, while IM3 counts all of it. We have not checked this by a run that splits the two parts. If the same gap holds at ss_cold, the chain there would sit near −17 dBm.

The `model` bench writes the parameter file of each corner and the `model_mismatch` bench the imbalance of each mismatch sample, both from block simulations (below). The hand-chosen files under `tests/cases/` are test inputs, not figures of the design.

## The model bench

`lofem/model_bench.py` is the `model` bench of `signoff/lofem.toml`, a command that signoff runs once per corner. It writes two decks around its own copy of the core with the corner's header and netlist (the balun and mixer extracted). The AC deck gives each stage's voltage gain and port resistances at 7128 MHz (264 MHz for the IF buffer) and the stages' noise from `.noise`. The mixer's noise figure is an estimate, from its static-LO output noise at the IF over its switching conversion gain, and it says so in its log. The transient deck runs the chain at −45 and −25 dBm as `compress` does and takes each stage's gain at both levels from coherent lines at `d2`, `rfp`/`rfn`, `ifp`/`ifn` and the IF port. A two-point cubic fit then gives each stage's IIP3 and 1 dB point. The bench writes `model.json` for the corner, runs the model on it and prints the model's figures with `cg_error_db`, the model's conversion gain against the chain's own at −45 dBm.

| corner | model cg (dB) | chain cg, −45 dBm (dB) | cg_error_db | model IP1dB (dBm) | model IIP3 (dBm) | chain IIP3, own curve (dBm) | model NF (dB) |
|---|---|---|---|---|---|---|---|
| tt | 23.51 | 23.36 | 0.16 | −21.99 | −12.36 | −12.48 | 7.92 |
| ss_cold | 23.26 | 23.06 | 0.20 | −24.13 | −14.49 | −14.43 | 7.62 |
| ss_hot | 18.65 | 18.46 | 0.19 | −22.23 | −12.60 | −12.14 | 11.64 |
| ff_cold | 24.82 | 24.67 | 0.15 | −19.72 | −10.09 | −11.62 | 6.54 |

These come from `signoff sim -j 4 signoff/lofem.toml model` at commit b770e6b, and every model row holds at every corner. The same command at tt on commit bd1f4fb, whose cells differ only in a comment, gave −21.99 dBm and 0.16 dB again. The NF is a model figure built on the mixer's estimated noise.

## The model_mismatch bench

`lofem/model_mismatch_bench.py` is the `model_mismatch` bench of `signoff/lofem.toml`. Signoff runs it once for each mismatch sample of the stretch row model_iip2, which asks for 16 samples at tt, and each run fits the imbalance of its own sample. The bench writes `model_mismatch.json` and runs `python3 -m lofem.model --imbalance` on it. With that option the model reads a file that holds only the drive to the Gm gates (the LNA and balun gains and the LNA's input resistance) and the imbalance, and prints `iip2_dbm` and `lo_feedthrough_dbm` alone, so the file carries no placeholder stages.

The bench writes two decks around its own copy of the core, with the balun and mixer extracted and without the IF buffer. The buffer's input (a 1 pF coupling cap into a 58 kΩ rppd and the follower's gate) is left off on purpose. The quad leaks are read as IF voltages and turned back into currents with the output impedance of the same unloaded mixer, so the load cancels to first order, and the buffer's own asymmetry is not part of the fit. Its mixer is the sample's extracted mixer with the IF end of each of the four switch groups brought out to a port of its own and metered at the top level. Both decks hold the same elements in the same order, so they draw the same mismatch, and the Gm currents of the two agree within 0.2%. The first deck runs the AC and DC analyses and a transient with a common-mode test current, the second the same transient with a differential one, and the two run in parallel.

| entry | how the bench finds it |
|---|---|
| `gain_db`, `phase_deg` | −v(rfn)/v(rfp) in an AC run at 7128 MHz from `rf_in`, the balun loaded by the mixer and the LO held at zero as in `balun_ac` |
| LNA and balun `av_db`, LNA `r_in_ohms` | the same AC run, defined as in the `model` bench |
| `gm_a2_over_a1` | a cubic through a DC sweep of the Gm gate bias over ±20 mV, with the LO bias lines split by ±0.38 V so that one switch of each pair is on, as at the LO peak. The two devices' a₂/a₁ are averaged and referred to `rfp` and `rfn` through the gate coupling \|v(gp)/v(rfp)\| at 7128 MHz, about 0.89 |
| `gm_bias_amps`, `gm_current_mismatch` | each pair's mean current in the LO-driven transient |
| `quad_pair_mismatch` (ε_c) | the differential IF voltage at 264 MHz for a common-mode test current of 50 µA into `xp` and `xn`, divided by the mixer's differential output impedance at 264 MHz and by the test current |
| `quad_duty_error` (ε_d) | the same from the differential test current, divided by twice the test current |
| `quad_lo_mismatch` | each pair's switching function at the LO, read from the sidebands of the common-mode test current about the LO in that pair's switch currents, as the difference of the two over their mean |
| `lo_load_ohms` | \|Z\| of the mixer output at 7392 MHz, AC with the LO at zero |

The transient drives the LO as `conv_7128` does (7392 MHz, the 0 dBm source of `sources.spice`), runs three IF periods and reads the last one. The switch and Gm gates are AC-coupled and still drift for tens of ns after the LO starts, and an FFT of the window would leak the drift of the large LO lines into the test line. The window is therefore read with one least-squares fit that holds the test lines, every LO harmonic below Nyquist with the test sidebands about it and a linear drift of its amplitude, and a quadratic baseline. On the worst sample a settle of 14 IF periods (`--settle-periods 14`) moved the IIP2 by 0.13 dB.

The quad leaks are taken at 264 MHz because the IM2 of two blockers 264 MHz apart lands there on the IF. At that frequency they are complex, the model takes their magnitudes, and the bench prints their phases as well. Because they come from the IF voltage, they also hold every path in the mixer from a common-mode current to a differential output, through the loads and the drawn wiring as well as through the switches. The output impedance that turns the voltage back into a current is taken with the LO at zero, and stands in for that of the switching quad. We first read each pair's share of the test current from the meters, but that share follows the IF voltage that the test current itself sets through the switches' output conductance, and in the nominal run it moved by a few 10⁻³ between a common-mode and a differential test. Note that the nominal run, with no mismatch at all, still has ε_c = 1.3·10⁻³, 79° from the test current. This comes from the asymmetry of the drawn mixer, and its in-phase part alone is 2.6·10⁻⁴.

| figure | nominal | 16 samples |
|---|---|---|
| `iip2_dbm`, model (dBm) | 47.23 | 40.71 (sample 16) to 64.84 |
| `lo_feedthrough_dbm`, model (dBm) | −55.63 | −52.32 to −35.11 (sample 9) |
| `lo_line_transient_dbm` (dBm) | −50.18 | −51.62 to −38.53 (sample 9) |
| ε_c | 1.31·10⁻³ | 1.3·10⁻⁴ to 2.90·10⁻³ |
| ε_d | 3.3·10⁻⁴ | 3.9·10⁻⁵ to 1.30·10⁻³ |
| `gain_db` (dB) | 0.33 | 0.01 to 0.71 |
| `gm_current_mismatch` | −0.0005 | −0.070 to 0.059 |
| `quad_lo_mismatch` | 0.0070 | 0.0042 to 0.0153 |

The samples come from `signoff sim signoff/lofem.toml model_mismatch --corner tt -j 1`, which runs the row's 16 samples, and the nominal column from the same command with `--samples 0`. Both ran at commit bd1f4fb with this bench, its configuration entry and the `--imbalance` option of the model added in the working copy. The IIP2 and LO feedthrough are model figures on imbalance fitted from the extracted balun and mixer, with the LNA, CMFB and bias as schematics. The worst IIP2, 40.71 dBm, holds the stretch limit of 25 dBm by 15.7 dB. A sample takes about 28 s with its two decks in parallel, and the 16 samples took 7.6 min.

`lo_line_transient_dbm` is not a model figure. It is the LO line of the differential IF voltage in the common-mode transient, as power in `lo_load_ohms`, and is printed to check the model against. The model adds the Gm current mismatch and the switching mismatch in magnitude, so it lies 3 to 9 dB above the transient where the Gm mismatch dominates. At nominal it lies 5.4 dB below, because the switches' capacitive LO feedthrough, which the model leaves out, then sets the line.

## The first cascade counted the LNA's expansion as compression

The first cascade added every stage's third-order term in phase. The LNA's gain rises between −45 and −25 dBm while the balun and mixer compress, so that cascade counted the LNA as a fourth compressing stage. It gave an IP1dB of −26.86 dBm at tt and −28.02 dBm at ss_cold, below the −25 dBm limit, and an IIP3 4 to 7 dB below the one the chain's own gain curve gives. The parameter file now carries the sign of each stage's third-order term (`a3_sign`, from the same two-level fit), and the cascade subtracts an expanding stage's term. The model's IIP3 then lands within 1.5 dB of the chain's own at every corner.

## The planted fault on the model's compression point

`tests/faults/lna_follower_bias.patch` is a deliberate test bug that signoff's fault run applies to a copy of the project (`[[fault]] lna_follower_bias` in `signoff/lofem.toml`, expected to fail `spec:model_ip1db`). It draws the `vbsf` diode MR3 in `bias` 6.25 µm wide in place of 0.625 µm. The LNA's follower sink MS3 then carries 0.146 mA in place of 1.47 mA (operating point at tt), so the follower that drives ML2's gate slews at the −25 dBm level. With the patch, `signoff sim signoff/lofem.toml model --corner tt` gave an LNA IP1dB of −28.4 dBm, a chain compression of 2.44 dB and a model IP1dB of −29.2 dBm, against −22.0 dBm without it, while cg_error_db stayed at 0.21 dB. The run was made on a working copy of commit bd1f4fb with the patch applied.

Two slips we tried first did not move the row, and are not planted:

- The IF buffer's `vbbuf` diode MR5 drawn ten times wide changed the follower current by only 9% (393 to 358 µA at tt), and the model's IP1dB moved by 0.03 dB.
- The CMFB reference resistor RCM made 1.5 times long lowered `vcm` and took 3 dB off the mixer's gain. The stages after the LNA then see less swing, so the model's IP1dB rose to −19.2 dBm. A fault that lowers gain ahead of the compressing stage can't be caught by this row.
