# Mixer: switches too narrow for a 0 dBm LO

A 0 dBm differential LO from 2 x 50 ohm gives only 0.158 V peak on each switch gate. With 10u/0.13u switches the quad did not commutate fully, and the conversion gain was 1.2 dB at tt against +5.7 dB with a 0.4 V LO in the same bench (`mixer_conv`, tt).
The switches are now 30u/0.13u, so they run at a lower overdrive and steer with the small LO. Together with 1.5 kOhm loads this gives 6.0 dB at tt.

The figures here come from a working deck (`mixer_conv`) on an earlier mixer, which is not in the project, so they can't be rerun.
