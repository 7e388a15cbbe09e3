# LNA noise figure at ss_hot

This is open. `lna_noise` gives 5.90 dB at ss_hot and 8 GHz against the specification's 5 dB, and 5.50 dB at 3.1 GHz. At tt the worst is 4.68 dB at 8 GHz against a 4 dB budget. ss_cold (4.31 dB) and ff_cold (3.67 dB) pass.

The cause is stage 1 at the band top. ML1 at 600 µm has about 0.24 pF of Cgd, so its cascode noise returns to the gate through c1, and MC1 is the largest single contributor at 8 GHz (27% at ss_hot). ML1 also loses current at ss_hot (2.50 mA against 3.04 mA at tt), because c1 sits one cascode VGS below vdd and falls with the 1.08 V supply, and ML1's drain current moves about 1.2% for every 10 mV of VDS. The replica diode MR1 runs at VDS = VGS and does not see that. At 85 °C every device's noise also rises against a 290 K source.

The attempts were these. The first two figures come from an exploratory deck of the same chain whose source resistor was 27 K too warm, which reads about 0.1 dB high.

| attempt | change | NF tt, worst | NF ss_hot, worst | S11 tt | pin to d2, tt 7128 MHz | pin to d2, ss_hot 7920 MHz |
|---|---|---|---|---|---|---|
| 1 | the plan as written: 600 µm ML1, C1 and C3 removed, MC1 150 µm, R2 570 Ω, Ls 0.67 nH, LL1 4 nH | 5.13 dB | 6.58 dB | −10.3 dB | 17.2 dB | 12.9 dB |
| 2 | stage 1 Q raised for gain ahead of the follower: R2 1.95 kΩ, LL1 5.86 nH, MC1 116 µm, Ls 0.82 nH | 4.65 dB | 5.87 dB | −11.0 dB | 19.9 dB | 14.3 dB |
| 3 | gain brought to its budget by a 150 fF C4 against ML2's gate instead of more loss at d1: R2 720 Ω, LL1 5.8 nH, MC1 80 µm, ML2 and ML3 36 µm, Ls 0.75 nH | 4.68 dB | 5.90 dB | −11.3 dB | 16.6 dB | 13.1 dB |

Attempt 3 is the landed design and its figures come from the committed testbenches. A bounded random search (fixed seed, 250 steps over the five coils, R2, MC1, ML2, ML3 and C4, scoring the NF at tt plus the NF at ss_hot with penalties on S11 and the two gain targets) found no point better than attempt 3. A 400 µm ML1 reached 4.3 dB at tt but its S11 rose to −8.1 dB.

What is left would change the plan. Biasing the cascode gate from a replica rather than vdd would hold ML1's current at 1.08 V, but it needs a new bias output and an LNA port. More stage-1 current would lower both ML1's and MC1's terms, but it leaves the current budget.
