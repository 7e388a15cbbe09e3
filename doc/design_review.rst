Plan review
===========

The plan was reviewed before design work by reading and hand arithmetic, with no simulation. The table keeps each failing case, its severity, the fix built into the plan, and the bench or test that covers it. A bench named here that is not written yet is listed in ``signoff/pending``.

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
     - The rppd pair sits across ifp and ifn with its centre tap as the CM sense, and the PMOS loads carry all the Gm current.
     - cmfb_loop (not written yet), which prints the PMOS share of the Gm current
   * - R2
     - Without a cascode, Cgd of stage 1 with its inductive drain gives the gate a negative real part below 4 GHz.
     - blocks s11, lna_nf, cg_3432
     - ML1 is cascoded.
     - sparam (not written yet), with the stability factor from 0.5 to 20 GHz
   * - R3
     - A separate coupling capacitor into the CG source leads the CG path by about 19° at 3.1 GHz.
     - blocks balun_phase_error
     - One coupling capacitor feeds M3's source, and M4's gate sits on that node.
     - balun_ac (not written yet)
   * - R4
     - The CS path's Cgd zero and larger load lag it 7 to 9° at 7920 MHz.
     - blocks balun_phase_error
     - A pole-matching capacitor on outp, and a phase budget of 1° coupling, 2° pole skew and 2° mismatch.
     - balun_ac (not written yet)
   * - R5
     - Independent small replicas for the two balun paths give a gain-ratio sigma of 0.5 to 0.95 dB.
     - blocks balun_gain_mismatch
     - One replica stack (M3 over M4) sets both paths, with at least 4 µm² of gate on M3, M4 and the sink.
     - balun_ac, 16 samples a corner (not written yet)
   * - R6
     - With 12 dB to d2, the later LNA stages and the CG's own noise push the NF to 5.1 to 5.6 dB.
     - blocks lna_nf
     - 15 dB from the pin to d2, most of it ahead of the follower.
     - lna_noise (not written yet)
   * - R7
     - The gain budget at tt and 7128 MHz hides a 5 to 6 dB loss at ss_hot and 7920 MHz.
     - costs margin, may block cg_7920
     - The budget is also held at ss_hot and 7920 MHz, at 17.5 dB or more.
     - conv_7920 at ss_hot
   * - R8
     - A short-channel IF follower leaves its sink about 0.04 V at the signal trough at ss_cold.
     - blocks compression
     - The follower gate is AC-coupled and biased at vdd, so the output sits lower and the sink keeps headroom.
     - ifbuf block bench (0.243 V least sink VDS at ss_cold); compress (not written yet)
   * - R9
     - Replica diodes at VDS equal to VGS shift the tailless pair's current by −25% at ss_cold through DIBL.
     - costs margin
     - The Gm bias comes from a Gm copy under a switch copy at vblo, and the CMFB loop runs at the running-LO mean and both static extremes.
     - bias operating-point bench (Gm copy at 0.22 to 0.24 V VDS); supply and cmfb_loop (not written yet)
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

Second review
-------------

Two further cases came from a second reading of the plan.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix
     - status
   * - S1
     - The LO pins reach the switch gates only through capacitors, and every gate is biased from one vblo, so the CMFB bench's two static LO extremes collapse into the balanced case. With a running LO, one switch of each pair is off and the other near triode, which the loop bench then never sees.
     - may hide a cmfb_pm failure
     - The mixer gets two LO bias ports, vblop and vblon, joined at the top level, so the loop bench can offset them in DC and check that the intended switches are off.
     - not built yet (the mixer and cmfb_loop are pending)
   * - S2
     - M4's current follows the vbcg replica stack, whose small devices carry about 20 to 50 µA, so their threshold mismatch moves M4's gm by about 0.5 dB at one sigma against a 0.4 dB allowance. A balun bench fed from an ideal vbcg would pass and ship the fault.
     - may hide a balun_gain_mismatch failure
     - The balun bench drives the balun from the real bias cell, with mismatch, and the replica stack is sized for its share of the budget.
     - not built yet (balun_ac is pending). The first bias cut also shows that its vbcg stack starves its PMOS source at ss_cold.
