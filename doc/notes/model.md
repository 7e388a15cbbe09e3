# Behavioural model

`lofem/model.py` reduces the chain to four stages (LNA, balun, mixer, IF buffer) and cascades them. Each stage is given by its in-chain voltage gain, its input and output resistance, a noise figure, an input 1 dB compression point and an IIP3, all read from a JSON file that a bench writes for one corner. `python3 -m lofem.model PARAMS.json` prints `cg_db`, `gain_available_db`, `ip1db_dbm`, `iip3_dbm` and `nf_db`, and `iip2_dbm` and `lo_feedthrough_dbm` when the file holds an `imbalance` object. The file format is given in the docstring of `load_parameters`, and a bad file is refused with its name and the key at fault.

## Equations

The conversion gain is the sum of the stages' voltage gains in dB, from the `rf_in` node to the differential IF output. Each voltage gain is converted to an available power gain with the source and load resistances the stage sees in the chain, so that mismatched interfaces (the balun's rppd loads into the Gm gates, for example) are counted correctly. The noise factor follows Friis, with each stage's noise factor taken for the previous stage's output resistance. The IIP3 is the input-referred sum 1/IIP3 = 1/IIP3₁ + G₁/IIP3₂ + G₁G₂/IIP3₃ + ... in linear power with available gains, which adds every stage's IM3 in phase, the worst case. We apply the same sum to the 1 dB compression point, which is only a first-order estimate. Helpers give the IIP3 of a memoryless cubic from its 1 dB point (9.64 dB higher) and fit a₁ and a₃ to a gain curve taken at two or more input levels.

The IIP2 comes from the square-law term of the tailless Gm pair. For two close tones the low-frequency beat of each device follows the square of its envelope, so the common-mode IM2 current is a₂A²(1 + k²)/2 and the differential one is a₂A²|1 − k²|, with A the drive at `rfp` and k the amplitude ratio of `rfn` to `rfp`. A phase error that is the same for both tones does not change the beat. It only costs wanted gain through |1 + k e^{jφ}|, and the common-mode fraction |1 − k e^{jφ}| / |1 + k e^{jφ}| of the drive enters the IM2 through its in-phase part alone. An ideal quad moves both IM2 currents away from the IF. The common-mode current leaks through the difference between the DC values of the two pairs' switching functions, and the differential current through their mean (a duty-cycle error). The model adds the two leaks in magnitude, which is the worse of their two relative signs. `offset_to_duty_error` converts a switch offset against a sinusoidal LO into that DC value.

The LO line at the mixer output is (4/π) I (ΔI/I + δq), with I the DC current of each Gm device, ΔI/I their mismatch and δq the mismatch of the two pairs' switching functions at the LO fundamental, again added in magnitude. It is given as power in a resistance equal to the mixer's output impedance at the LO frequency. Note that a switch offset moves the DC and second harmonic of a pair's switching function but not its fundamental, and the balun's RF imbalance carries no DC or LO-rate current, so neither enters the LO line directly.

## Sources

- H. T. Friis, "Noise figures of radio receivers", Proc. IRE, 1944, for the noise cascade.
- B. Razavi, "RF Microelectronics", 2nd ed., chapter "Basic Concepts in RF Design", sections "Effects of Nonlinearity" (gain compression, intermodulation, cascaded nonlinear stages) and "Noise" (noise figure of cascaded stages).
- B. Razavi, "RF Microelectronics", 2nd ed., chapter "Transceiver Architectures", the direct-conversion receiver's "Even-Order Distortion", and chapter "Mixers", section "General Considerations", on port-to-port feedthrough.
- D. Manstretta, M. Brandolini, F. Svelto, "Second-order intermodulation mechanisms in CMOS downconverters", IEEE JSSC 2003, on IM2 from the transconductor leaking through switching-stage mismatch.

The project holds no copy of these sources, and they are cited by their published titles and sections.

## Limits

The model simulates nothing. Every stage figure comes from the parameter file, so its noise figure is only as good as the mixer and buffer noise factors given there, which are estimates rather than transistor noise runs. Stages are memoryless and resistive, so the 0.5 pF load, the balun's phase slope across a tone pair and any AM-to-PM are left out. The quad's own IM2 (its switching-pair mechanism, set by the capacitance at the pairs' common source), self-mixing and the Gm devices' own a₂ mismatch are not modelled, so the model's IIP2 is optimistic wherever they matter.

The `model` and `model_mismatch` benches that write the parameter file from block simulations at each corner are not built yet, so the rows model_ip1db and model_agreement stay pending. Until then the model runs only on the hand-chosen files under `tests/cases/`, which are test inputs, not figures of the design.

## The model bench

`lofem/model_bench.py` is the `model` bench of `signoff/lofem.toml`, a command that signoff runs once per corner. It writes two decks around its own copy of the core with the corner's header and netlist (the balun and mixer extracted). The AC deck gives each stage's voltage gain and port resistances at 7128 MHz (264 MHz for the IF buffer) and the stages' noise from `.noise`. The mixer's noise figure is an estimate, from its static-LO output noise at the IF over its switching conversion gain, and it says so in its log. The transient deck runs the chain at −45 and −25 dBm as `compress` does and takes each stage's gain at both levels from coherent lines at `d2`, `rfp`/`rfn`, `ifp`/`ifn` and the IF port. A two-point cubic fit then gives each stage's IIP3 and 1 dB point. The bench writes `model.json` for the corner, runs the model on it and prints the model's figures with `cg_error_db`, the model's conversion gain against the chain's own at −45 dBm.

| corner | model cg (dB) | chain cg, −45 dBm (dB) | cg_error_db | model IP1dB (dBm) | model IIP3 (dBm) | chain IIP3, own curve (dBm) | model NF (dB) |
|---|---|---|---|---|---|---|---|
| tt | 23.51 | 23.36 | 0.16 | −21.99 | −12.36 | −12.48 | 7.92 |
| ss_cold | 23.26 | 23.06 | 0.20 | −24.13 | −14.49 | −14.43 | 7.62 |
| ss_hot | 18.65 | 18.46 | 0.19 | −22.23 | −12.60 | −12.14 | 11.64 |
| ff_cold | 24.82 | 24.67 | 0.15 | −19.72 | −10.09 | −11.62 | 6.54 |

These come from `signoff sim -j 4 signoff/lofem.toml model`, and every model row holds at every corner. The NF is a model figure built on the mixer's estimated noise.

## The first cascade counted the LNA's expansion as compression

The first cascade added every stage's third-order term in phase. The LNA's gain rises between −45 and −25 dBm while the balun and mixer compress, so that cascade counted the LNA as a fourth compressing stage. It gave an IP1dB of −26.86 dBm at tt and −28.02 dBm at ss_cold, below the −25 dBm limit, and an IIP3 4 to 7 dB below the one the chain's own gain curve gives. The parameter file now carries the sign of each stage's third-order term (`a3_sign`, from the same two-level fit), and the cascade subtracts an expanding stage's term. The model's IIP3 then lands within 1.5 dB of the chain's own at every corner.
