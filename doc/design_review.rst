Design review
=============

The plan was reviewed before design work by reading and hand arithmetic, with no simulation. Each row keeps the failing case, its severity, the fix built into the design, and the bench or test that now covers it. Figures in the last column come from ``signoff run signoff/lofem.toml`` on the schematic, at the corner named, unless the row says otherwise. A row whose limit is still missed is listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An rppd load from each mixer output to vdd draws most of the Gm current, so at ff_cold the PMOS loads turn off and the CMFB loses the output level.
     - blocks cmfb_pm
     - The rppd pair sits across ifp and ifn with its centre tap on cms, and the PMOS loads carry all the Gm current.
     - ``cmfb_loop``: PMOS share of the Gm current 1.00 at every corner, phase margin 71.0° worst (ss_cold)
   * - R2
     - Without a cascode, Cgd of stage 1 with its inductive drain gives the gate a negative real part below 4 GHz.
     - blocks s11, lna_nf, cg_3432
     - ML1 is cascoded by MC1, and Ls is sized again (0.75 nH).
     - ``sparam``: S11 −11.16 dB worst (ss_hot), stability factor μ at least 1.61 from 0.5 to 20 GHz at every corner
   * - R3
     - A separate coupling capacitor into the CG source leads the CG path by about 19° at 3.1 GHz.
     - blocks balun_phase_error
     - One 2 pF capacitor feeds M3's source. M4's gate takes that node through a second 1 pF capacitor, so both paths share the first corner and the second sits near 8 MHz.
     - ``balun_ac``: phase error 1.92° worst of 64 samples (ff_cold)
   * - R4
     - The CS path's Cgd zero and larger load lag it 7 to 9° at 7920 MHz.
     - blocks balun_phase_error
     - A pole-matching capacitor on outp.
     - ``balun_ac``, as R3
   * - R5
     - Independent small replicas for the two balun paths give a gain-ratio sigma of 0.5 to 0.95 dB.
     - blocks balun_gain_mismatch
     - M4 and the CG sink are biased from one diode at vbsink, a 1:25 copy of the sink at 40 µA, and M3, M4 and the sink have at least 5 µm² of gate each.
     - ``balun_ac``: 0.64 dB worst of 64 samples (ss_cold, extracted core, with the vbcg feed of R17), missed, see R17
   * - R6
     - With 12 dB to d2, the later LNA stages and the CG's own noise push the NF to 5.1 to 5.6 dB.
     - blocks lna_nf
     - About 17 dB from the pin to d2 at tt and 13.9 dB at ss_hot and 7920 MHz, most of it ahead of the follower, and the stage-1 gain kept high by a capacitive divider into ML2's gate rather than loss at d1.
     - ``lna_noise``: 4.79 dB at tt, 5.93 dB at ss_hot, missed there (``doc/notes/lna-nf-ss-hot.md``)
   * - R7
     - The gain budget at tt and 7128 MHz hides a 5 to 6 dB loss at ss_hot and 7920 MHz.
     - costs margin, may block cg_7920
     - The budget is also held at ss_hot and 7920 MHz, at 17.5 dB or more.
     - ``conv_7920``: 18.62 dB at ss_hot
   * - R8
     - A short-channel IF follower leaves its sink about 0.04 V at the signal trough at ss_cold.
     - blocks compression
     - The follower gate is AC-coupled. The buffer is now a PMOS follower, see the departures below.
     - ``compress``: least buffer current-source VSD 0.069 V over its Vdsat at ss_cold, compression 0.57 dB worst (ss_cold)
   * - R9
     - Replica diodes at VDS equal to VGS shift the tailless pair's current by −25% at ss_cold through DIBL.
     - costs margin
     - The Gm bias comes from one Gm finger under one switch finger at vblo, and the CMFB loop runs at the running-LO mean and both static extremes.
     - ``cmfb_loop``: Gm current at each LO state; ``supply``: mixer 1.00 mA at tt
   * - R10
     - One series resistor per coil lets Q grow with frequency, so NF reads low at the band top.
     - costs margin
     - Series Rs and shunt Rp hold Q exactly at 3.1 and 8 GHz.
     - ``tests/test_coil.py``, Q at 3.1, 5.5 and 8 GHz from an AC run for each top-level coil
   * - R11
     - With LO and RF swapped, the gain script divides by the LO leakage at rf_in and reads about 20 dB high.
     - blocks a required test
     - ``lofem.spectrum`` refuses such a record.
     - ``tests/test_spectrum.py``

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The LO pins reach the switch gates only through capacitors, and every gate is biased from one vblo, so a loop bench's two static LO extremes collapse into the balanced case.
     - may hide a cmfb_pm failure
     - The mixer has two LO bias ports, vblop and vblon, joined at the top level, and ``lofem_core`` brings them out apart.
     - ``cmfb_loop`` splits them by ±0.38 V, the peak that the 0 dBm LO gives on the unterminated gates: 74.9° at both extremes and 74.5° at the mean at tt
   * - S2
     - A balun bench fed from an ideal vbcg would pass and hide the replica stack's own mismatch.
     - may hide a balun_gain_mismatch failure
     - ``balun_ac`` drives the whole chain, so the bias cell is in every mismatch draw.
     - ``balun_ac``: vbsink moves with a sigma of 6 mV and vbcg with 11 mV over the tt samples

Review of the first cells
-------------------------

The first cells were read by a reviewer with no part in them, by hand arithmetic and device runs on the kit's models. These rows carry what was found and what the present cells do about it.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - An LNA with Ls = 1.32 nH and a capacitor across the gate gave NF 5.2 dB at tt and 6.6 dB at ss_hot. The match needs about 0.7 pF in the gate branch, and channel noise grows as C²/gm.
     - blocks lna_nf, s11
     - ML1 is 600 µm at 0.13 µm with no capacitor added across its gate, and Ls is 0.75 nH.
     - ``lna_noise`` prints the NF at 3.1, 5.5 and 8 GHz, its three largest contributors and a Friis split; ``doc/notes/lna-noise-and-match.md`` has the joint S11 and NF table. NF 5.93 dB at ss_hot is still missed.
   * - R13
     - M4's VDS follows vdd while the sink's does not, so the current ratio moves by about 10% over the corners.
     - blocks balun_gain_mismatch
     - The cascode on M4 was built and lagged the CS path by 10 to 25°, so it was taken out again (``doc/notes/balun-cascode-phase.md``). Not fixed, see R17.
     - ``balun_ac``, 16 samples a corner
   * - R14
     - The vbcg stack needed about 1.04 V at ss_cold and carried 11 of its 20 µA.
     - blocks the bias currents at ss_cold
     - M4's gate is AC-coupled, and vbcg is one M3 copy over an rppd that sets the sink's VDS.
     - ``bias_op`` prints every branch, and the project's row ``bias_branch_error`` holds the worst within 10% at every corner in ``signoff run signoff/lofem.toml``.
   * - R15
     - Figures in the README came from benches that were never committed.
     - blocks honest figures
     - Every figure in the README and here names the committed bench and configuration that made it.
     - this table and the README
   * - R16
     - The NMOS IF follower gave −2.06 dB from a 1 kΩ source, against −1.5 dB budgeted.
     - costs margin
     - A PMOS follower in its own n-well, gate resting at vss, see D1.
     - the project's row ``ifbuf_gain`` (at least −1.5 dB at every corner) on ``ifbuf_ac``, each side driven through a copy of the mixer's rppd load: −1.13 dB at tt, −1.11 dB at ss_cold, −1.18 dB at ss_hot and −1.11 dB at ff_cold

Departures from the plan
------------------------

Two cells depart from the plan. Both were then read by a reviewer with no part in them, by hand arithmetic and 16 device and block runs on the kit's models, and the faults found are R17 to R21. Those runs were working decks outside the project and are not committed, so the figures in the failing-case column of R17 to R21 can't be rerun here. The last column names the committed bench that holds each row.

D1. The IF buffer is a PMOS source follower per side in its own n-well, with its bulk on its source, its gate AC-coupled and resting at vss through about 58 kΩ, and an 80u/0.5u PMOS current source on vbbuf. An NMOS follower at 0.4 mA a side could not reach the −1.5 dB budget into 0.5 pF (``doc/notes/ifbuf-follower-gain.md``).

D2. The balun has no cascode on M4, for the phase lag that R13's cascode gave.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - Without the cascode the M4-to-sink current ratio is 1.013, 1.045 and 1.075 at 1.08, 1.20 and 1.32 V (tt), about 2 dB of gain ratio per volt. Over the four corners the nominal ratio spans 0.77 dB, which leaves ±0.21 dB of the limit for mismatch against ±0.35 dB measured.
     - blocks balun_gain_mismatch
     - Partly fixed. A feed from vdd into the vbcg level (MNVT and RVT in ``bias``, 35 µA at tt) makes vbcg rise 0.43 V per volt, and the nominal spread over the corners fell from 0.56 to 0.16 dB. The row still misses at ss_cold by 0.04 dB, and the bias is 26 µA over its 0.3 mA budget (``doc/notes/balun-bias-tracking.md``).
     - ``balun_ac``, 16 samples a corner; listed in ``signoff/pending``
   * - R18
     - The bottom plate of M4's coupling capacitor sits on M4's gate. Extraction adds about 8 fF there, which moves the gain ratio by +0.06 dB at every corner.
     - costs margin
     - The plate goes on M3's source, a node of about 30 Ω.
     - ``balun_ac`` on the extracted balun in ``signoff/balun.toml`` and in the chain
   * - R19
     - The chain's 1.40 dB of compression at ss_cold is 1.35 dB at the mixer output already. The buffer adds 0.05 dB and the balun none.
     - blocks compression
     - The balun loads came back to the +3 dB budget, and vblo rose by 80 mV to give the Gm pair VDS (``doc/notes/chain-compression.md``).
     - ``compress``: 0.57 dB worst (ss_cold)
   * - R20
     - With 0.26 V peak from the mixer, the buffer's PMOS source keeps 0.198 V of VSD at ss_cold against the plan's Vdsat plus 0.05 V (0.246 V). Its own gain drops only 0.07 dB.
     - cosmetic
     - None in the buffer. The chain's gain budget holds the mixer to 0.18 V peak.
     - ``compress``, whose ``ifbuf_source_margin_v`` is measured against Vdsat alone
   * - R21
     - The bottom plates of the buffer's coupling capacitors sat on the follower gates, about 8 fF a gate after extraction.
     - cosmetic
     - The plates are on inp and inn, driven from about 0.9 kΩ.
     - conv rows

Review of the built specification
----------------------------------

Once every row of the specification was built, the chain was measured on a fresh clone and its plan for the next steps was read again by a reviewer with no part in it. Rows R22 to R27 are the faults found then that concern the specification itself. The last column comes from ``signoff run signoff/lofem.toml`` at commit 3ffff98 (the run that ``make datasheet`` made, with the balun and the mixer extracted), unless it names another run. The nominal balun figures come from ``signoff sim signoff/lofem.toml balun_ac --samples 0`` at the same commit.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The nominal CG/CS gain ratio moved by 0.22 to 0.38 dB from 3.1 to 8 GHz, and every mismatch sample carried that tilt, so the worst of 16 reached 0.64 dB at ss_cold.
     - blocks balun_gain_mismatch
     - The pole-matching cap on ``outp`` gave way to R4, a 47 Ω rppd in series with M3's drain, which matches the phase with a fifth of the tilt (``doc/notes/balun-tilt.md``). More gate area on M4 and the sink, at 1.25 and 1.5 times, cost 0.27 to 0.56 dB of balun gain at ss_hot and 7920 MHz and raised the tilt, so it was not kept.
     - ``balun_ac``: nominal tilt 0.091, 0.107, 0.114 and 0.075 dB (tt, ss_cold, ss_hot, ff_cold); worst of 16 samples 0.48 dB (tt), phase error 3.69° (ss_hot)
   * - R23
     - The balun's own configuration loaded the balun with the schematic mixer, while the balun was matched against the drawn one, so it read 0.74 dB where the chain read 0.58 dB.
     - blocks the balun's sign-off
     - ``signoff/balun.toml`` lists the mixer with its layout, so the balun is judged under the load it has in the product.
     - ``signoff run signoff/balun.toml``: SIGNOFF PASS, with the chain's balun figures
   * - R24
     - The drawn core cost 2.4 dB at ss_hot and 7920 MHz (16.18 dB, 0.18 dB of margin), and the crossing of ss MOS with bcs passives read 14.92 dB.
     - blocks margin on cg_7920, fails a crossing
     - The stage bench found 2.1 dB of it in the mixer's wiring, about 0.03 dB a fF on the quad sources and 0.02 dB a fF on the Gm gates. The switches went from eight fingers to four and the wiring lost 38 fF (``doc/notes/core-gain.md``). The compression that the extra gain brought at ss_cold was taken back by a Gm bias from a Widlar source (``doc/notes/gain-tracking-bias.md``) and an LNA bias that rises with temperature (``doc/notes/lna-nf-attempt-8.md``).
     - conv rows: least gain 18.62 dB (7920 MHz, ss_hot), every row at least 17.5 dB at every corner; ``compress`` 0.61 dB worst (tt); ``stage_gain``; cg_7920 at the crossings in ``doc/crossings.md``
   * - R25
     - The datasheet led with the model's IIP3 (−12.4 dBm at tt), 2.6 dB above the chain's two-tone figure, because a single-tone fit of memoryless stages sees only the in-phase part of each third-order term.
     - misleads a user
     - The datasheet gives the chain's two-tone IIP3 as the IP's figure, with the model's beside it and their difference, at tt and at ss_cold.
     - ``make twotone``, ``doc/twotone.md`` and ``doc/twotone.csv``, read by ``datasheet/table.py``
   * - R26
     - ``signoff/pending`` listed the balun without its M4 cascode as an unbuilt cell, although it is a departure from the plan.
     - misleads a reader
     - The line is gone, and the departure stays as D2 above.
     - ``signoff/pending``
   * - R27
     - ML1 carried 2.42 mA at ss_hot against 3.04 mA at tt, because its replica sat at VDS = VGS while ML1's drain sits one cascode VGS below vdd.
     - blocks lna_nf
     - MR1 sits under MRC1, a copy of MC1 with its gate on vdd (attempt 4, 5.48 dB at ss_hot). ML1 was narrowed to 520 µm and the input re-matched (attempt 5, 5.28 dB). vb1, vb2 and vbsf now rise with temperature (attempt 8, 5.10 dB). The analysis finds the last 0.1 dB out of reach within the current budget and the five coils, so the row stays open with its best figure (``doc/notes/lna-nf-ss-hot.md``, ``doc/notes/lna-nf-attempt-1.md`` to ``lna-nf-attempt-8.md``).
     - ``lna_noise``: 5.10 dB at ss_hot, 4.42 dB at tt; ``sparam``: S11 −10.03 dB worst; ``bias_op``: branch error 9.13 % worst (ff_cold); listed in ``signoff/pending``

D3. The bias cell draws 0.35 mA at tt with the 50 µA reference, against the specification's 0.3 mA for bias (``supply`` and ``bias_op`` at 3ffff98). The ``vbcg`` feed (35 µA) was added for the balun's gain mismatch, and the LNA's tracking diode (20 µA) and the Widlar legs (4 µA) for the noise figure and the compression. The whole chain draws 11.29 mA against the 11.1 mA of the budget.

The bias changes of this round (the LNA's tracking current, ML1's replica under MRC1, the Widlar source for the Gm pair), R4 in the balun and the four-finger switches were then read by a reviewer with no part in them, by hand arithmetic and runs on copies of the decks that signoff wrote at 3ffff98 (operating points at the seven corners, a 30-seed mismatch operating point at tt, ``bias_op``, ``sparam``, ``lna_noise``, ``compress`` and a nominal ``balun_ac`` at the crossings). Those copies are not in the project. No transient was run at ss_hot, so the LO swing and the switches' on-resistance there were not reviewed. No start-up fault or second operating point was found, since every new leg hangs on the reference. The findings below are not fixed yet, and each is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - proposed fix
     - covered by
   * - R33
     - The bias cell draws 351 µA at tt with the reference (367 µA at ff_cold) against 0.3 mA. This round added 24 µA, and MNGS throws 9.4 µA of MP7's current away.
     - breaks a budget
     - Run MNTR and MPTR at a quarter unit (about 15 µA saved), and shrink or drop the subtraction.
     - ``supply``, ``bias_op``
   * - R34
     - MRC1's drain is on vb1, below c1, so no size of MRC1 puts MR1's drain at c1. MRC1 runs in triode at tt and ff_cold, ``bias_op`` prints a gap of −117 to −213 mV, and ML1 draws 3.20 mA at tt (3.25 to 3.51 mA from 1.08 to 1.32 V at ss_hot).
     - breaks a budget (ML1 7 % over its line at tt)
     - Give MRC1 a drain node above c1, or at least size MR1 to the measured ratio, and judge the gap as a figure.
     - ``bias_op``, ``sparam``, ``supply``
   * - R35
     - ML1's current has σ 7.4 % over 30 seeds at tt, most of it from MR1 (0.49 µm²), and no LNA row takes mismatch samples. At ss_hot_bcs S11 is −9.73 dB, and a +3σ sample is estimated near −9.1 dB.
     - costs margin
     - More replica area, and 16-sample ``sparam`` and ``lna_noise`` runs at ss_hot and ss_hot_bcs.
     - ``sparam``, ``lna_noise``, crossings
   * - R36
     - The Gm current has σ 9.1 % over 30 seeds, most of it from the 0.13 µm² replica MRGM, which is about 0.42 dB of conversion-gain σ. At ss_hot_bcs cg_7920 is 18.03 dB nominal, so an estimated tail of samples falls near the 16 dB limit, and no gain row takes mismatch samples.
     - may block cg_7920 at a crossing for a tail of samples (estimate)
     - More area on MRGM and MRSW, paid for from R33, and no subtraction after the Widlar.
     - a 16-sample ``conv_7920`` at ss_hot and ss_hot_bcs
   * - R37
     - ``bias_branch_error`` reads 9.13 % at ff_cold and 9.65 % at ff_cold_wcs against 10 %, because the tracking currents follow the rppd sheet while ``bias_op`` gives their design value a temperature term only. MP8 sits at its saturation edge at ss_cold.
     - costs margin
     - Check MP1 to MP3 against MPTR's measured current, give the tracking law the rppd corner, and give MP8 more VSD.
     - ``bias_op``, crossings
   * - R38
     - MNTR leaves saturation at ss_hot and 1.08 V (VDS 0.184 V against 0.202 V).
     - costs margin (small)
     - A wider MPTR, or less drop on RTR.
     - ``bias_op`` could print it
   * - R39
     - The nominal balun phase at 8 GHz is 3.68° at ss_hot_bcs, and with the spread of 16 samples it is estimated near 4.4° against 5°.
     - costs margin
     - A 16-sample ``balun_ac`` at ss_hot_bcs, and a lag element that tracks M4's Cgd if it comes out near the limit.
     - crossings

Drawing every leaf
------------------

The LNA core, the CMFB amplifier, the IF buffer and the bias were drawn after the balun and the mixer, each by its own script in ``layout/`` and judged by its own configuration (``signoff/NAME.toml``) with its drawn neighbours. Rows R28 and R32 come from the review of the plan for this step. The chain's figures before are from ``signoff run signoff/lofem.toml`` at commit 3ffff98, with the balun and the mixer extracted, and after from the run that ``make datasheet`` made at commit 5295edf, with every leaf but the LNA extracted.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - Once the CMFB amplifier and the bias are drawn and extracted in the chain, the two planted circuit faults, which edited only the schematics, would no longer reach what the chain simulates.
     - blocks the fault runs
     - Each fault patches the schematic and the layout script alike (``tests/faults/swapped_cmfb_inputs.patch`` crosses the pair's gate nets in ``layout/cmfb.tcl``, ``tests/faults/lna_follower_bias.patch`` widens MR3 in ``layout/bias.tcl``), and its build is ``make netlists lvs-netlists layouts``. On a patched copy, LVS still matches and the extracted netlist carries the slip.
     - ``signoff run signoff/lofem.toml`` fault items ``swapped_cmfb_inputs`` (``function_tt``) and ``lna_follower_bias`` (``model_ip1db``)
   * - R32
     - Extracting the CMFB amplifier, the IF buffer and the bias was estimated to cost 0.1 to 0.2 dB at ss_hot and 7920 MHz, more than the margin left before the drawn core's gain was won back.
     - blocks cg_7920
     - The three layout keys entered the chain only after every gain row stood at least 17.5 dB at every corner with the balun and mixer extracted (18.62 dB least). Each leaf's cost was then measured on its own: the CMFB amplifier 0.000 dB, the IF buffer −0.042 dB, the bias +0.105 dB, and all three +0.063 dB (18.68 dB). The bias raises the LNA stage's gain by 0.098 dB in ``stage_gain`` while the LNA current falls by 0.2 %, and the cause was not isolated further.
     - ``make leaf-cost`` (``doc/leaf_cost.md``); conv rows: least gain 18.68 dB (7920 MHz, ss_hot)

The chain before and after, worst corner of each row:

.. list-table::
   :header-rows: 1

   * - row
     - before (3ffff98)
     - after (5295edf)
   * - cg_3432, cg_5544, cg_7128, cg_7920 (dB)
     - 19.78, 22.62, 20.74, 18.62
     - 19.81, 22.65, 20.80, 18.68
   * - s11 (dB)
     - −10.03
     - −10.03
   * - lna_nf (dB, schematic LNA)
     - 5.10
     - 5.09
   * - balun_gain_mismatch (dB), balun_phase_error (°), 16 samples
     - 0.48, 3.69
     - 0.55, 3.81
   * - compression (dB)
     - 0.61
     - 0.62
   * - cmfb_pm (°)
     - 69.07
     - 69.34
   * - power (mW, tt)
     - 13.54
     - 13.53
   * - bias_branch_error (%)
     - 9.13
     - 9.13
   * - ifbuf_gain (dB, the buffer's own bench)
     - −1.19
     - −1.24
   * - model_ip1db (dBm), model_iip3 (dBm), model_iip2 (dBm)
     - −23.20, −13.57, 39.30
     - −23.30, −13.66, 38.24

The balun rows moved because the mismatch draws are handed out in netlist order, so every extracted leaf added to the chain reshuffles the samples. The IF buffer's own row lost 0.05 dB to its wiring, most of it on the follower gates (``doc/notes/ifbuf-layout.md``).

The leaves on their own, each from its own configuration (``signoff run signoff/NAME.toml``, nominal, four corners):

* LNA, S11 −10.78 dB at worst against −9 dB. The extracted LNA's noise figure is 5.36 dB at ss_hot against 5.10 dB for its schematic. About 0.08 dB of that is wiring, mostly 34.7 fF on the cascode node c1 after the contacts were cut back to the middle of each finger. The rest comes from the kit's transistor model, which gives each extracted finger a whole device's gate fringe capacitance (``doc/notes/lna-layout.md``). The specification's noise figure row stays on the schematic LNA, and the extracted figure is recorded beside it without a limit.
* CMFB amplifier, phase margin 69.27° at worst against 50° (``doc/notes/cmfb-layout.md``).
* IF buffer, gain −1.24 dB at worst against −1.5 dB. Each 110 µm gate resistor is an array of eight bars in series, which simulates 1.75 % above the single bar (``doc/notes/ifbuf-layout.md``).
* Bias, branch error 9.13 % at worst against 10 %, equal to the schematic's to the fourth digit. A first drawing of MNWB as 16 fingers of 5 µm matched LVS but cut the Widlar current by 9.8 %, and the row did not see it because it judges vbgm against the Widlar current it measures. MNWB is drawn as the schematic's 8 fingers of 10 µm (``doc/notes/bias-layout.md``).

Drawing the bias turned up one more gap in the benches. Magic numbers an extracted cell's devices finger by finger, so a probe by schematic name finds nothing. ``bias_op`` now meters each branch by its nets (``lofem/bias_bench.py``), ``lna_noise`` finds its contributors by their nets (``lofem/noise.py``), ``sparam`` reads the LNA currents in the coils, and ``compress`` reads the IF buffer's Vdsat from a copy of its current source outside the IP.
