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
       released from ground into a 1-unit phase. The boost is gone. t_hold
       and the gap first came from short dlygate chains, which still cost
       hours a corner. Each is now one RC element between two cell
       inverters (design notes, section 4.1).
     - CPU time of each top-bench corner run, in the README: 632 s to
       666 s in the whole `signoff run` of CI (bench top, figure cpu_s,
       schematic), under the 15 minute target.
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
     - Row trim_error_two_point (bench trim, error charges of olats_int1 at
       -40, 27 and 85 C for each mismatch sample). The loss per reset
       dominates at ff_hot (design notes, section 7.4.5).
   * - R7
     - A reading takes the wake time, the holdoff and 1024 cycles, about
       1.01 ms, not 1 ms.
     - minor
     - The window stays at 1024 cycles. The datasheet states the conversion
       time and the reading time apart.
     - Not yet built. The datasheet figure comes with the decimator and the
       datasheet.

2. Second review of the plan
============================

A second reading of the plan and the specification, without simulation,
gave three more cases. Each was checked against the circuit as built, and
the table below gives the result.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - S1
     - The register takes d only after phase 1 has begun. If the front end
       followed the phase directly, node A would be grounded by the old
       decision for a few nanoseconds at ss_cold and then released into a
       1-unit phase, the slow transition that the plan rules out.
     - minor
     - Held in the circuit. A follows ua7_n, which rises one short RC
       element after p1, once the register has taken the new d, so A goes
       from its phase-2 state straight to the new phase-1 state. The last
       front-end control edge comes 1.2 ns (ff_hot), 1.7 ns (tt) and 2.7 ns
       (ss_cold) after the rising p1 edge (bench ctrl, decode_ns,
       schematic). B showed the same fault the other
       way round (its phase-2 state took the new d for up to 3.4 ns at
       ss_cold) and now leaves phase 2 on ad, before dq changes.
     - Row frontend_phase_glitch (bench ctrl, longest pulse on a front-end
       control after the rising p1 edge) at every corner.
   * - S2
     - A reset-shift capacitor on the output, or one whose far plate falls
       while it is on the summing node, moves the reset level up, because
       the stage inverts. The output then runs into the supply.
     - major
     - Held in the circuit. In olats_lsh the reset-shift capacitor hangs on
       the bottom plate of C_LS, which joins the summing node in reset, and
       its far plate rises from ground to vdd through a PMOS when reset
       begins. It returns to ground in the integrate phase, while that
       plate is grounded.
     - Rows reset_shift_int1 and reset_shift_int2 (top bench, distance of
       each reset level below vdd) at every corner.
   * - S3
     - The decimator has only rst_n. If it is reset once, a second reading
       after pd_n falls and rises again gets no new holdoff, and its window
       can hold bits from power-down.
     - major
     - Not yet built. The rule is in the decimator's description: its reset
       follows pd_n, its release is synchronised to clk, the holdoff counts
       from that release, and the smallest setting is 14 cycles.
     - Pending (olats_decim_wake_reset), with the decimator's bench.
