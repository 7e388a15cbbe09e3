# Mixer: switches too narrow for a 0 dBm LO

A 0 dBm differential LO from 2 × 50 Ω gives only a few hundred millivolts on each switch gate. With 10u/0.13u switches the quad did not commutate fully, and the conversion gain fell far short of what a larger LO gave in the same bench.
The switches were widened, so they run at a lower overdrive and steer with the small LO. The present quad (8 × 4 µm fingers a device) and its conversion gain at every corner are in the README, from the `conv_*` benches.

This note records an earlier mixer. Its figures came from a deck that is not in the project, so they are left out here.
