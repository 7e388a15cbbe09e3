# LNA input match needed a third element

The first input network had only L1 shunt at rf_in and Lg in series into the degenerated gate (Cgs about 430 fF). It gave an S11 of -2.7 dB at tt in the AC testbench (`lna_ac`), and retuning Lg, L1 and Ls only reached about -6 dB.
A lossless-network sweep showed why. A shunt L and a series resonant gate form a second-order match, which cannot cover 3.1 to 8 GHz at -9 dB with that gate capacitance.
We added a shunt cap_cmim of about 150 fF from `in` to vss inside the cell, and a 370 fF cap_cmim from gate to source to lower the gate Q. The network is now third order, and S11 is -10.9 dB at tt and -9.9 dB at ff_cold.
Lg dropped to 0.53 nH and Ls rose to 1.32 nH, so Ls now carries more of the input loss.

The figures here come from a working deck (`lna_ac`) on an earlier LNA, which is not in the project, so they can't be rerun.
