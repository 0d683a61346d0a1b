=====================
OLATS design review
=====================

1. Result
=========

The plan was reviewed before any design work by reviewers who had no part in it
and received only the requirements and the plan. They worked concrete cases
through it at the worst corner and reported only faults that they could show.
Every finding was fixed in the plan, and no requirement was eased. The table
below gives each failing case, its severity, the fix and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Entering reset, a level-shift capacitor precharged to vdd is switched
       between the output and the summing node. Charge sharing drives the
       summing node 0.2 to 0.5 V below ground, the off switch at the floating
       plate of C_I1 conducts, and the held state leaks (up to tens of fC
       against 76 fC full scale a side at ff_hot).
     - major
     - Two-phase reset. In the non-overlap window only the supply-side plate
       of C_LS meets the output, while its other plate stays grounded. That
       plate moves to the summing node when the reset phase begins, so the
       reset level is linear in the held value.
     - Row summing_node_int1 (top bench, lowest summing-node voltage of the
       first integrator over the counted cycles, at least -50 mV) at every
       corner, and summing_node_int2 for the second integrator.
   * - R2
     - With C_LS precharged to the full supply the reset loop aims at vdd. The
       output PMOS is then in triode, and the reset-configuration phase margin
       would be taken at an operating point that the circuit never reaches.
     - minor
     - A reset-shift capacitor places the reset level about 0.12 vdd below
       the supply.
     - Benches int1_ac and int2_ac, reset configuration, at the reset level
       of the transient (rows int1_phase_margin_reset and
       int2_phase_margin_reset).
   * - R3
     - The latch inputs rise to about vdd/2 instead of ground. At ss_cold a
       PMOS-input latch keeps 40 to 70 mV for its tail, and the plates are
       grounded again one gap after the strobe, so a 1 mV decision cannot
       complete.
     - major
     - CM-shift capacitors set the latch input common mode to 0.1 to 0.2 V.
       The latch is strobed by the raw clk edge and both phase edges lag it by
       t_hold.
     - Row comparator_decision (bench cmp, 1 mV decided within 3 ns, the
       shortest t_hold) at every corner; row control_hold and control_gap
       (bench ctrl).
   * - R4
     - A 120 ns recovery boost timed by delay cells needs about 350 cells and
       about 2 hours of CPU a top-bench corner.
     - major
     - The d = 0 row of the front-end table is mirrored, so no node is
       released from ground into a 1-unit phase. The boost is gone and t_hold
       and the gap come from short cell chains.
     - CPU time of each top-bench corner run, in the README.
   * - R5
     - A unit source switched off at its supply side keeps feeding its node
       from its floating source node, and holds the 1-unit VBE 33 to 130 uV
       high against a 20 uV budget.
     - minor
     - An NMOS grounds the source node of every unit source that is off.
     - Row frontend_settling (bench fe_tran, node error against its DC value
       at the end of each phase, at most 20 uV) at every corner.
   * - R6
     - During reset the floating plate of C_I1 sits up to 1.2 V above the
       summing node across an off switch. At ff_hot this leaks about 0.7 fC a
       reset, mismatch makes it differential, and the two-point trim residual
       reaches 1.6 to 3.5 K.
     - major
     - Minimum-size summing-node switches. The trim bench measures the charge
       loss of olats_int1 a reset for each mismatch sample and feeds it to the
       model. C_V, C_DELTA and C_I1 are doubled if the trim row misses.
     - Not yet built. The trim bench and the model come with the trim and
       model work (row trim_error_two_point, pending).
   * - R7
     - A reading takes the wake time, the holdoff and 1024 cycles, about
       1.01 ms, not 1 ms.
     - minor
     - The window stays at 1024 cycles. The datasheet states the conversion
       time and the reading time apart.
     - Not yet built. The datasheet figure comes with the decimator and the
       datasheet.
