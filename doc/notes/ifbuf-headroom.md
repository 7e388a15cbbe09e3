# IF buffer: no headroom with a DC-coupled follower

The first idea was a long-channel follower with its gate straight on the mixer output (0.68 V at ss_cold).
The threshold does fall with length in this kit (0.49 V at L = 0.13 um, 0.30 V at L = 1 um, ss_cold, VSB = 0.3 V),
but at 0.4 mA the current density still needs about 0.53 V of VGS even at W = 40 um and L = 1 um.
The output then sat at 0.15 V at ss_cold (bench `sfsize`), against the 0.30 V that 0.15 V of swing and 0.15 V of sink VDS need.
We moved to an AC-coupled gate: a 1 pF cap_cmim from the mixer output and an rppd of about 19 kOhm from vdd, so the gate rests at vdd.
The follower stays saturated because its VGD is only the signal peak.
Now the output rests at 0.39 V and the sink keeps at least 0.24 V with 0.18 V peak on the input at ss_cold (bench `ifbuf_ac`).
No bias voltage beyond vbbuf is needed.

The figures here come from working decks (`sfsize` and an earlier `ifbuf_ac`) on an earlier NMOS buffer, which are not in the project, so they can't be rerun. The committed `ifbuf_ac` serves the present PMOS buffer.
