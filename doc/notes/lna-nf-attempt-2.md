# LNA noise figure, attempt 2: stage-1 Q raised for gain ahead of the follower

What changed from attempt 1: R2 1.95 kΩ, LL1 5.86 nH, MC1 116 µm and Ls 0.82 nH, so that stage 1 has more gain ahead of the follower.

Where it lives: nowhere in the project. Like attempt 1, it was run on an exploratory deck that was never committed, so there are no netlist lines to point to and it can't be rerun. That deck's source resistor was 27 K too warm, which reads about 0.1 dB high.

These figures survive from that deck, as the note on the LNA noise figure at ss_hot gives them.

| figure | tt | ss_hot |
|---|---|---|
| NF, worst from 3.1 to 8 GHz | 4.65 dB | 5.87 dB |
| S11, worst | −11.0 dB | not recorded |
| pin to d2 | 19.9 dB at 7128 MHz | 14.3 dB at 7920 MHz |

The NF at 3.1, 5.5 and 8 GHz taken one by one, and the S11 at ss_hot, weren't recorded. No command made them that can be given here. The gain at tt was 19.9 dB, well above the 15 dB that R6 budgets from the pin to d2, so attempt 3 took it back.
