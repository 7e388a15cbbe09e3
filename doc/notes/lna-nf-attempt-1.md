# LNA noise figure, attempt 1: the plan as written

What changed: the input stage as the plan gave it after R12, ML1 at 600 µm and 0.13 µm with its gate capacitance from its own width, C1 and C3 removed, MC1 at 150 µm, R2 570 Ω, Ls 0.67 nH and LL1 4 nH.

Where it lives: nowhere in the project. It was run on an exploratory deck of the same chain that was never committed, so there are no netlist lines to point to and it can't be rerun. That deck's source resistor was 27 K too warm, which reads about 0.1 dB high.

These figures survive from that deck, as the note on the LNA noise figure at ss_hot gives them.

| figure | tt | ss_hot |
|---|---|---|
| NF, worst from 3.1 to 8 GHz | 5.13 dB | 6.58 dB |
| S11, worst | −10.3 dB | not recorded |
| pin to d2 | 17.2 dB at 7128 MHz | 12.9 dB at 7920 MHz |

The NF at 3.1, 5.5 and 8 GHz taken one by one, and the S11 at ss_hot, weren't recorded. No command made them that can be given here.
