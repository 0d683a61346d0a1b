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
       -40, 0, 27, 55 and 85 C for each mismatch sample). The loss per reset
       dominates at ff_hot (design notes, sections 7.4.5 and 7.9).
   * - R7
     - A reading takes the wake time, the holdoff and 1024 cycles, about
       1.01 ms, not 1 ms.
     - minor
     - The window stays at 1024 cycles. The datasheet states the conversion
       time and the reading time apart.
     - Decimator description, section 4: the first result comes H + 1026
       rising clk edges after pd_n rises, 1.0146 ms to 1.0156 ms with the
       smallest holdoff (bench logic, case holdoff_settings). The datasheet
       gives both times in its timing section.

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
     - olats_decim has no rst_n. Its reset follows pd_n, the release is
       synchronised to clk by two flip-flops, and the holdoff counts from
       that release.
     - Row logic_bench (bench logic, cases second_reading_after_wake,
       power_down_mid_conversion and short_power_down_pulse).

3. Review of the first circuit
==============================

The first whole circuit (schematic, every block on transistors) was read
against the specification and run in scratch decks. The table below gives
each case that failed or could not be shown, and its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Bench pd held only olats_bias and olats_fe, so its 0.020 uA left out
       the integrators, level shifters and comparator. olats_mod with pd_n
       low at ff_hot drew 1.63 uA with clk running, because the phases kept
       switching capacitors to vdd, and 151 uA with clk stopped high, where
       the strobe held the latch tail on with both latch inputs grounded.
       That 151 uA came from an operating point that left the latch at its
       balanced point. With real clk edges the latch resolves, and the same
       state drew 0.126 uA (bench pd, schematic).
     - major
     - olats_ctrl gates its clock with an enable flip-flop that pd_n resets
       and the falling clk edge sets. In power-down the strobe is low and
       the phases rest in the phase-2 state, whatever clk does.
     - Row powerdown_current (bench pd, olats_mod with clk stopped low,
       stopped high and running, worst of the three) at ff_hot: 0.124 uA in
       each state (schematic). The planted fault that drives the strobe and
       the hold delay from the raw clk reads 1.54 uA there.
   * - V2
     - Bench wake loaded vbp with 24 stand-in units where the macro has 30,
       and loaded A and B with plain capacitors.
     - minor
     - Bench wake runs olats_mod from the pd_n release with its real loads.
       The top bench also gives the wake with the clock running.
     - Row wake_time (bench wake) and the own row wake_running (bench top)
       at every corner.
   * - V3
     - The top transient stopped at a grounded npn13G2 with most simulator
       settings, and the deck in use had been found by trial.
     - major
     - The cause is not known after three recorded attempts (design notes,
       sections 5.4 to 5.8). Bench top repeats a stopped run with reltol
       8e-5 and then with trtol 10, and prints the repeats (section 5.9).
     - Bench top at every corner with the extracted first integrator (figure
       top.repeats), and at the two top-bench crossings (the verification
       document).
   * - V4
     - A trim bench that sweeps only olats_bias and olats_fe cannot see the
       C_V to C_DELTA mismatch, the opamp offsets, the switch charge
       injection or the charge lost a reset.
     - major
     - Bench trim runs olats_int1 with its real front end, bias and control
       in each decision at -40, 27 and 85 C for every mismatch sample, and
       balances the charges it integrates.
     - Row trim_error_two_point (bench trim, 20 samples at each corner,
       olats_int1 at five temperatures), met at every sample since the
       charge check was widened (design notes, sections 7.4.8 and 7.8).
   * - V5
     - The opamp-half port named inp carried the hold signal, and ibp was
       unused.
     - minor
     - olats_ota has the ports vdd, vss, sum, hold, out and vbp. ibp is gone
       from both integrators.
     - Read in the netlists.
   * - V6
     - C_V (6.3 um square) and C_DELTA (19.45 um square) were not whole
       numbers of one unit, so no common-centroid array could hold them.
     - minor
     - C_V is one unit cap_cmim of 6.3 um square and C_DELTA seven, in one
       common-centroid array with a dummy ring.
     - LVS of the drawn olats_int1.
   * - V7
     - At alpha 9.5 the curvature of VBE + alpha dVBE alone used 1.36 C of
       the 2 C two-point limit before any mismatch.
     - major
     - alpha is 7, which leaves 0.12 C in the same sweep.
     - make alpha (design notes, section 7) and row trim_error_two_point.

4. Review of the power-down change
==================================

The change of V1, the capacitor ratio of V6 and V7 and the drawn first
integrator were given to one reviewer who had no part in them, with only the
specification and the changed plan. The table below gives the cases found.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The enable rises only on a falling clk edge, so a wake bench with clk
       stopped high never reaches phase 1. The macro rests in phase 2 with
       dq = 0 (A at eight units, B at one), and a bench that expects the
       phase-1 state misses by about 42 mV at ss_cold.
     - minor
     - Bench wake takes its final values from its own run in the rest state
       and holds clk stopped, so phase 1 never begins.
     - Row wake_time (bench wake).
   * - P2
     - The plan gave a reading as wake plus a holdoff of 8 cycles plus the
       conversion. The smallest holdoff is 14 cycles and the wake falls
       inside it, and the plan did not say what holdoff settings below 14
       do.
     - minor
     - The reading time is the release synchronisation, the holdoff and
       1024 cycles. Settings below 14 are taken as 14.
     - Row logic_bench (bench logic, case holdoff_settings: settings 0
       and 13 count 14 cycles, 14, 15 and 63 count themselves).
   * - P3
     - olats_ota and olats_lsh carried the estimated wire loads. Removing
       them for the LVS of the drawn first integrator would leave olats_int2
       without wire loads.
     - minor
     - The shared cells carry no wire loads, and olats_int2 adds its own one
       level up.
     - LVS of olats_int1, and bench int2_ac on the netlist with the loads.
   * - P4
     - Unbalanced coupling from an emitter net to a summing node moves the
       effective alpha by about 0.13 a femtofarad, which moves the density
       by 4.3e-3 a femtofarad at tt. The model would keep alpha at 7.
     - minor
     - The summing nodes are drawn symmetrically to a and b. The trim bench
       takes the charge of each decision from the extracted first
       integrator. The model takes its capacitors from the extracted netlist
       and fits its first-integrator parameters to a block run of the
       extracted olats_int1 with its real front end and next stage.
     - Bench trim (extracted olats_int1); row model_agreement (bench top).

5. Review of the offset-compensated first integrator
====================================================

The first integrator samples with correlated double sampling. The selected
sampling plate and the CMFB far nodes leave ground about 250 ns into the
reset phase and stay on the summing node until the integrate phase ends, so
the offset and slow noise of each opamp half cancel. One reviewer who had no
part in the change received the specification, the changed plan, this
review and the landed cells, worked by hand calculation and ran two
small-signal decks on a copy of the extracted first integrator. The table
below gives its cases and the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The CMFB far nodes must follow c1, but their switches shared the
       integrate-phase signals with the C_LS precharge, the reference
       pull-up and the reset-shift pull-down. Driving those from c1 ties the
       output to vdd through the precharge switches, so the reset loop
       opens, and lifts the reference inside reset (about 70 fC into the
       reset loop, 44 mV on V_R).
     - major
     - olats_lsh has far-node controls of its own (fj, fj_n) that drive only
       the far-node switches. olats_int1 drives them from c1 and c1_n,
       olats_int2 from its integrate phase.
     - Rows summing_node_int1, summing_node_int2, reset_shift_int1 and
       reset_shift_int2 (bench top, every corner), and the figures
       top.output_cm_int1_min_v and top.output_cm_int1_max_v of the same
       runs (first integrator's output common mode at the end of phase 2,
       0.40 to 0.67 V in the clean-clone CI run of revision b6ce627).
   * - C2
     - One RC delay of 300 ns driven by phase 1 never empties at this clock.
       It swings between 0.25 and 0.75 vddd and crosses mid-supply about
       180 ns into phase 1 (150 ns at ff_hot), inside the front end's
       settling time. No RC gives more than a quarter period with a
       mid-supply threshold.
     - minor
     - An NMOS empties the timing capacitor while phase 1 is low, so every
       phase 1 starts the delay from ground. c1 rises after the CMFB
       reference edge and the front-end step, and at least 150 ns before
       phase 1 ends. c1_n is the complement of a wider window, so every
       plate and far-node switch breaks before its complement makes.
     - Rows c1_delay, c1_margin and c1_break_before_make (bench ctrl,
       every corner). In the clean-clone CI run of revision b6ce627 c1 rose
       203 to 301 ns into phase 1, at least 181 ns before its end, and every
       switch broke at least 0.35 ns before its complement made.
   * - C3
     - Joining C_DELTA and the CMFB capacitors in reset changes the reset
       loop. The common-mode loop feeds back C_LS and both CMFB capacitors,
       about 6 % more loop gain, and was estimated at 57 to 58 deg, while
       the bench broke only one output.
     - minor
     - Bench int1_ac measures the reset configuration unjoined and with the
       sampling plate and far nodes joined, both outputs broken, for the
       differential and the common-mode loop. Its reset phase margin is the
       worst of the three.
     - Rows int1_phase_margin_reset and int1_dc_gain (bench int1_ac,
       extracted olats_int1, every corner). In the clean-clone CI run of
       revision b6ce627 the joined differential loop was the worst, 58.6 deg
       at ff_hot, against 60.2 deg for the joined common-mode loop and
       60.1 deg unjoined.

The reviewer found the ordinary cycle's charges unchanged (42.6 fC a side
for decision 1 and 22.9 fC for decision 0), the charge moved by the join
under 2 fC, and the reset level and its headroom unchanged.

6. Review of the model, trim, noise and logic benches
=====================================================

The landed model, trim, noise and logic benches were read against the
specification. The table below gives each case and the test or row that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The typical gain of the one-point trim was made before the extracted
       first integrator and the model's charge balance existed, was labelled
       schematic, and scaled the resolution of every corner.
     - major
     - Bench noise converts densities to temperature with the gain of the
       corner's own front-end sweep (figure noise.gain_c). The typical gain
       was made again by its generator (bench trim at tt without mismatch,
       extracted first integrator), and the generated file names its
       source.
     - Row trim_typical_gain (bench trim at tt without mismatch, at most
       0.2 % between the committed gain and the present design's).
   * - M2
     - Bench noise took the macro's power as a constant typed in from
       bench top.
     - minor
     - Bench noise prints no figure of merit. The datasheet generator
       computes it from the power and the resolution of one corner of the
       same sign-off run.
     - tests/test_datasheet.py (known answer).
   * - M3
     - The settling fit of the model's block runs returned exactly zero
       settling for a ringing phase-2 waveform, and zero or about 4e12 for
       a slewing one.
     - major
     - The fit fails when the last increment is not small against the step
       or when the ratio lies outside 0 to 1. A step whose last increment
       lies below 10 ppm of it counts as settled, also where the increment
       before it turned, and nearly equal increments below 100 ppm count
       as a drift (design notes, section 13.4).
     - tests/test_model.py (clean exponential with a known answer, ringing,
       slewing, a settled step that drifts, broken input).
   * - M4
     - The trim bench ran the first integrator at three temperatures, and
       straight lines through three points misstate the leak between them.
       Decision 0 was measured only after a 1.
     - minor
     - The first integrator runs at -40, 0, 27, 55 and 85 C. Decision 0 is
       counted after a 0 and after a 1, and the difference is printed.
     - Row trim_error_two_point (bench trim, 20 samples a corner) and
       tests/test_trim.py.
   * - M5
     - The wake figure returned the last phase end at which a node was
       still off, one phase before the first settled end, and its known
       answer carried the same slip.
     - minor
     - The figure is the first phase end after which every node stays
       settled, and it fails when there is none.
     - tests/test_top_post.py (corrected known answer, late excursion, both
       node orders); row wake_running.
   * - M6
     - The model's capacitors took typical cap_cmim values at every corner,
       while ss_cold and ff_hot simulate the kit's capacitor corners.
     - minor
     - A small deck measures two cap_cmim squares under the corner's own
       header. The model, bench noise and bench trim use that law.
     - tests/test_measure.py, tests/test_model.py and tests/test_trim.py
       (known answers).
   * - M7
     - The planted fault unit_sources_shrunk was aimed at an own row, a
       model input, and its patch promised a worse resolution that the
       failing row could not show.
     - major
     - The fault fails row resolution, and the patch's words say what it
       does. frontend_noise stays an own row.
     - Fault tests/faults/unit_sources_shrunk.patch (fails spec:resolution).
   * - M8
     - The datasheet generator labelled each row's source by bench name, so
       a run on schematics would still print "extracted".
     - minor
     - The label is taken from the netlist that each bench's own run
       simulated.
     - tests/test_datasheet.py (schematic and extracted cases).
   * - M9
     - The logic bench counted failures but never checked that every
       cocotb case ran, so a case that dropped out read as zero failures.
     - minor
     - The bench fails when its results lack, repeat or add a case that the
       cocotb bench defines.
     - tests/test_logic_bench.py (cut results fail); row logic_bench.

7. Review of the drawn first integrator, the bias benches and the documents
===========================================================================

The landed layout of olats_int1, the crossed-corner runs, the bias benches
and the documents were read against the plan and the specification. The
table below gives each case and the run or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The layout script assigned one Metal3 track a net in each channel
       and one Metal4 spine a net by a general loop, which is where the
       14.5 fC a cycle of reset-shift coupling came from, and the N nets ran
       outside the P nets (bn 190 fF against bp 124 fF). The ABBA input
       pairs had no end dummies.
     - major
     - One half is placed and wired, and the other half is its mirror
       image. Shared nets meet their mirror image on the axis. Every
       channel's track order and every spine are written out by hand, and
       each input pair has a dummy at each end.
     - Own row symmetry_worst (bench symmetry of signoff/olats_int1.toml,
       total capacitance mismatch of every P net and its N twin, at most
       2 %), DRC and LVS of the drawn block, and the rows of bench int1_ac.
       The script is 306 lines (design notes, section 13.3).
   * - X1
     - The crossed corners simulated the bare opamp and level-shifter
       cores, which carry no wire loads, while the verification document
       said that the runs had estimated wire loads.
     - minor
     - verification/crossings.toml lists olats_int1 with its layout, so
       `make crossings` simulates its extraction, and the document names
       the revision and the netlist of every bench.
     - OLATS verification at crossed corners, made at revision e83759a.
       Both runs of bench top there stop at the model's settling check and
       stand open in the pending list (design notes, section 13.9).
   * - B1
     - Benches fe_tran and startup loaded vbp with 24 and 40 stand-in units
       whose drains sat still, and ibp with 20 units that the macro does not
       have. With the macro's loads, whose opamp drains step by 0.3 to 0.5 V
       every phase, the emitter nodes ended each phase 23 to 51 uV off
       against 20 uV. Bench pd drove pd_n with no source impedance.
     - major
     - The opamp sources sit on vbpo, a diode of their own in olats_bias,
       and vbp carries only the front end. The benches load vbp, vbpo and
       ibp as the macro does, with the opamp drains moving, and bench pd
       drives pd_n through 300 ohm.
     - Own row frontend_settling (bench fe_tran) and row bias_startup
       (bench startup) at every corner (design notes, section 13.1).
   * - D1
     - The datasheet gave no status, named tt for the logic and flow rows,
       gave the pins no block and the clock no limits, and its layout
       picture named no revision, scale or checks. Stale sentences stood in
       the design review and the design notes, and switch sizes in
       olats_lsh, olats_int2 and olats_cmp had no reasons.
     - minor
     - The row tables carry a status column and say "no corner" and "flow
       slow and fast". The pins have a block column, the clock its verified
       frequency, duty cycle and edges. The layout picture is drawn on axes
       in micrometres with its run and checks in its title. The stale
       sentences and the borrowed words are gone, and every switch has its
       reason.
     - tests/test_datasheet.py and tests/test_plots.py (status, corner-free
       places, caption), and the documents as generated from the final run.
