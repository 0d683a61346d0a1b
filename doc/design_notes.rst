===================
OLATS design notes
===================

Each note records a failure met during the design, its cause and its fix.
Every figure names its bench and corner. Sections 1 to 7.3 come from
schematic runs, before olats_int1 was drawn; from section 7.4.7 on, each
figure says whether the first integrator was the schematic or its
extraction.

1. Bias generator
=================

1.1 Start-up kick released too early
------------------------------------

The first start-up circuit injected its kick into ibp, so the detector turned
off at about 0.3 uA and the core crept up on its own, in 2.26 us at tt (bench
startup). The kick now pulls vbp down into the resistor node, with a stronger
detector pull-up and a weaker pull-down. Start-up from pd_n release takes
1.03 us at tt.

1.2 Slow settling of vbp
------------------------

About 40 unit gates load vbp, and the long (4 um) mirror devices have little
gm for their current. The diode saw 88 kohm, which made a 290 ns pole. Four
units in the diode branch against two in the other branch halve that time
constant within the current budget.

1.3 Power-down leakage
----------------------

The first cut drew 0.15 uA in power-down at ff_hot (bench pd). Long NMOS
devices leak about 5 nA/um there, and the 16 um wide beta-multiplier device
was the only off device under the clamped vbp. A footer NMOS now sits under
the resistor, and the pull-downs use minimum length. The bias and front end
draw 0.020 uA at ff_hot.

2. Front end
============

2.1 Decision-dependent load on vbp
----------------------------------

With dq = 1 one unit fewer is on, so every change of dq moved one unit's
gate charge into vbp, which did not recover within the 488 ns half period.
The node error reached 46 uV at tt (bench fe_tran). A dummy unit now runs
while each 1-unit source is off, so the number of conducting units, and the
current drawn from vbp, stays constant. The error fell to 13.8 uV.

2.2 Coupling from a grounded node
---------------------------------

A node that is grounded falls by one VBE, and the drain overlap of its eight
units couples that step into vbp. A 4 fF cap_cmim from each ground-switch
control to vbp cancels the step. It is sized at tt and leaves 2.1 uV at tt and
6.1 uV at ss_cold (bench fe_tran). Without the source pull-downs the same
bench shows 75 uV, as the design review predicted for R5.

2.3 Unit current low in the front end
-------------------------------------

The supply switch of each unit dropped about 10 mV, which comes straight off
the unit's source-gate voltage, and the unit current was 8 % low. The switch
is now 2 um wide, which recovers about 5 %.

3. Integrators and level shifter
================================

3.1 Opamp fights the lift
-------------------------

In the window before reset the loop is open, and the lift of the output
kicked the first-stage node x through the Miller capacitor. The output
device, in weak inversion, drained the lift within 4 ns, V_R ended near the
held value, and the summing node fell to -0.26 V. A hold signal, the NOR of
win_n and rst made inside olats_lsh, now grounds x during the window.

3.2 Current limit on the output device
--------------------------------------

A 24 uA limit on the output device did not stop the kick. x was still
moved, and its recovery at the start of reset pulled the summing node to
-0.3 V. The limit was removed in favour of the hold.

3.3 Hold through the non-inverting input
----------------------------------------

Driving the hold through the gate of the pair's second device dumped tail
charge into x when it was released. x overshot and pulled the summing node
to -0.16 V. That gate is now tied to vss, and the hold pin drives only the
clamps.

3.4 Charge left on the Miller capacitor
---------------------------------------

The inner plate of the Miller capacitor kept the charge of the lift and
drained it through the zero resistor in about 12 ns, longer than the gap.
It kicked x when the hold ended, and the summing node reached -0.13 V. A
second clamp grounds that plate during the hold. The Miller capacitor then
loads the lift, so C_LS was raised to 1.6 pF.

3.5 Floating CMFB node
----------------------

The far node of the CMFB capacitors floated in the window, rose with the
outputs and was slammed to ground when reset began. It is now grounded
whenever the integrator is not integrating.

3.6 Next stage pulls the reset level
------------------------------------

At the start of the first integrator's reset, the lifted bottom plate of
C_S2 returns to the second integrator's virtual ground and pulls the output
down. In reset that dip passes through C_LS to the summing node (-40 mV).
A 1.6 pF load on the bottom plate of C_LS halves it, to -12 mV at tt in the
integrator transient check.

3.7 DAC integrated a difference
-------------------------------

dq settles only after p1 rises, so a far plate driven by dq alone made the
DAC integrate dq[n] - dq[n-1]. The far plate is now driven by the NOR of
dq_n and p2 on vdd, which integrates dq[n].

3.8 Loop-gain bench lost its operating point
--------------------------------------------

A 10 Tohm DC servo lost to switch leakage and set a wrong operating point.
The servo is now 1 Gohm, far above the capacitor impedances near the
unity-gain frequency.

3.9 Loop-gain rows not measured
-------------------------------

No port of olats_int1 or olats_int2 reached an opamp output, so the loop
could be opened only on a copy of the integrator rebuilt in the bench, and
the stability rows, which must be measured on those cells, stayed
unmeasured. A redefinition of olats_ota in the bench is ignored, because the
cells are read first. Each integrator now brings its opamp outputs out on
ports of their own (o1p, o1n and o2p, o2n), joined to the outputs in
olats_mod, and the benches open the loop between the two.

4. Control
==========

4.1 Delay chains made the whole circuit too slow to simulate
------------------------------------------------------------

t_hold and both non-overlap gaps first came from chains of
sg13g2_dlygate4sd3_1 cells, 31 in all (248 transistors). Each cell has four
stages, so 124 nets moved one after another in the 13 ns after every clk
edge, at about 20 ps a time step. A 4 us run of the top bench took 6.4 min
of CPU at tt, about 3.6 hours for the 135 us bench. Each delay is now one RC
element: a cell inverter drives an rppd resistor into a cap_cmim, and a cell
inverter squares the ramp up. Its delay is 0.69 RC with a supply-independent
threshold ratio, so it spreads over the corners about as a dlygate chain
does, from 3.5 ns (gap, ff_hot) to 7.3 ns (gap, ss_cold) in bench ctrl
(schematic).
The same 4 us run now takes 72 s with the bench's 0.5 ns print step.

4.2 B's phase-2 state changed with the new decision
---------------------------------------------------

The front end followed one phase signal, ua7_n, a tap of the p1 delay chain,
for both nodes. B's phase-2 state depends on d, and the register takes the
new d at the rising p1 edge, before ua7_n rises. For 1.7 ns at tt (3.4 ns at
ss_cold) B took the phase-2 state of the new decision: grounded, or one unit,
before its eight units came on (bench ctrl, figure then named
gb_glitch_ns). Only A's phase-1 state and B's phase-2 state depend on d.
A now follows ua7_n, one short RC element after ad, so the new d is decoded
before A leaves its phase-2 state. B follows bph, the OR of ad and ua7_n: it
leaves its phase-2 state on ad, before the register takes the new d, and
enters it only after ua7_n has fallen, after p2 rises. Bench ctrl measures the
longest pulse on any front-end control after the rising p1 edge, either way
up (row frontend_phase_glitch); it reads 0 at all three corners.

4.3 Emitter nodes moved in the non-overlap gap
----------------------------------------------

In the first whole-circuit run (bench top, tt) the first integrator's
summing node fell to -421 mV once a cycle, and the density missed the charge
balance by 0.14. The front end left its phase-1 state in the gap after p1,
when every bottom plate of C_V and C_DELTA floats. With d = 1, node B fell
from VBE to ground and dragged the bottom plate of its C_V 0.7 V below
ground, where both of its NMOS switches conduct. The plate then dumped that
charge onto the summing node when phase 2 began. The front end now enters
its phase-2 state after p2 rises and its phase-1 state after p1 rises (see
4.2 for the signals). The lowest summing-node voltage is now -13 mV for the
first integrator and -14 mV for the second (bench top, tt), and the density
is within 0.004 of the charge balance.

5. Whole circuit
================

5.1 Operating point failed at ss_cold
-------------------------------------

With reltol alone the operating point of the whole macro failed at ss_cold
('timestep too small' at the initial point), as bench ctrl had found for the
standard cells. The top bench relaxes vntol to 10 uV, as bench ctrl does.

5.2 Grounded diode stopped the transient
----------------------------------------

The top bench stopped with 'timestep too small' at one of the two npn13G2
diodes, each time at a clk edge or a phase edge while one emitter node was
grounded and within a microvolt of zero bias. The time step before the stop
was 0.05 to 0.8 ns, and ngspice then cut it to 1e-20 s without a converged
point, so a smaller step does not help. With the first deck (reltol 1e-4,
vntol 10 uV) it stopped between 8 us and 73 us, depending on the corner.
Where it stops moves with any change of the deck, in a way that could not be
predicted. The table below lists the runs of bench top at ff_hot
(schematic, 135 us). From the third row on, each run changes one setting of
the second row.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Deck
     - Result at ff_hot
   * - 1 Tohm from every node to ground (rshunt), 0.5 ns clk edges
     - stopped at 16.1 us; tt and ss_cold complete
   * - and 100 pS across every junction (gmin 1e-10)
     - stopped at 47.9 us
   * - gmin 1e-9 in place of 1e-10
     - stopped at 23.4 us
   * - abstol 0.1 nA
     - stopped at 8.3 us
   * - reltol 5e-5
     - stopped at 47.9 us
   * - self-heating off in both diodes
     - stopped at 76.2 us
   * - the KLU solver, or pivrel 1e-2
     - stopped at 47.9 us
   * - the time step capped at 5 ns, or at 2 ns
     - stopped at 23.4 us, or at 50.8 us
   * - vntol 1 uV
     - stopped at 25.9 us; ss_cold stopped at 4.4 us
   * - backward Euler (maxord 1)
     - not finished after 39 min of CPU
   * - clk edges of 1 ns, or 2 ns
     - stopped at 11.7 us, or 32.2 us; with 1 ns tt and ss_cold stopped too
   * - rshunt alone (first row), clk edges of 0.3 ns
     - complete at tt, ss_cold and ff_hot

The bench uses the last row. rshunt draws under 1 pA from a diode, which
moves VBE by about 10 nV at one unit. Self-heating stays on in every bench. The
fault is not understood, and a change to the macro or the deck can bring it
back. A planted fault or a corner added to this bench must be run at every
corner before it is relied on.

5.3 CPU time of the top bench
-----------------------------

Each corner of the top bench simulates 135 us of the whole macro (pd_n
release at 1 us, 8 us of wake and settling, 128 counted cycles). With the
dlygate chains it took about 3.6 hours. With the RC delay elements (4.1) and
a 10 ns print step, which caps the time step between the edges, it took
about 16 minutes a corner in the first whole run of `signoff run`, and
717 s (ff_hot), 738 s (tt) and 752 s (ss_cold) with the deck of 5.2 (bench
top, figure cpu_s, `signoff sim`, with three to six other simulations on the
machine at the same time). The whole `signoff run` of .ci/run gave 632 s,
658 s and 666 s. The
time goes to about 200 time points at each clk edge, spent on the edges of
the control cells and the switching of the integrators. A charge tolerance
of 0.1 fC cut the time by 30% but moved the integrator outputs by up to
0.9 mV within ten cycles, and reltol of 3e-4 or above stopped the run at the
grounded diode, so neither is used.

5.4 Stop reproduced on the present circuit
------------------------------------------

After the change to alpha 7 and the removal of ibp from the integrators, the
top deck with 0.5 ns clk edges still stops at ff_hot, now at 55.18 us, and
with 1 ns edges at 120.1 us (bench top deck, schematic, control before the
clock gating of section 6). Both stops name q.xmod.xfe.xqa. At 55.18 us node
A is grounded in a phase 1 with d = 1, and the step had grown to 0.64 ns
after a falling clk edge. At 120.1 us node B is grounded and A carries eight
units, at a rising clk edge. The same deck rerun stops at the same time, so
the stop is deterministic. The ngspice command `where` after the stop reports
no unconverged node: every node voltage met its tolerance, and only the
convergence flag of the npn13G2 instance failed.

The front end with its sampling capacitors, driven by the unit, ground and
bias waveforms of the 55.18 us run, ran to 55.2 us without a stop. So did the
same deck with the bottom-plate switches in place, driven by their phase
waveforms and the summing-node voltages of that run. The stop therefore needs
more of the macro than the front end and its capacitors, and the smallest
deck that shows it is the top deck.

5.5 Attempt 1: self-heating off
-------------------------------

The first suspect was the log line 'The temperature limiting function
received NaN' from npn13G2 self-heating. With selft=0 on both diodes (0.5 ns edges, ff_hot) the
line is gone, but the run stops at 41.51 us at xqa. The node voltages before
that stop equal those before the 55.18 us stop to four digits, 14 cycles
earlier. The NaN in the operating point is not the cause. Self-heating stays
on, because at eight units it lowers VBE by about 70 uV at ff_hot (0.043 K),
which the trim must see.

5.6 Attempt 2: trapezoidal integration
--------------------------------------

With method=trap in place of gear (0.5 ns edges, ff_hot) the run stops at
1.96 us at xqa, while node A carries eight units and the ground-switch
controls ring by 10 uV from step to step. Gear stays.

5.7 Attempt 3: more iterations a time point
-------------------------------------------

The stop looked like a device that cannot meet its own convergence test
before the iteration limit cuts the step, so itl4 was raised from 10 to 100
(0.5 ns edges, ff_hot). The run stops at 55.1788 us, exactly as before. The
limit is not involved.

5.8 Cause not known
-------------------

After three attempts the cause of the stop is not known, and the top deck
stays as in 5.2. The instance named by the stop is the one that failed
ngspice's device convergence test of the VBIC model. That test compares the
linearised and the evaluated value of each of eleven branch currents
(junction, transfer, internal resistance and parasitic-substrate currents)
against reltol times the magnitude of the current plus abstol, and a
grounded diode leaves abstol alone as the tolerance. Which current fails was
not found, since ngspice does not print it.

With the clock gating of section 6 the top deck completes at tt and ff_hot
and stops at ss_cold at 1.97 us, at xqa, about 12 ns after the first gated
clk edge, when node A leaves its rest state (bench top, schematic).

5.9 Stop handled by a repeated run
----------------------------------

The cause stays unknown, so bench top is now a command bench
(olats/top_bench.py) that runs the same deck and, after a stop at an
npn13G2, repeats the whole run with reltol 8e-5 and then with trtol 10. The
trim bench already did the same for its integrator runs (section 7). It
prints the number of repeated runs as top.repeats. reltol 8e-5 is tighter
than the header's 1e-4, so the repeated run is no less accurate. The runs
below, at ss_cold with the extracted first integrator and the clock gating
(bench top deck, one change each), show how the stop moves.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Deck at ss_cold
     - Result
   * - as in 5.2
     - stopped at 55.68 us at xqa
   * - clk edges of 0.4 ns
     - stopped at 31.26 us at xqb
   * - pd_n released at 1.3 us
     - complete, density error 0.0013, 934 s
   * - reltol 8e-5
     - complete, density error 0.0091, 994 s
   * - trtol 10
     - stopped at 36.15 us at xqb
   * - print step of 5 ns
     - stopped at 11.73 us at xqa

A run that stops late costs most of a second run, so a corner can take up to
about twice the CPU time of one run. The figures of section 2 of the README
give the CPU time and the repeats of each corner.

6. Power-down and wake
======================

6.1 Phases kept switching in power-down
---------------------------------------

Bench pd simulated only olats_bias and olats_fe (0.020 uA at ff_hot). The
whole macro with pd_n low at ff_hot drew 1.63 uA with clk running, because
the phases kept switching the capacitors to vdd, and 151 uA with clk stopped
high, because the strobe kept the latch tail on. A clock enable now stops
both. It is an sg13g2_dfrbp_1 with an inverter on CLK, so it is set on the
first falling clk edge after pd_n rises, with D tied high and pd_n on its
reset. The gated clock, clk AND enable, drives the strobe buffer and the
hold delay. In power-down the macro rests in phase 2 with dq = 0 and the
strobe low. Bench pd now runs three macros with pd_n low and clk stopped low,
stopped high and running, each with 0.5 ns edges through 200 ohm, and takes
the worst. Each draws 0.124 uA at ff_hot (bench pd, schematic), so the
figure no longer depends on the clock. The 151 uA was taken from a latch left
at its balanced point by the operating point; with real edges the latch
resolves, and the same macro without the clock gating draws 0.126 uA with
clk stopped high and 1.54 uA with clk running (planted fault, section 6.4).

6.2 Bench ctrl released pd_n too late
-------------------------------------

Bench ctrl released pd_n at 600 ns, after the falling clk edge at 588 ns, so
the enable missed cycle 1. pd_n is now released at 300 ns. The bench also
counts a phase or strobe pulse while pd_n is low as a decode error. The rows
of bench ctrl hold at tt, ss_cold and ff_hot (t_hold 3.79 to 7.29 ns, gap
3.48 to 7.32 ns).

6.3 Wake on stand-in loads
--------------------------

Bench wake loaded vbp with 24 stand-in units where the macro has 30, and
nodes A and B with plain capacitors. It now wakes two whole macros from the
release of pd_n, one with clk stopped low and one with clk stopped high.
Without a falling clk edge the enable stays reset, so both rest in phase 2
with dq = 0 (A at eight units, B at one unit), must settle to the same values
and must never raise p1. The operating point of two macros failed at ss_cold
until every node was tied to ground through 1 Tohm, as in bench top; benches
pd and wake now do the same. The settling time is 1.15 us at tt, 1.33 us at
ss_cold and 1.07 us at ff_hot, the two clock states agree within 1 nV, and p1
stays low (bench wake, schematic).

With the clock running, bench top takes the last phase end at which A or B
differs by more than 0.2 mV from its value at the end of the run in the same
front-end state. The phases start only at the first rising edge after the
enable is set, and the nodes are settled at the first phase end, 0.96 us
after the release at tt and ff_hot (bench top, schematic). That figure is
then an upper bound.

6.4 Planted fault
-----------------

tests/faults/powerdown_gating_lost.patch drives the strobe buffer and the
hold delay from the raw clk. On a patched copy bench pd reads 1.54 uA at
ff_hot with clk running and fails row powerdown_current, which the clean
copy meets with 0.124 uA.

6.5 Crossed corners
-------------------

In the crossed-corner run of `make crossings` (OLATS verification, section
2) the operating point of bench pd failed at ss, 1.32 V and -40 C, after
gmin and source stepping, with three macros in the deck. More operating-point
iterations and source steps (itl1 1000, itl6 200) let it converge, and the
macro then draws 0.0005 uA with every clock state (bench pd, schematic). That
case was kept as the row powerdown_current_ss_high_supply. With the
extracted first integrator the same operating point failed again in the
clean-clone run of .ci/run, so the row is gone and the case is listed in
signoff/pending until bench pd converges there. The same run stopped bench
top at ss, 1.08 V and 85 C at 73.25 us with 'timestep too small' at the
npn13G2 of node A, the stop of section 5. Every other bench met every row of
its block at each crossed corner. In the later run of `make crossings`, with
bench top repeating a stopped run (5.9), top completed there after one
repeat, and bench wake could not find its operating point at ss, 1.32 V and
-40 C.

Both operating points converge with twice the iterations (itl1 2000, itl6
200 in benches pd and wake). With the extracted first integrator `signoff
sim signoff/olats.toml pd --corner ss_cold --at vdd=1.32 --at vddd=1.32`
then gave 0.0005 uA and the same run of bench wake 0.98 us. Both cases are
rows again (powerdown_current_ss_high_supply and wake_time_ss_high_supply).

7. Trim
=======

The reading is T = G μ + T0. The trim bench (bench trim, olats/trim_bench.py)
finds μ(T) over -40 to 85 C for one mismatch sample from transistor runs and
applies both trims to it. The figures of sections 7.1 to 7.3 are from the
schematic first integrator, and each later figure names its source.

7.1 Trim bench
--------------

Three kinds of run make one sample, all with the same seed. xbias and xfe
are the first instances of both decks, so both draw the same front end. The
bench checks this by VBE of node A at 27 C, which agrees within 1 to 10 uV
between the sweep and the integrator run (figure same_draw_uv).

The runs are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Run
     - Blocks
     - Conditions
   * - Front-end sweep (benches/trim_sweep.sp)
     - olats_bias, olats_fe
     - DC sweep of temperature, -40 to 85 C in 5 C steps, once with A on one
       unit and B on eight, once the other way round
   * - Integrator runs (benches/trim_int.sp)
     - olats_bias, olats_fe, olats_int1, olats_ctrl
     - -40, 0, 27, 55 and 85 C, each a transient of 7 clock cycles: pd_n
       released 50 ns after the first clk edge, cycles 0 to 3 for the wake,
       then decision 0 after a 0, decision 1, and decision 0 after a 1
       (section 7.6). The first bench ran -40, 27 and 85 C for 5 cycles.
   * - Balance (olats/model.py) and trim (olats/trim.py)
     - none
     - charge per cycle, error charge, μ(T), both trims

The charge of each counted cycle is the step of y1p - y1n between the ends
of two successive phases 2. The ideal charge of the same cycle comes from the
emitter steps of that cycle and the capacitor ratios of the netlist, taken
with the cap_cmim law that the bench measures at its own corner (section
9.6).
Their difference, the error charge, holds the C_V to C_DELTA mismatch, the
opamp offsets, the switch charge injection, the finite gain and the charge
lost per reset. The bench averages it for each decision at each run
temperature, spreads it over the sweep by straight lines between them, and
adds it to the ideal charges of the sweep. μ then solves
μ q1 + (1 - μ) q0 = 0. A charge more than 10 % off its ideal stops the run,
since it means a broken run or sign and is never a circuit error.

The next stage, olats_int2, is represented by its input capacitors C_S2 to
ground. The real olats_int2 moved the charge per cycle by about 100 ppm (tt,
27 C, no mismatch) and took a quarter of the CPU time.

The trims are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Trim
     - Temperatures
     - Gain G
   * - Two-point
     - -40 C and 85 C
     - fitted for each sample
   * - One-point
     - 25 C
     - the two-point gain of bench trim at tt without mismatch, in
       olats/typical.py (generated by `make typical-gain`, section 7.7)

Both ends of the range are trimmed, so that no temperature is read by
extrapolation (see 7.4.5). The one-point trim is taken at 25 C, the room
insertion of a tester. A trim temperature must be a point of the sweep.

The bench prints error_two_point_c and error_one_point_c (largest absolute
error over the sweep), the temperature of each, μ at -40 C and 85 C
(mu_cold, mu_hot), the effective ratio alpha_eff of the charges at 25 C, the
two-point gain gain_c, the error charge of each decision over its ideal
charge at each run temperature (error_one_cold_ppm and so on), repeats
(7.4.3) and cpu_s, the CPU time of all its ngspice runs.

7.2 Results
-----------

Bench trim gave the figures below (`signoff sim`, schematic, seeds 1 to N
of the row). No corner has been run with all 20 samples of the row yet.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 16 20

   * - Corner
     - Samples
     - Two-point error, worst
     - One-point error, worst
     - Gain G
     - CPU time a run
   * - tt, no mismatch
     - 1
     - 0.047 C
     - 0.042 C
     - 844.8 C
     - 58 s
   * - tt
     - 10
     - 0.13 C
     - 1.88 C
     - 819 to 869 C
     - 53 to 79 s
   * - ss_cold
     - 6
     - 0.11 C
     - 1.81 C
     - 824 to 869 C
     - 53 to 67 s
   * - ff_hot
     - 6
     - 1.08 C
     - 3.41 C (stretch limit 3 C missed)
     - 807 to 867 C
     - 54 to 66 s

The ten tt samples were run while the two-point trim was still taken at
25 C and 85 C, and their figures were computed again from the μ(T) that the
runs wrote (trim.json), which the trim temperatures do not change. Samples 1
to 6 at tt, and the ss_cold and ff_hot rows, are runs of the present bench,
and they gave the same figures. The CPU time includes every ngspice run of a
sample, with two samples run side by side, and the repeats of 7.4.3. It
depends on the load of the machine: a sample without a repeat took 53 to
62 s.

The one-point trim misses its stretch limit at ff_hot sample 4, whose gain
is 4.5 % below the typical one. The gains of the samples lie 4.5 % below
to 2.9 % above the typical one, mostly because of the opamp offsets (7.3).

7.3 Error terms
---------------

Without mismatch the error charge is -0.18 % to -0.20 % of the ideal charge
for decision 1 and -0.19 % to -0.44 % for decision 0 (bench trim, tt), about
what a 56 dB opamp gain leaves. With mismatch the decision-0 error charge
spreads by up to ±9.6 % at -40 C and ±5 % at 85 C, and the decision-1 charge
by up to ±2 % (ff_hot, six samples). The decision-0 spread falls as ΔVBE
rises, as an offset voltage of 7 to 8 mV between the opamp halves would
make it. Such an offset adds a constant to ΔVBE and is removed by the
two-point trim, but it sets the gain spread that the one-point trim leaves.

7.4 Failures and fixes
----------------------

7.4.1 CPU time of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench loaded olats_int1 with the real olats_int2 and ran three
wake cycles and eight counted cycles at each temperature. It took 147 s of
CPU at tt, about 4.3 s a cycle. olats_int2 was replaced by its input
capacitors, and the charges settle from cycle 2, so two wake cycles and
three counted cycles remain. A 40 ns print step, reltol of 2e-4 or trtol of
10 each saved 10 to 20 % and moved the charges by under 20 ppm, but they
are not used, because the settings of bench top are the ones known to pass
the grounded diode.

7.4.2 Trim temperature between sweep points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit trimmed at 27 C, which lies between the 5 C points of the
sweep, and read μ there by interpolation. A quadratic known answer of the
tests missed its residual by 0.003 of the gain. The trim temperatures are
now points of the sweep, and another temperature fails.

7.4.3 Integrator runs stopped at a diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two of ten tt samples stopped with 'timestep too small' at xfe.xqa, one at
4.886 us, after the last sample time, and one at 2.938 us at 85 C. The runs
now end 1 ns before the next clk edge. A print step of 7 ns or 13 ns left
the second stop where it was, while reltol 8e-5 or trtol 10 completed it,
and on a run that completes with all three the charges agree within 20 ppm.
A stopped run is therefore repeated with reltol 8e-5 and then with trtol 10,
and the bench prints the number of repeats. One of ten tt samples, two of
six ss_cold samples and none of six ff_hot samples needed one repeat.

7.4.4 Wake with the integrator held in reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To save the wake cycles, clk was held for 2 us while the bias started. Held
low, the integrator stayed in phase 2 without a working common-mode loop and
its outputs went to ground. Held high, the outputs waited in reset near
ground, because C_LS had never been precharged. In both cases the first
counted charge was 33 % to 106 % off, so the clock runs from the start.

The outputs still start near ground after the wake and climb by about
0.1 V a cycle, so the counted cycles end phase 2 with the outputs at 0.07 to
0.39 V rather than at mid-supply (tt, no mismatch). The finite-gain part of
the error charge may therefore read higher than in steady operation. A
longer wake costs about 4 s of CPU a cycle and temperature.

7.4.5 Two-point trim missed at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the two-point trim at 25 C and 85 C, ff_hot sample 1 read 2.29 C off at
-40 C, and sample 2 read 1.98 C. The error charges of sample 1 were split
into their parts over temperature. The front end alone gives 0.33 C, and
the error charges held at their 27 C value give 0.32 C. Their rise from 27 C
to 85 C alone gives 2.22 C. That rise is +0.47 mV for decision 1 and
+0.69 mV for decision 0 in volts on C_I1, about 0.3 to 0.4 fC a cycle in the
same direction for both decisions, which is the differential charge lost
per reset through the off summing-node switches at 85 C. The trim at 25 C
and 85 C carried its slope down to -40 C.

The attempts are listed in the table below (bench trim, ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - Sample 1
     - Sample 2
     - Worst of six
   * - Trim at 25 C and 85 C (as found)
     - 2.29 C
     - 1.98 C
     - 2.29 C
   * - 1. Trim at -40 C and 85 C
     - 1.08 C
     - 0.93 C
     - 1.08 C
   * - Reference for 2: cells as they are, trim at -40 C and 85 C, five
       wake cycles
     - 0.79 C
     - 0.42 C
     - not run
   * - 2. C_V, C_DELTA and C_I1 doubled (copy of the cells), trim at -40 C
       and 85 C, five wake cycles
     - 0.33 C
     - 0.15 C
     - not run

Attempt 1 is the present bench, and it meets the row at the six ff_hot
samples. Attempt 2 was run on a copy of the cells outside the project. With
two wake cycles the doubled integrator was still at its lower rail in the
first counted cycle, and five of six samples stopped at the 10 % charge
check, so it was run with five wake cycles (counted decisions 0, 1 and 0),
and the present cells were run the same way for reference. Doubling the
capacitors lowers the worst figure by about 0.4 C. The reference row also
shows that the short wake of the present bench reads the error about 0.3 to
0.5 C high at ff_hot (7.4.4). Five wake cycles take 92 to 98 s of CPU a
sample, over the 90 s that a run may take in CI.

7.4.6 Self-heating
~~~~~~~~~~~~~~~~~~

npn13G2 self-heating stays on in both decks. Each deck logs 'The
temperature limiting function received NaN' once, in its operating point
(the power-down state of the integrator runs, where a diode carries no
current, and the start of the sweep). Every sweep and every integrator run
then converged, and the sweep agrees with the transients within 10 uV of
VBE and ΔVBE at -40, 27 and 85 C (tt, no mismatch). Nothing was changed for
self-heating.

7.4.7 Extracted first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the extracted olats_int1 every ff_hot sample first stopped at the
bench's charge check, because the flat netlist also puts the CMFB
capacitors of the level shifter on y1p and y1n, and the bench counted them
in C_I1 (30 % off). olats/netlist.py now leaves out a plate that both
outputs reach. The bench then still stopped at the charge check (12 % off),
because the extracted integrator lifts its outputs off the lower rail more
slowly than the schematic, and with two wake cycles the counted cycles
began with both outputs near ground. The table below gives the attempts
(bench trim, ff_hot, extracted first integrator, samples 1 to 5).

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Attempt
     - Result
   * - C_I1 read from the flat netlist with the CMFB capacitors
     - every sample stopped, decision-1 charge 30 % off
   * - C_I1 without the shared plates, two wake cycles
     - every sample stopped, decision-0 charge 12 % off
   * - four wake cycles
     - samples 1, 2, 4 and 5 give 0.32, 0.14, 0.19 and 0.24 C (two-point)
       and 0.43 to 1.79 C (one-point); sample 3 stops at the charge check
       (16 % off); 101 s of CPU a run

The bench runs four wake cycles. In the clean-clone run of .ci/run (all 20
samples at each corner, extracted first integrator) 52 of the 60 samples
gave figures. The worst two-point errors were 0.25 C at tt, 0.15 C at
ss_cold and 1.21 C at ff_hot (sample 14), and the worst one-point error
1.94 C (ss_cold sample 13). Samples 3, 11 and 17 stopped at the charge check
at every corner, as did ff_hot sample 16, and ss_cold sample 18 stalled at a
diode with every tolerance. The same seeds fail at every corner, so the
mismatch draw is the cause, not the corner. Row trim_error_two_point was
left open with its best figure of 1.21 C until every sample gave a figure
(section 7.4.8 closes it). A run took 84 to 143 s of CPU in that run, over
the 90 s aim.

The charge check that stops these samples is too tight. It takes a charge
more than 10 % off its ideal as a broken run, but the opamp offsets of a
mismatch sample move the small decision-0 charge of the extracted
integrator by up to about 22 % at -40 C, which is a circuit error that the
trim figure must carry. With the bound at 50 % (still catching a factor of 2
or a swapped sign) and a second try with eight wake cycles, ff_hot samples
1 to 3 gave 0.32, 0.14 and 0.35 C two-point and 0.43, 1.79 and 2.27 C
one-point, at 84 to 86 s of CPU a run (`signoff sim`, scratch copy). Eight
wake cycles alone left sample 3 16 % off, so the rail was not its cause.
That change had not been run over every sample of every corner at this
point, so the bench kept the 10 % bound and the row stayed open. Section
7.4.8 takes the 50 % bound and mends ss_cold sample 18, which stalled at a
diode with every tolerance.

7.4.8 Charge check and a stalled sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge check now takes a charge more than 50 % off its ideal as a broken
run, which still catches a factor of 2 and a swapped sign, and leaves the
offset error of a mismatch sample to the trim figure. With that bound the
first opamp (section 10.3) gave a figure at every sample that had stopped
before: all 20 samples at tt (worst two-point error 0.25 C, sample 13) and
at ff_hot (1.21 C, sample 14), and 19 of 20 at ss_cold (0.16 C, sample 17),
in `signoff sim signoff/olats.toml trim --corner CORNER`, one corner a run.
The one-point error reached 3.25 C at tt, 3.42 C at ss_cold and 4.83 C at
ff_hot, all at sample 11, against the stretch row's 3 C.

ss_cold sample 18 still stopped at the npn13G2 of node B in its -40 C
integrator run with every tolerance of the ladder. Its deck was rerun by
hand with other options, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Options added to the deck
     - Result
   * - none, reltol 8e-5, trtol 10 (the ladder)
     - stopped at 3.9 us, 5.9 us and 5.9 us
   * - reltol 5e-5
     - completed, 31 s
   * - trtol 3, or method trap, or abstol 1e-13, or reltol 8e-5 with
       trtol 10
     - completed
   * - gmin 1e-13
     - stopped at 3.9 us

reltol 5e-5 is the tightest of these and only makes the run more exact, so
it was added to the ladder (olats/spice.py) as its last step. The next run
of bench trim at ss_cold gave a figure at all 20 samples (sample 18 after
three repeats, worst two-point error 0.16 C at sample 17), so the row
trim_error_two_point is met at every sample of the three corners.

7.5 Alpha
---------

The ratio α = C_DELTA/C_V was chosen from the front-end sweep alone, with
the ideal charge balance and no mismatch. `make alpha` runs that sweep
(bench alpha, olats/alpha_bench.py) at the three corners and prints the
worst two-point error over -40 to 85 C for each α. The table below gives
the figures of that run (schematic), trimmed at -40 C and 85 C and, in
brackets, at 25 C and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - α
     - tt
     - ss_cold
     - ff_hot
   * - 6
     - 0.81 C (1.67 C)
     - 0.78 C (1.61 C)
     - 0.83 C (1.70 C)
   * - 6.5
     - 0.46 C (0.94 C)
     - 0.43 C (0.88 C)
     - 0.47 C (0.97 C)
   * - 7
     - 0.12 C (0.24 C)
     - 0.09 C (0.19 C)
     - 0.13 C (0.27 C)
   * - 7.5
     - 0.21 C (0.43 C)
     - 0.23 C (0.49 C)
     - 0.20 C (0.41 C)
   * - 8
     - 0.51 C (1.08 C)
     - 0.54 C (1.13 C)
     - 0.50 C (1.06 C)
   * - 9.5
     - 1.36 C (2.89 C)
     - 1.38 C (2.93 C)
     - 1.35 C (2.87 C)

α = 7 is the best whole number at every corner. 6 and 8 give 0.50 to
0.83 C at the range ends, and 5, 9 and 10 give more than 1 C. ΔVBE of node A lies 1.2 to 1.3 % above
(kT/q) ln 8 at -40 C and 3.4 % above at 85 C. At tt the bench trim measures
alpha_eff = 6.99 without mismatch and 6.46 to 7.63 over the samples, where
the opamp offsets enter as a change of the decision-0 charge.

7.6 Trim bench on the compensated first integrator
--------------------------------------------------

With the offset-compensated first integrator (section 2.1 of the plan) the
bench runs olats_int1 at five temperatures, -40, 0, 27, 55 and 85 C, and
spreads the error charges over the sweep by straight lines between them.
Each run is a transient of seven clock cycles. Cycles 0 to 3 are the wake,
and the counted cycles 4, 5 and 6 hold decision 0 after a 0, decision 1,
and decision 0 after a 1. The decisions of the whole run are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - Cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - Decision
     - 0
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0

The decision-0 error charge of a run is the mean of its two cases, each
weighed once. The bench prints their difference (after a 1 less after a 0,
over the ideal decision-0 charge) as zero_history_TEMP_ppm, and the error
charges as error_one_TEMP_ppm and error_zero_TEMP_ppm, where TEMP is m40,
p0, p27, p55 or p85.

7.7 Typical gain
----------------

The one-point trim holds the gain GAIN_C of olats/typical.py.
`make typical-gain` ran bench trim at tt without mismatch on the extracted
olats_int1 at revision 6908f0d and wrote 850.17 C. The generated file names
that source. Row trim_typical_gain (the project's own) has no samples, so
sign-off runs bench trim once more at tt without mismatch, and the bench
prints typical_gain_error_pct, the distance of GAIN_C from that run's
two-point gain. The row fails above 0.2 %. Before the run the committed gain
(844.80 C, from the schematic) was 0.60 % off the gain of the compensated
circuit on the first decision pattern of 7.9.2, and that gain (839.79 C) was
1.22 % off the final one, so both times the row missed until the gain was
made again.

7.8 Results
-----------

Bench trim on the compensated circuit gave the figures below (`signoff
sim`, extracted olats_int1, final decision pattern, seeds 1 to N of the
row, at most two samples side by side). The one-point figures of the
mismatch samples are computed with GAIN_C = 850.17 C from the μ(T) of
each run (trim.json).

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 20 14 18

   * - Corner
     - Samples
     - Two-point error, worst
     - One-point error, worst
     - Gain G
     - CPU time a run
   * - tt, no mismatch
     - 1
     - 0.14 C
     - 0.14 C
     - 850.17 C
     - 178 s
   * - ss_cold
     - 1
     - 0.17 C
     - 0.21 C
     - 850.80 C
     - 176 s
   * - ff_hot
     - 2
     - 1.87 C (sample 1)
     - 4.28 C (sample 1, stretch limit 3 C missed)
     - 817.65 and 854.58 C
     - 188 and 180 s

Every run above completed without a repeat unless the table says otherwise.
In the clean-clone CI run of revision b6ce627, with all 20 samples a
corner, the worst two-point errors were 0.35 C (tt sample 1), 0.23 C
(ss_cold sample 7) and 1.87 C (ff_hot sample 1), so row trim_error_two_point
is met at every sample with 0.13 C to spare at ff_hot. The one-point errors
were at most 0.88, 0.85 and 4.28 C, and only ff_hot sample 1 misses the
3 C stretch row. That sample's decision-1 error charge grows from -0.69 % at
-40 C to -1.51 % at 85 C, while that of sample 4 stays between -1.02 % and
-1.07 %. The growth follows the rise of a leak with temperature. The most
likely one is that of the off summing-node switches (design review, R6), but
it was not traced to a device. The doubled capacitors of the recorded
fallback were not tried.

7.9 Failures and fixes
----------------------

7.9.1 CPU time of five runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A run of one sample took 84 to 169 s of CPU with three integrator runs. Five
runs take 178 to 243 s (tt and ff_hot, with another bench of the machine
running beside them), about 37 s an integrator run plus 10 to 47 s for each
run repeated after a stall. Two ways to stay within the old time were
tried on the runs of tt samples 1 and 2 (first decision pattern).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Sample 1
     - Sample 2
   * - Five runs of seven cycles (reference)
     - 0.49 C
     - 0.39 C
   * - Five runs of six cycles, counting cycles 3 to 5
     - 2.26 C
     - 1.56 C
   * - Three runs of seven cycles (-40, 27 and 85 C)
     - 0.35 C
     - 0.36 C
   * - Three runs, error spread as a + bT + c 2^((T - 85)/θ), θ = 10 or 20 C
     - off the measured 0 C and 55 C points by 1,400 to 2,300 ppm of the decision-0 charge
     - off by 900 to 1,400 ppm

A shorter wake leaves the outputs nearer the rail and moves the figure by
about 2 C, and an exponential law does not follow the measured decision-0
error between the three points, which bends near 0 C. A 40 ns time step
took 26 s of analysis against 39 s (not under the same load) but moved the
decision-0 charge by 330 ppm (tt sample 1, 27 C). The bench therefore keeps five runs of seven
cycles, and a sample costs about 180 to 240 s of CPU, over the time of the
three-run bench. The CPU time of the trim bench is taken up again in
section 13.

7.9.2 Decision 1 at the end of the wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pattern with both decision-0 cases (0, 1, 0, 1, 0, 0, 1) put
decision 1 in cycle 3, the last cycle of the wake. At -40 C both outputs
are still within 10 to 30 mV of ground at the end of cycle 2, and that
decision drove y1p to 20 to 30 mV, into the rail. The next cycle's charge,
decision 0 after a 1, was then 1.5 % (tt, no mismatch) to 6.7 % (ff_hot
sample 1) off the charge after a 0. The two-point error reached 0.70 C at
tt without mismatch and 2.21 C and 1.94 C at ff_hot samples 1 and 2,
against the 2 C row. Cycle 3 now holds decision 0, as it did before, and
decision 0 after a 1 comes last. The difference between the two cases is
then -0.44 % at -40 C to -0.17 % at 85 C (tt, no mismatch), smooth over
temperature, and the figures of 7.8 are from this pattern.

7.9.3 Charges near the lower rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The counted cycles still end with the output common mode at 0.15 to
0.45 V, well below mid-supply (7.4.4), and the error charge of decision 1
is -0.46 % to -0.52 % without mismatch, against -0.18 % to -0.20 % on the
schematic of the uncompensated circuit. The figures therefore depend on
which cycles are counted (7.9.1), and ff_hot sample 1 gives 1.87 C against
the 2 C row. A longer wake would show how much of the error belongs to the
bench rather than to the circuit, at about 37 s of CPU a cycle for the
five runs.

8. Drawn first integrator
=========================

layout/olats_int1.py places the kit's PCells in rows and draws every net on
its own Metal3 track in the channel above or below each row, with Metal2
drops to the pins and a Metal4 spine left of the rows where a net spans
more than one channel. A vss line runs beside every track and a vss spine
beside every spine (8.7). The sampling capacitors are a 4 x 4 array of
6.3 um units inside a ring of dummies. Node a takes the squares of one
colour of a checkerboard and node b the other, and the two C_V units sit
beside the centre, so node b is the mirror image of node a. Their top plates
are joined on TopMetal2 straps. The opamp input pairs are split into halves
in ABBA order. The schematic of olats_int1 uses the opamp half and the
level shifter without wire loads (olats_ota_core and olats_lsh_core), while
olats_ota and olats_lsh add the loads for olats_int2, so the circuit of
olats_int2 is unchanged (bench int2_ac at tt gave the same figures before
and after).

8.1 Capacitor top plates open
-----------------------------

The first extraction left every capacitor top plate open except those of
the units. The Metal6 (TopMetal1) tab to the via stack started at the MIM
edge, but the cmim PCell draws TopMetal1 0.27 um inside the MIM on an
8.1 um capacitor and flush with it only on the 6.3 um unit. The tab now
starts at the middle of the plate.

8.2 TopMetal1 notch and spacing to the MIM
------------------------------------------

The KLayout deck found TM1.b (1.64 um) between the 2.1 um via pad and the
plate below it, and MIM.e (0.6 um) where a 1.64 um tab left a plate drawn
flush with its MIM. Both went away with the tab as wide as the pad and
started from the middle of the plate.

8.3 Metal4 area
---------------

The 0.3 um Metal4 pads of the stacks from Metal5 down to Metal3 are
0.09 um², under the 0.144 um² of M4.d. The pads are 0.4 um.

8.4 Buried layer at the n-taps
------------------------------

The deck derives a buried layer from every n-well, 1 um inside its edge,
and adds the one that the ntap1 PCell draws. With the tap at the corner of
the row's well the two overlapped only in part, and NBL.a (1 um) failed at
each tap. The tap is now 1 um up and 1.5 um into the well, where its layer
lies inside the derived one.

8.5 Latch-up distance
---------------------

One tie at the start of each row left devices more than 20 um from it
(LU.a in the n-wells, LU.b in the substrate). Every row now gets a tie
whenever 12 um of devices have been placed since the last one.

8.6 Area, wiring and loop gain
------------------------------

The figures below are from `signoff run signoff/olats_int1.toml` on the
shielded layout of 8.7, which ended SIGNOFF PASS with DRC, LVS, extraction,
the row int1_dc_gain_drawn at every corner and the planted cross-wired input
pair (caught by LVS). The capacitance totals are sums over the Cw lines of
build/extracted/olats_int1.spice.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Area (olats_int1.area_um2)
     - 59,388 um²
   * - Block size
     - 184 um by 324 um
   * - Extracted wiring capacitance, all nets
     - 2,675 fF
   * - of which between two signal nets
     - 186 fF
   * - Estimated wire loads that the layout replaces
     - about 114 fF

Almost all the wiring capacitance is now to the vss shields, for example
44 fF on sump and 55 fF on sumn (6 fF estimated), 84 fF on y1p (8 fF),
78 fF on the opamp node x of the P half (4 fF) and 69 fF on hold (3 fF in
olats_int1 and 5 fF in olats_lsh). Bench int1_ac on the extracted netlist
(`signoff sim signoff/olats.toml int1_ac`) gave:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - DC gain
     - Phase margin, integrate
     - Phase margin, reset
   * - tt
     - 58.5 dB
     - 75.5 deg
     - 65.2 deg
   * - ss_cold
     - 60.1 dB
     - 78.8 deg
     - 66.6 deg
   * - ff_hot
     - 56.0 dB
     - 71.7 deg
     - 60.0 deg

Before the shields the reset phase margin at ff_hot was 63.7 deg, and on the
schematic with estimated loads 67.7 deg, so the added ground capacitance
costs about 4 deg there. The extracted C_V and C_DELTA, with the coupling
from each emitter node to the switched bottom plates counted, are 60.90 fF
and 426.71 fF on node a and 60.93 fF and 426.65 fF on node b, an alpha of
7.007 and 7.002. Node a also couples 39 fF to node b through the TopMetal2
straps. The array was not changed by the shields, and these figures are the
same as before them.

Bench top at tt (`signoff sim signoff/olats.toml top --corner tt`, with the
extracted olats_int1) gave a density of 0.35938 against a model value
(mu_ref) of 0.35511, a density error of 0.0043, in 668 s of CPU. The other
corners of bench top were not run on the extracted netlist.

8.7 Offset charge from the reset-shift plates
---------------------------------------------

Bench top at tt with the first extraction gave a density of 0.242 against a
model value of 0.355, where the schematic gave 0.359. The differential
first-integrator step per cycle was -164.9 mV with a decision of 1 and
+53.5 mV with 0, against about -141 mV and +78 mV for C_I1 = 0.6 pF. About
14.5 fC of differential charge, the same for either decision, was integrated
every cycle on top of the signal.

A scratch deck held olats_int1 with the real olats_bias, olats_fe and
olats_ctrl, C_S2 as the only load on y1p and y1n, and the decisions 1, 0, 0
repeated for 15 cycles (tt, 27 C, about 55 s of CPU a run). The step was
taken at the end of each integrate phase, and the first three cycles were
discarded. The table below gives the mean steps for the schematic and for
copies of the extracted netlist with groups of Cw lines removed. The error is
the ratio of a step to the schematic's step, less one.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - olats_int1
     - Step, d = 1
     - Step, d = 0
     - Error, d = 1 / d = 0
   * - schematic
     - -140.42 mV
     - +77.18 mV
     - reference
   * - first extraction
     - -165.13 mV
     - +53.97 mV
     - +17.60 % / -30.07 %
   * - first extraction, couplings of cip, cin, sump and sumn removed
     - -164.04 mV
     - +55.52 mV
     - +16.82 % / -28.06 %
   * - first extraction, couplings among a, b and the plates removed
     - -164.28 mV
     - +53.45 mV
     - +16.99 % / -30.75 %
   * - first extraction, couplings of the level-shifter nets and hold removed
     - -143.30 mV
     - +75.27 mV
     - +2.05 % / -2.47 %
   * - first extraction, couplings of dp and dn removed (91 fF)
     - -129.88 mV
     - +88.82 mV
     - -7.51 % / +15.08 %
   * - first extraction, every Cw line removed
     - -140.43 mV
     - +77.18 mV
     - +0.01 % / +0.00 %
   * - shielded layout
     - -140.66 mV
     - +77.72 mV
     - +0.17 % / +0.70 %
   * - shielded layout, couplings among a, b and the plates removed
     - -139.80 mV
     - +77.20 mV
     - -0.44 % / +0.03 %

The reset-shift plates dp and dn swing the full supply every cycle and fall
in the integrate phase, while the CMFB far nodes fp and fn are joined to the
summing nodes. dn coupled 25.7 fF to fn and 20.7 fF to en, but dp only
8.1 fF to fp and 18.1 fF to ep, so about 18 fF times 1.2 V more charge left
sumn than sump each cycle. The remaining level-shifter couplings pulled about
7 fC the other way. That layout ran the Metal4 spines side by side on a
0.6 um pitch for up to 218 um, and the P and N nets met different neighbours
in the shared Metal3 channels. The shields below removed these couplings, so
they lay in those wires.

The tracks are now on a 1.2 um pitch with a vss line between and beside
them, every spine has a vss spine beside it, and the vss spine is the
outermost, so that its tracks and the shield lines tie every vss spine. The
couplings between signal nets fell from 762 fF to 186 fF in all, and the
largest outside the sampling array is 3.3 fF (bp to tp). The fault of dp and
dn is gone (dn to fn is 0.54 fF, dp to fp 0.45 fF).

The shielded layout integrates the schematic's charge within 0.17 % with a
decision of 1 and 0.70 % with 0. The rest comes from the coupling of each
emitter node to its own switched bottom plates, about 0.6 fF a unit (a to
bda 4.17 fF over seven units, a to bva 0.60 fF), which the extraction finds
at the edge of every MIM unit, less 1.27 fF to the other node's plates. It
scales C_V and C_DELTA alike, so alpha is kept. The capacitor readout of the
model (olats.netlist) counts these couplings, adding those to a node's own
plates and subtracting those to plates that reach the other summing node.
That rule gives a C_DELTA 0.68 % above the drawn value, against +1.28 % if
every coupling were added, and the deck measured +0.70 % on the step with a
decision of 0, so the rule stands.

The P and N halves are not mirror images. The N nets' spines lie further out
than the P nets', so their wiring capacitance is larger (bn 190 fF against
bp 124 fF, sumn 55 fF against sump 44 fF, cin 74 fF against cip 69 fF). Its
share of the remaining step errors was not separated.

9. Model
========

olats/model.py steps both integrators once a clock cycle, in the timing of
the circuit. Cycle n opens at a rising clk edge, where the comparator strobes
the second integrator as phase 1 of the cycle before left it, and the
register takes that decision d[n] at the rising p1 edge. In phase 1 the first
integrator resets, and the second integrates C_S2 (V_R1 - y1) and C_DAC2 vdd
on the side that d[n] selects. In phase 2 the first integrator integrates the
front-end charge of d[n], and the second resets. A decision therefore reaches
the second integrator one cycle after its strobe and the front end two
cycles after it. The top waveforms at tt and ss_cold bear this out. The
first-integrator step of every counted cycle belongs to the decision of that
cycle, and every decision equals the sign of the second integrator's output
at the end of the phase 1 before it (smallest output 0.39 mV at tt and
1.3 mV at ss_cold).

9.1 Equations
-------------

All voltages are differential. y1 is the first integrator's output at the
end of phase 2 and y2 the second's at the end of phase 1. With a finite gain
A, a summing node sits at -y/A, and charge conservation on it over one
integrate phase gives the share of a sampled charge that reaches the
integrating capacitor and the share of the held output that is kept::

   share = 1 / (1 + 1/A + (C_S + C_rest) / (C_I A)),   keep = (1 + 1/A) share

C_S is the capacitance sampled in that phase (C_V or C_DELTA for the first
integrator, C_S2 + C_DAC2 for the second) and C_rest the rest of the summing
node. Then::

   q(d)   = share(d) (1 - s) q_ideal(d) - C_S(d) v_os + Q_loss
   y1[n]  = keep(d) y1[n-1] - q(d) / C_I1
   V_R1   = k y1[n-1] + c
   y2[n]  = keep2 y2[n-1] - share2 (C_S2 (V_R1 - y1[n-1]) + C_DAC2 vdd (2d - 1)) / C_I2
            + o2 - m (2 d[n-1] - 1)
   d[n+1] = 1 if y2[n] > threshold

where q_ideal(1) = C_V,A VBE_A + C_V,B VBE_B and q_ideal(0) =
-(C_DELTA,A ΔVBE_A + C_DELTA,B ΔVBE_B). s, v_os, Q_loss, k, c, o2 and m are
the fields settling_int1, offset_int1_v, loss_int1_c, reset_gain_int1,
reset_offset_int1_v, offset_int2_v and memory_int2_v. Noise enters each cycle as a seeded
Gaussian step of the rms that noise_int1_v, noise_int2_v and
noise_comparator_v give, all zero in bench top. balance(q1, q0) is the
density at which the two charges cancel. Bench trim and bench alpha take
their density from it.

9.2 Parameters
--------------

Bench top finds the parameters at its own corner before its transient, and
writes them to model.json in its run folder with the start state, the
inputs and both bitstreams. The table below gives their sources.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Parameter
     - Meaning
     - Source
   * - c_v_a, c_v_b, c_delta_a, c_delta_b, c_i1
     - sampling and integrating capacitors of the first integrator
     - netlist, with the extracted couplings (section 8.7)
   * - c_s2, c_i2, c_dac2, c_sum_int2
     - second-integrator capacitors and its CMFB capacitance
     - netlist
   * - gain_int1, gain_int2
     - opamp DC gain of each integrator
     - benches/model_gain.sp, AC at 10 Hz in the configurations of
       int1_ac and int2_ac
   * - settling_int1
     - share of the step still missing at the end of phase 2
     - block run, geometric extrapolation of the last 200 ns of each phase 2
   * - c_sum_int1, offset_int1_v, loss_int1_c
     - rest of the first summing node (from the leak of the held output),
       offset sampled onto the bottom plates, charge a cycle common to both
       decisions
     - block run, fitted to the measured steps of all counted cycles
   * - reset_gain_int1, reset_offset_int1_v
     - reset level of the first integrator against its held output
     - block run, last six cycles
   * - offset_int2_v, memory_int2_v
     - step of the second integrator that its inputs do not explain, and
       its step against the decision of the cycle before
     - block run, last six cycles
   * - threshold_v
     - second-integrator output at which the decision turns
     - block run, where the second integrator's reset level equals its
       output; the latch is taken as balanced

The block run (benches/model_int.sp) is the deck of bench trim with the real
olats_int2 and olats_cmp as the load of the first integrator and the
decisions forced. It runs the four wake cycles of bench trim and ten counted
cycles. With the loop open, any difference between the forced decisions and
the loop's own drives the second integrator off, so a run of the wake alone
comes first, and the counted decisions are those of an ideal loop started
from the state in which it leaves both integrators. The bench checks that
the comparator's decisions follow the sign of the second integrator.

9.3 Agreement
-------------

The model starts from the transistors' state before the first counted cycle
(y1, y2, the decision held and the one before) and takes the VBE and ΔVBE
of the same run. Bench top prints model_density_difference, the 128-cycle
densities of both apart, and beside it model_density, model_mu (balance of
the model's charges), model_density_long (16384 model cycles),
model_same_bits (cycles until the first bit that differs),
model_int1_end_difference_mv, model_step_int1_mv and model_step_int2_mv (the
largest error of one model cycle started from the transistors' state with
their decision), model_span_limit and the parameters.

With the same start and the same charges, two bitstreams can differ in
density only by the difference of their end states over 128 (q1 - q0).
model_span_limit is the span of the first integrator's output over the
count divided by that, which bounds the difference once the bits part.

The figures of the present bench are given in the table below. They come
from `signoff sim signoff/olats.toml top --corner CORNER`, one corner a
run, with the extracted first integrator. The densities are from the
transistors and from the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Density, transistors (density)
     - 0.3594
     - 0.2656
     - 0.4297
   * - Density, model (model_density)
     - 0.3594
     - 0.2734
     - 0.4297
   * - Difference (model_density_difference), at most 0.02
     - 0
     - 0.0078
     - 0
   * - Bits equal from the start (model_same_bits)
     - 64
     - 17
     - 60
   * - Balance of the model's charges (model_mu)
     - 0.3564
     - 0.2757
     - 0.4268
   * - Model density over 16384 cycles (model_density_long)
     - 0.3572
     - 0.2766
     - 0.4274
   * - Span limit (model_span_limit)
     - 0.0135
     - 0.0170
     - 0.0126
   * - One-cycle error, first integrator (model_step_int1_mv)
     - 0.10 mV
     - 0.15 mV
     - 0.10 mV
   * - One-cycle error, second integrator (model_step_int2_mv)
     - 0.90 mV
     - 5.87 mV
     - 0.43 mV
   * - Opamp DC gain, first and second integrator
     - 58.5 dB, 58.4 dB
     - 60.1 dB, 60.1 dB
     - 56.0 dB, 55.8 dB
   * - Rest of the first summing node (c_sum_int1)
     - 1003 fF
     - 1257 fF
     - 845 fF
   * - Settling (settling_int1)
     - -1.7 ppm
     - -1.5 ppm
     - -34 ppm
   * - Summing-node offset (offset_int1_v)
     - -0.84 mV
     - -1.24 mV
     - -0.36 mV
   * - Charge common to both decisions (loss_int1_c)
     - -0.44 fC
     - -0.55 fC
     - -0.36 fC
   * - Reset gain and offset, first integrator
     - 0.302, 2.48 mV
     - 0.235, 1.46 mV
     - 0.311, 3.32 mV
   * - Memory and threshold, second integrator
     - 0.64 mV, -0.08 mV
     - 0.41 mV, -1.24 mV
     - 0.56 mV, -0.01 mV
   * - CPU time of the block runs (model_cpu_s)
     - 123 s
     - 118 s
     - 109 s
   * - CPU time of the bench (cpu_s)
     - 895 s
     - 1338 s (one repeat)
     - 932 s

9.4 Failures and fixes
----------------------

9.4.1 Reset level taken with C_S2 to ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut took its block run from the deck of bench trim, where C_S2 to
ground stands for the second integrator. There C_S2 loads the output in
the window before reset, while in the macro its bottom plate floats. The
reset offset came out 0.56 mV at tt against 2.13 mV in the top waveform, the
one-cycle error of the second integrator reached 2.26 mV, and the bits agreed
for 22 cycles. With the real olats_int2 and olats_cmp as the load the reset
offset is 2.48 mV, the error 0.90 mV and the bits agree for 64 cycles (tt).
The block run then took about 93 s of CPU in place of 56 s.

9.4.2 Second integrator drifted in the open loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fixed counted pattern of density 0.4 lies above the balance at ss_cold
(0.27), so the first integrator's output fell through the block run and the
open second integrator ran to -0.54 V. The reset offset was fitted as
5.8 mV and the threshold as 5.8 mV, against 1.1 mV and 0 in the top
waveform. Decisions of an ideal loop at the corner's balance, started from a
fixed guess of the state after the wake, still left it at -0.09 to
-0.22 V. Started from the state that a run of the wake alone measures, the
loop keeps it within ±40 mV. That run adds 15 to 25 s of CPU, and the block
runs of bench top now take 109 to 123 s at the three corners.

9.4.3 Reset gain follows the output common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The outputs of both integrators start near ground after the wake, and their
common mode settles over about 20 cycles (time constant about 8 cycles). At
ss_cold the first integrator's reset gain moves with it: the top waveform
gives 0.244 over its first ten counted cycles (common mode 0.45 V) and 0.281
once settled (0.518 V), and the block run, whose last cycles reach 0.45 to
0.49 V, gives 0.235. The second integrator's one-cycle error at ss_cold
(5.9 mV) comes mostly from this, and its threshold comes out -1.24 mV where
the top waveform shows none. An initial condition at mid-supply on the
outputs did not move the common mode (0.129 V at the end of the first cycle
with and without it). A block run long enough for the common mode to settle
would take about 20 more cycles, about 150 s of CPU at ss_cold, so it is not
made. Once the bits part, the difference is bounded by model_span_limit in
any case.

9.4.4 Memory of the second integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second integrator's step carries a term against the decision of the
cycle before, 0.64, 0.41 and 0.56 mV at tt, ss_cold and ff_hot (block run). The
top waveforms show it too, 0.45 mV at tt and 0.53 mV at ff_hot. Its cause in
olats_int2 was not found. The model fits it as memory_int2_v.

9.4.5 Leak of the held output follows the decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A known answer of the tests took the closed-loop density with a finite gain
as the balance of the transferred charges (0.4971 at A = 50). The model gave
0.4985, because the held output before a decision of 1 is on average 68 mV
above zero and before a 0 the same below, so the leak of the held output adds
a charge of its own to each decision. The tests now take the balance and a
single step as known answers. In the circuit the same effect puts the
model's long-run density 0.0008 above the balance of its charges at tt
(model_density_long against model_mu).

9.5 Offset-compensated first integrator
---------------------------------------

The selected sampling plate and the CMFB far nodes of the first integrator
join its summing nodes late in reset (compensation window c1). The charge
that the sampling capacitor delivers in phase 2 is then::

   C_S [(V_2 - V_S2) - (V_1 - V_S1)]

with V_1 and V_2 its top plate and V_S1 and V_S2 the summing node at the
ends of reset and of phase 2. The rest of the summing node takes the same
difference. With a finite gain A the summing node ends reset at -V_R1/A and
phase 2 at -y1/A, so the model now adds to each step the return of the reset
level::

   y1[n] = keep(d) y1[n-1] - q(d) / C_I1 + r(d) V_R1,   r(d) = share(d) (C_S(d) + C_rest) / (A C_I1)

The term in y1[n-1] joins keep, and the term in reset_offset_int1_v joins
q(d). The opamp's offset cancels, so offset_int1_v is now the step of the
summing node from the end of reset to the end of phase 2 that the gain does
not explain. The fit of the block run takes the measured reset level of each
cycle in the same way.

The block run (benches/model_int.sp) holds the real olats_ctrl and so its
c1. benches/model_gain.sp holds fixed phases, and it now holds c1 high in
both of its configurations, as at the end of reset, with C_V and the CMFB
far nodes on the first summing nodes.

9.6 Capacitors at the corner
----------------------------

The model read every cap_cmim at the kit's typical area and perimeter
capacitance, while ss_cold and ff_hot simulate the kit's capacitor corners.
benches/model_cap.sp now measures a 10 um and a 40 um square under the
corner's own header, at 1 MHz, and the two give the area and perimeter
capacitance. The model's capacitors and those of bench noise take them. The
extracted couplings keep their values. The table below gives the law that
bench noise read (`signoff sim signoff/olats.toml noise --corner CORNER`).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Area capacitance (cmim_area_ff_um2)
     - 1.500 fF/um²
     - 1.650 fF/um²
     - 1.350 fF/um²
   * - Perimeter capacitance (cmim_perimeter_af_um)
     - 40.0 aF/um
     - 40.0 aF/um
     - 40.0 aF/um
   * - C_I1 of the model
     - 603 fF
     - 663 fF
     - 543 fF

The perimeter term and the extracted couplings do not scale with the
corner, so the ratio C_V/C_I1 moves by about -0.7 % at ss_cold against the
typical law. Bench trim took its capacitor ratios from the typical law until
it was found to miss the same corner shift. It now measures the law under
its own header too, and its gain at tt without mismatch stayed at 850.17 C
(typical_gain_error_pct 4e-6 % in the clean-clone CI run of revision
b6ce627).

9.7 Settling fit
----------------

settling_int1 extrapolates the last two 100 ns increments of each phase 2 as
a geometric series. It returned exactly zero when the increments turned
(a ringing output) and zero or about 4e12 for a slewing one, whose ratio
lies at or near 1. It now fails when the last increment exceeds 1 % of the
step and when the ratio lies outside 0 to 1.

The first cut of that check failed bench noise at ss_cold ('the last
increments of a phase 2 are in the ratio -0.231'). In that block run the
step of decision 1 (-157 mV) settles within a microvolt and then drifts back
at about 0.1 uV in 50 ns, so the last two increments were -0.61 uV and
+0.14 uV. A tail that turns below 10 ppm of the step is now taken as settled,
and its last increment over the step is the figure (-0.4 to -8.6 ppm in that
run). A tail that turns above it still fails.

9.8 Agreement with the compensation
-----------------------------------

Bench top at tt (`signoff sim signoff/olats.toml top --corner tt`, extracted
first integrator) gave the figures below with the compensated circuit and
the model of sections 9.5 to 9.7. ss_cold and ff_hot were not run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - Density, transistors and model
     - 0.3594, 0.3594
   * - Difference (model_density_difference), at most 0.02
     - 0
   * - Bits equal from the start (model_same_bits)
     - 48
   * - Balance of the model's charges, model density over 16384 cycles
     - 0.3558, 0.3564
   * - Span limit (model_span_limit)
     - 0.0127
   * - One-cycle error, first and second integrator
     - 0.144 mV, 0.728 mV
   * - Rest of the first summing node (c_sum_int1)
     - 1159 fF
   * - Settling (settling_int1)
     - -1.7 ppm
   * - Summing-node step (offset_int1_v)
     - -0.68 mV
   * - Charge common to both decisions (loss_int1_c)
     - -0.31 fC
   * - Reset gain and offset, first integrator
     - 0.306, 2.68 mV
   * - CPU time of the block runs and of the bench
     - 146 s, 1169 s

c_sum_int1 is fitted to the leak of the held output. Once the return of the
reset level takes its part of that leak, the same leak needs a summing node
1/(1 - k) larger (k the reset gain), so the fit now reads 1159 fF against
779 fF from the same compensated circuit before these model changes (bench
noise at tt). Both lie well above the 539 fF beside C_V that .noise gives
(section 10.3), so the held output leaks by more than its finite gain
explains. The cause was not looked for. The fit reproduces the measured
steps whatever it is. The bench's CPU time rose from 895 s (section 9.3) to
1169 s, of which 23 s are the block runs and the rest the transient of the
compensated macro.

10. Noise
=========

Bench noise (olats/noise_bench.py) estimates the resolution. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
bench runs .noise at the operating points of each phase, adds kT/C from the
netlist, forms the noise that a cycle adds to the first integrator, and lets
the model run 64 conversions with it. Every noise figure that it prints is
such an estimate. The bench simulates olats_bias, olats_fe, the extracted
olats_int1 and, for the model's block runs, olats_int2, olats_cmp and
olats_ctrl (schematics) through the netlist that signoff gives, with the
default sparse solver.

10.1 Noise a cycle
------------------

Three decks are run at each corner. benches/noise_devices.sp feeds one
rppd, one NMOS and one PMOS unit diode and the npn13G2 diode from current
sources and checks that each makes its textbook noise. benches/noise_fe.sp
holds olats_bias and olats_fe, with the eight sampling units of olats_int1
on each node, in three states (both nodes at eight units, A at one and B at
eight, A at eight and B at one). benches/noise_int1.sp holds the first
integrator at the operating points of bench int1_ac, with the loop closed at
the opamp outputs and olats_int2 as load, in the integrate phase with C_V
and with C_DELTA on the summing nodes and in the reset phase. Its 1 Gohm
servo resistors are noiseless (noisy=0), because their current noise would
integrate on C_I1. Noiseless probes give the differential voltage across
both C_I1 and the differential summing node.

Each figure is a differential voltage across C_I1, added to the first
integrator's state once a cycle, which is the model's noise_int1_v. A
spectrum becomes a variance a cycle by weighting it with the sinc² response
of the conversion, scaled so that white noise a cycle counts once, up to
half the clock. Above half the clock the spectrum folds onto the cycle
sequence and counts in full. Flicker noise is integrated from 1 Hz. The
parts are given in the table below, with C_s the sampling capacitor of the
decision (C_V or C_DELTA).

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Part
     - Spectrum or value
     - Scale to C_I1
   * - kT/C
     - 2 kT C_s, the ground switches of both bottom plates opening at the
       end of phase 1
     - 1 / C_I1²
   * - Front end
     - decision 1: sum of both nodes at eight units, so that the bias noise
       that both carry adds; decision 0: difference of the nodes in each
       phase
     - C_s / C_I1
   * - Opamp, below 128 kHz
     - summing node, integrate phase
     - (C_s + C_CMFB) / C_I1
   * - Integrate phase, above 128 kHz
     - across C_I1 (opamp, switches, the C_I1 switch)
     - 1
   * - Reset phase, above 128 kHz
     - summing node, reset phase
     - (C_other - C_s - C_CMFB) / C_I1

Below an eighth of the clock the summing node holds the same noise at the
end of reset and at the end of the next integrate phase. Its charge on the
summing node's own capacitance then returns, and only the capacitors that
start each integrate phase from ground keep it: the sampling capacitor and
the CMFB far node (fp, fn), which is grounded outside the integrate phase.
C_CMFB is the capacitance on fp and fn in the extracted netlist (about
0.35 pF). Above that frequency the end of each phase is taken as a new
sample. C_other, all the capacitance on the summing node in phase 2 but
C_I1, is the ratio of the spectrum across C_I1 to the summing-node spectrum
from 300 kHz to 3 MHz, where the loop holds and the servo has no effect.
Below about 30 kHz the servo shapes the spectrum across C_I1, so the low
band is taken from the summing node alone. At ff_hot that spectrum also
rises below 100 kHz with the shot noise of about 5 nA of leakage into the
summing node. Its charge over a cycle is about 70 uV on C_I1, under 1 % of
the variance, and only its part above 128 kHz is counted.

The variances of both decisions are mixed at the charge-balance density of
the corner. noise_int2_v is the kT/C of C_S2 and C_DAC2, twice a cycle on
both sides. The second opamp and the comparator are not simulated, because
the first integrator shapes their noise.

The model takes its parameters from its own block runs at the corner
(olats/model_runs.py), and VBE and ΔVBE from the operating points of the
front-end deck. It runs 65 windows of 1024 cycles back to back from seed 1,
drops the first, and decimates each with the sinc² weights of
olats/decimation.py. The typical gain of olats/typical.py turns densities
into temperatures, and the resolution is their standard deviation. The same run with no noise gives
the quantisation figure. The figure of merit takes the 106.7 uW of bench
top at tt (extracted first integrator) as its power, because the bench
simulates no whole macro.

10.2 Device checks
------------------

The single-device deck gave the ratios below at tt (`signoff sim
signoff/olats.toml noise --corner tt`). The bench fails outside the bounds.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device, ratio
     - tt
     - Bound
   * - rppd, current noise over 4kT/R
     - 1.000
     - 0.9 to 1.1
   * - NMOS diode, channel noise over 4kT gm
     - 0.76
     - 0.3 to 3
   * - PMOS diode, channel noise over 4kT gm
     - 1.50
     - 0.3 to 3
   * - npn13G2 diode at 16 uA, current noise over 2qI
     - 1.04
     - 0.5 to 2

10.3 Results
------------

Bench noise gave the figures below (`signoff sim signoff/olats.toml noise
--corner CORNER`, one corner a run, extracted first integrator, schematic
front end and bias). The parts are rms over both decisions.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - kT/C, C_V / C_DELTA / C_I1 (one capacitor)
     - 261 / 99 / 83 uV
     - 230 / 87 / 73 uV
     - 285 / 108 / 91 uV
   * - kT/C part a cycle
     - 82 uV
     - 76 uV
     - 86 uV
   * - Front-end part
     - 147 uV
     - 134 uV
     - 157 uV
   * - Opamp part below 128 kHz
     - 1573 uV
     - 1453 uV
     - 1570 uV
   * - Integrate phase above 128 kHz
     - 293 uV
     - 246 uV
     - 339 uV
   * - Reset phase above 128 kHz
     - 169 uV
     - 134 uV
     - 221 uV
   * - noise_int1_v
     - 1.618 mV
     - 1.488 mV
     - 1.632 mV
   * - noise_int2_v
     - 0.152 mV
     - 0.134 mV
     - 0.166 mV
   * - Resolution (row limit 0.1 C rms)
     - 0.205 C
     - 0.191 C
     - 0.204 C
   * - Quantisation alone
     - 0.0023 C
     - 0.0040 C
     - 0.0025 C
   * - Energy figure of merit
     - 4.5 nJ·K²
     - 3.9 nJ·K²
     - 4.4 nJ·K²
   * - CPU time of the ngspice runs
     - 62 s
     - 60 s
     - 55 s

The model's block runs take most of the CPU time. The rest of the summing
node that the model fits to its block transient (c_sum_int1, 1026 fF at tt)
is about twice what the .noise ratio gives (C_other less C_V, 539 fF). The
bench scales the noise with its own figure and leaves the model's fit to
the model.

10.4 Resolution missed: first-integrator flicker noise
-------------------------------------------------------

The estimate misses the specification's 0.1 C rms at every corner. Almost
all of the noise is the flicker noise of the first integrator's opamp
halves. At 1 kHz each of the eight input-pair devices (four a half, split
for the common centroid) adds 0.19 uV/√Hz to the differential summing node
and each NMOS load 0.17 uV/√Hz (reset phase, tt). The opamp's
input-referred noise is 640 nV/√Hz at 1 kHz and 61 nV/√Hz at 1 MHz,
differential.

The integrator has no offset cancellation. Every integrate phase starts the
sampling capacitor and the CMFB far node from ground and ends them at the
summing node, so the slow noise of the summing node is integrated each
cycle with C_s + C_CMFB, like a signal. The sinc² conversion averages none of
it below about 500 Hz. At tt it is 1573 uV of the 1618 uV a cycle.

The figure depends on the lowest frequency counted. With flicker noise
counted from 16 Hz, the span of the 64 conversions, the same spectra give
about 0.157 C at tt, and without the CMFB far node's share about 0.123 C. Halving the flicker voltage, with four times the gate area
of the pair and the loads, would leave about 0.11 C by scaling the parts of
this run (not simulated). A fix must cancel the summing node's slow noise
between the phases, for example by taking the bottom plates of C_V and
C_DELTA and the CMFB far nodes to the summing node instead of ground while
the opamp is in its reset loop. That changes the architecture and the drawn
first integrator, needs a design review, and was not done. Wider input
pairs were tried (10.5).

10.5 Attempts with wider input pairs
------------------------------------

The flicker voltage of a PMOS pair falls with its gate area, and the part of
the NMOS loads' noise that reaches the input falls with the pair's gm. The
CMFB far nodes add their capacitance to the sampling capacitor's in the
charge that each cycle takes from the slow noise. The attempts below were
run on copies of the cells and the layout script with the extracted
olats_int1 (`signoff sim signoff/olats.toml noise --corner tt` and
`signoff sim signoff/olats.toml int1_ac --corner ff_hot`, one run each).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - Opamp noise at 1 kHz
     - Resolution, tt
     - Reset phase margin, ff_hot
   * - Present opamp, pair 8/1 um, loads 4/2 um
     - 640 nV/√Hz
     - 0.205 C
     - 60.0 deg
   * - 1. Pair 16/2 um
     - 439 nV/√Hz
     - 0.145 C
     - not run
   * - 2. Pair 32/4 um, loads 8/4 um
     - 230 nV/√Hz
     - 0.101 C
     - 37.1 deg
   * - 3. Pair 32/1 um
     - 354 nV/√Hz
     - 0.120 C
     - 48.9 deg
   * - 4. As 3, CMFB capacitors 5.7 um and 4.4 um, Miller capacitor 20 um
     - 354 nV/√Hz
     - 0.0999 C
     - 66.2 deg
   * - 5. As 4, pair 64/1 um in four 16 um fingers a device
     - 281 nV/√Hz
     - 0.086 C
     - 60.5 deg
   * - 6. Pair 128/1 um, CMFB capacitors as present, Miller capacitor 20 um
     - 237 nV/√Hz
     - 0.090 C
     - 52.6 deg

Larger loads (attempt 2) lower the mirror pole at d1 and cost the reset
phase margin. In attempt 5 the first drawing used 32 um fingers, which broke
the latch-up distance to the row's n-taps (LU.a), so each device was drawn
as four 16 um fingers in the order ABBAABBA, after which DRC and LVS passed
(`signoff run signoff/olats_int1.toml --only drc,lvs,pex`). With that block
the operating point of bench wake at ss_cold failed with 'timestep too
small' at a grounded npn13G2 and converged with itl1 2000, the change that
section 6.5 later took for the crossed corner. A wider pair at 1 um costs less margin, and its higher gm
divides the loads' noise too. Attempt 5 met the row at every corner (0.086,
0.078 and 0.089 C at tt, ss_cold and ff_hot), its block passed DRC and LVS,
and bench top, before it ran the model, met every row that it printed at
the three corners (density error 0.0043, 0.0013 and 0.0032). Bench trim at ff_hot then missed the two-point row. The
table below gives the two-point error of the first five samples (`signoff
sim signoff/olats.toml trim --corner ff_hot`).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Opamp
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Present
     - 0.32 C
     - 0.14 C
     - 0.35 C
     - 0.19 C
     - 0.24 C
   * - Attempt 5 (of 20 samples, 17 gave 2.56 C)
     - 0.52 C
     - 0.79 C
     - 0.98 C
     - 1.71 C
     - 2.37 C
   * - Attempt 6
     - 0.20 C
     - 1.12 C
     - 2.80 C
     - 1.99 C
     - not run
   * - Attempt 6, twelve wake cycles
     - 0.05 C
     - 1.20 C
     - 2.65 C
     - 1.47 C
     - 0.06 C

With the wide pairs the charge error of each decision moves by one to
three percent between -40 C and 85 C, against a fraction of a percent with
the present opamp, and the moves differ between samples. Twelve wake cycles
leave them in place, so the integrator's slow start is not their cause. A
gate current of the pair is 0.22 nA at ff_hot for a 64 um device, against
about 2 nA a side that the moves need, so gate leakage is not their cause
either. Their cause was not found. A wider pair trades the resolution row
against the two-point trim row, so the present opamp was kept. The
resolution row stayed open with 0.205 C as its worst figure (tt) until
the first integrator cancelled its offset (sections 10.7 and 10.8).

10.6 Planted fault
------------------

tests/faults/unit_sources_shrunk.patch draws every unit source of olats_fe
at a tenth of its width and length, at the same W/L, as if shrunk to save
area. The one-unit state then rests on a device of a hundredth of the gate
area, and ΔVBE carries its flicker noise. On a patched copy bench noise at
tt gave a resolution of 0.254 C against 0.205 C, with the front-end part at
1191 uV against 147 uV a cycle (`signoff sim signoff/olats.toml noise
--corner tt`). The resolution row misses on the clean design, so the fault
is held against the own row frontend_noise (front-end part at most 300 uV a
cycle, a seventh of the variance that 0.1 C allows at tt).

10.7 Noise of the compensated first integrator
----------------------------------------------

With the plates joined late in reset, the whole summing node (C_other, every
capacitance on it in phase 2 but C_I1) takes the difference of its voltages
at the ends of reset and of phase 2. Below 128 kHz both loops hold the
summing node at the opamp's input noise, so the summing-node spectrum of the
integrate phase is weighted by 4 sin²(πf·T/2), the transfer into a
difference of two values half a period apart, as well as by the sinc²
conversion, and scaled by (C_other/C_I1)². Above 128 kHz each end counts in
full as a sample of its own, which counts white noise twice. The kT/C of
the ground switches is no longer a part of its own, because the reset loop
takes its charge onto C_LS, which leaves the summing node when p1 falls, and
the thermal noise of the switches that are on at each end
is in the .noise spectra.

benches/noise_int1.sp now holds c1 high in both configurations, so the
reset configuration is that of the end of reset, with the selected plate and
the far nodes on the summing nodes. The parts are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Part
     - Spectrum
     - Scale to C_I1
   * - Front end
     - as in section 10.1
     - C_s / C_I1
   * - Opamp, below 128 kHz
     - summing node, integrate phase, weighted by 4 sin²(πf·T/2)
     - C_other / C_I1
   * - Integrate end, above 128 kHz
     - across C_I1 (probe q)
     - 1
   * - Reset end, above 128 kHz
     - charge that the summing nodes keep when p1 falls (probe kept)
     - 1 (a charge over C_I1)

The joined plates sit behind switches whose poles lie near 100 MHz, so the
charge that the summing node keeps at the end of reset is not C_other times
its voltage over the whole band. The probe kept takes it from the C_LS
plates instead. When p1 falls, the C_LS plate (bp, bn) leaves the summing
node, and the two together have no other way for charge to leave, so the
summing node keeps the negative of the charge on every capacitor from that
plate to a node outside the summing node, its joined plate and its far node.
olats/noise_bench.py writes that sum from the extracted netlist into the
deck, with the corner's cap_cmim law. The probes joined and both, the
selected plate and far-node charges behind their own switches, give the
same charge from the summing-node capacitance of the loop band and are
printed as a check (int1_reset_plates_uv).

10.8 Results with the compensation
----------------------------------

Bench noise gave the figures below (`signoff sim signoff/olats.toml noise
--corner CORNER`, one corner a run, extracted first integrator, schematic
front end, bias, second integrator, comparator and control). Every noise
figure is an estimate from .noise, and the parts are rms over both
decisions.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Front-end part (int1_front_end_uv)
     - 147 uV
     - 134 uV
     - 157 uV
   * - Opamp part below 128 kHz (int1_opamp_low_uv)
     - 1.4 uV
     - 1.2 uV
     - 1.5 uV
   * - Integrate end above 128 kHz
     - 293 uV
     - 246 uV
     - 339 uV
   * - Reset end above 128 kHz
     - 268 uV
     - 231 uV
     - 319 uV
   * - Reset end, check from the loop band (int1_reset_plates_uv)
     - 311 uV
     - 266 uV
     - 374 uV
   * - noise_int1_v, goal 500 uV
     - 423 uV
     - 363 uV
     - 492 uV
   * - noise_int2_v
     - 152 uV
     - 128 uV
     - 175 uV
   * - Gain of the reading (gain_c)
     - 840.8 C
     - 845.8 C
     - 838.4 C
   * - Resolution (row limit 0.1 C rms)
     - 0.053 C
     - 0.047 C
     - 0.061 C
   * - Quantisation alone
     - 0.0027 C
     - 0.0034 C
     - 0.0023 C
   * - CPU time of the bench (cpu_s)
     - 143 s
     - 135 s
     - 128 s

The integrate and reset ends are the opamp's white noise within its loop
bandwidth, counted at both ends. At tt most of each lies from 1 to 100 MHz
(for C_DELTA, 244 and 172 uV of the integrate end in the decades from 1 MHz
and from 10 MHz). The flicker noise that gave 1573 uV a cycle at tt in
section 10.3 is now 1.4 uV. ff_hot keeps 8 uV to the 500 uV goal. The
figure of merit is no longer printed by bench noise, which simulates no
whole macro.

10.9 Gain of the reading
------------------------

Bench noise converted densities to temperature with the typical gain of
olats/typical.py at every corner. It now runs the corner's own front-end
sweep without mismatch (benches/trim_sweep.sp, which the model's block runs
also need), takes the charge balance of the ideal charges with the corner's
capacitors, and uses the gain G of T = G μ + T0 through -40 C and 85 C. It
prints it as gain_c (840.8, 845.8 and 838.4 C at tt, ss_cold and ff_hot).

10.10 Reset end scaled by the loop-band capacitance
---------------------------------------------------

The first estimate of the compensated circuit took the reset end from the
summing-node capacitance of the loop band, with the joined plates behind
their switches (now int1_reset_plates_uv). It gave 452, 386 and 529 uV a
cycle at tt, ss_cold and ff_hot, which missed the 500 uV goal at ff_hot.
Scaling the whole band by C_other would have given 594, 537 and 672 uV
(int1_reset_full_band_uv). The spectra showed the cause. Of the 345 uV of
the reset end for C_DELTA at tt, 114 uV lay from 1 to 10 GHz, where the
summing node still carries about 5 nV/√Hz. That band was scaled by the
capacitance that the summing node shows in the loop band (239 fF beside the
joined plates, mostly the input pair's gate), which at those frequencies is
no longer all on the node. The charge taken from the leaving C_LS plates
needs no such capacitance and puts 30 uV in that band, and the estimate is
423, 363 and 492 uV.

10.11 Planted fault against the resolution
------------------------------------------

With the resolution row met at every corner, the planted fault
tests/faults/unit_sources_shrunk.patch (section 10.6) is held against that
row. The emitter nodes change
state between the two samples of each cycle, so the compensation of the
first integrator does not cancel their flicker noise. On a patched copy of
the project bench noise gave the figures below (`signoff sim
signoff/olats.toml noise --corner CORNER`, extracted first integrator).
frontend_noise stays an own row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, patched copy
     - tt
     - ss_cold
     - ff_hot
   * - Front-end part (clean design)
     - 1191 uV (147 uV)
     - 1228 uV (134 uV)
     - 1156 uV (157 uV)
   * - noise_int1_v
     - 1256 uV
     - 1274 uV
     - 1247 uV
   * - Resolution (clean design)
     - 0.159 C (0.053 C)
     - 0.165 C (0.047 C)
     - 0.156 C (0.061 C)

11. Decimator and flow
======================

The RTL of olats_decim (decimator description) met its cocotb bench in
Icarus without change. The note below is the one failure met in its
OpenROAD flow.

11.1 Clock root over its fanout limit
-------------------------------------

The first routed layout met both slack rows but broke a fanout limit. With
100 um between clock-tree buffers (CTS_BUF_DISTANCE), the H-tree over 58
flip-flops placed no buffer at its inner branch points, so the root buffer
drove all 16 leaf buffers against the Liberty limit of 8. This was seen in
the final report of the flow in `signoff sim signoff/olats.toml flow
--corner tt`. With 50 um the tree gains a level, and no clock buffer drives
more than 8 loads. The own row flow_electrical (slew, capacitance and
fanout violations of the routed block, at most 0) now guards this. The hold
slack at the fast corner went from 0.123 ns to 0.122 ns.

12. Offset compensation
=======================

The first integrator cancels the offset and slow noise of its opamp halves
by correlated double sampling. The selected sampling plate (C_V or C_DELTA
of each emitter) and the CMFB far nodes of olats_lsh are joined to the
summing nodes late in reset, once the emitter nodes have stepped, and stay
there to the end of the integrate phase. Each plate then delivers its charge
against the summing-node voltage at the ends of both phases, so the offset
drops out. The second integrator samples plainly.

12.1 Compensation window
------------------------

olats_ctrl makes the window c1 and its complement c1_n. A timing capacitor
(1.5 pF cap_cmim, 32 um square) is charged from p1 through a 440 um rppd of
0.5 um width, about 230 kohm, and an NMOS empties it while p1 is low, so
every phase 1 starts the delay from ground. An inverter and a NAND with the
hold-delayed clock a give cw, which rises at the crossing and falls when
phase 2 ends. c1 is cw and its delayed copy, and c1_n is the complement of
their OR, so c1 lies inside the wider window of c1_n. The nets are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - Logic
     - Drives
   * - c1, c1_n
     - cw AND cwd, NOR of cw and cwd
     - fj, fj_n of the first integrator's olats_lsh (CMFB far nodes)
   * - s1v, s1d
     - dq AND c1, dq_n AND c1
     - summing-node switches of C_V and C_DELTA
   * - g1v, g1d
     - dq_n OR c1_n, dq OR c1_n
     - ground switches of C_V and C_DELTA

While c1 is low every plate and far node is grounded, so the emitter step
at the start of reset and the CMFB reference edge reach ground and not the
reset loop. The plate that is not selected stays grounded all cycle. c1 is
high in power-down, because the phases rest in phase 2 there.

12.2 Timing
-----------

c1 must rise after the emitter step and the CMFB reference edge, and early
enough that the reset loop settles the join before phase 1 ends. Bench ctrl
(schematic olats_ctrl, ten counted cycles) measures the window from the
mid-supply crossings of the nets. Break before make is the shortest time
between a ground switch's gate falling and its summing-node switch's gate
rising at the c1 rise, or the reverse at the c1 fall, for the selected
plate and for c1_n against c1. The figures are given in the table below
(`signoff sim signoff/olats.toml ctrl --corner C`).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - c1 delay after the rising p1 edge, shortest (c1_delay_min_ns)
     - 250.0 ns
     - 301.4 ns
     - 202.6 ns
   * - c1 delay, longest (c1_delay_ns)
     - 250.0 ns
     - 301.4 ns
     - 202.6 ns
   * - c1 rise to the end of phase 1, shortest (c1_margin_ns)
     - 234.1 ns
     - 180.7 ns
     - 282.3 ns
   * - Break before make, shortest (c1_bbm_ns)
     - 0.41 ns
     - 0.54 ns
     - 0.35 ns

The lower bound of the delay was taken from 20 us runs of the top deck at
ss_cold and ff_hot (benches/top.sp with the stop time cut to 20 us and c1,
ep, en and fp saved, on the header, cells and extraction of the bench top
run at that corner). The table below gives the latest time after the rising
p1 edge, over the eleven phases 1 from 8 us, at which each node still
differed from its value 1 ns before the c1 rise by more than the tolerance.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Node
     - ss_cold, 1 mV
     - ss_cold, 0.1 mV
     - ff_hot, 1 mV
     - ff_hot, 0.1 mV
   * - Emitter nodes a and b (steps of 42 to 784 mV)
     - 78 ns
     - 205 ns
     - 34 ns
     - 136 ns
   * - CMFB reference nodes ep and en (a 1.09 V edge at ss_cold)
     - 25 ns
     - 300 ns
     - 25 ns
     - 30 ns
   * - c1 rise
     - 301 ns
     - 301 ns
     - 203 ns
     - 203 ns

At ss_cold the reference nodes stay within 0.1 mV of ground from 82 ns on,
and move again in the last 1.5 ns before c1 as the far-node ground switches
open. The emitters' settling below 1 mV is their normal settling, sampled
at the end of phase 1 whether the plate is joined or not. The join itself
moves each emitter node by 1.2 to 2.1 mV through its plate, so settling is
measured against the value before the join. The own row
c1_delay (at least 100 ns) keeps c1 behind both edges, c1_margin (at least
150 ns) keeps the settling time of the join, and c1_break_before_make (at
least 0.1 ns) keeps every plate from seeing ground and summing node at once.
The first-cut RC met all three rows at every corner and was kept.

12.3 Reset loop with the capacitors joined
------------------------------------------

For the last part of each reset the joined far nodes feed both outputs back
into each summing node, which couples the two halves. Bench int1_ac
therefore measures the reset configuration three ways: unjoined (c1 low,
far nodes and plates grounded, P half opened at o1p), and joined with both
outputs opened at once by Tian's method, with opposite injections for the
differential loop and equal ones for the common-mode loop. Each joined loop
is run with C_V and with C_DELTA selected. pm_reset_deg is the worst of the
five, and the integrate configuration is measured as before (c1 high, C_V
selected, P half opened). The figures below are from the extracted
olats_int1 with the schematic olats_int2 as its load
(`signoff sim signoff/olats.toml int1_ac --corner C`).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DC gain (dc_gain_db)
     - 58.53 dB
     - 60.15 dB
     - 55.98 dB
   * - Phase margin, integrate (pm_integrate_deg)
     - 75.6 deg
     - 78.9 deg
     - 71.8 deg
   * - Unity-gain frequency, integrate
     - 8.29 MHz
     - 7.20 MHz
     - 9.84 MHz
   * - Phase margin, reset unjoined
     - 65.3 deg
     - 66.7 deg
     - 60.1 deg
   * - Phase margin, reset joined, differential (C_V, C_DELTA)
     - 63.7, 64.1 deg
     - 64.7, 64.8 deg
     - 58.6, 59.1 deg
   * - Phase margin, reset joined, common mode (C_V, C_DELTA)
     - 65.7, 65.5 deg
     - 67.3, 66.7 deg
     - 60.4, 60.2 deg
   * - pm_reset_deg (worst) and its unity-gain frequency
     - 63.7 deg, 4.84 MHz
     - 64.7 deg, 4.30 MHz
     - 58.6 deg, 6.03 MHz

The worst reset loop is the differential one with C_V joined, at ff_hot,
3.6 deg above the 55 deg row. The common-mode loop has the higher loop gain
(6.86 MHz against 6.03 MHz at ff_hot, C_V joined), but its margin lies
1.7 to 2.0 deg above the differential one at every corner. In the
differential loop the far-node capacitors add load at the summing node
while their feedback from the two outputs cancels. A one-half break at ff_hot with the
capacitors joined, run once on a copy of the deck, gave 60.9 deg (C_V) and
61.1 deg (C_DELTA), between the two loops, so a one-half break does not
show the worst case. The same bench in the olats_int1 configuration
(`signoff sim signoff/olats_int1.toml int1_ac --corner ff_hot`) gave the
same figures, and its row int1_dc_gain_drawn (55.98 dB) is met.

Before the change of the bench, its one-half break on the present
extraction gave 55.98 dB, 71.8 deg integrate and 60.1 deg reset at ff_hot,
against 71.69 deg and 60.02 deg in the clean-clone CI run of revision
493e83e, before the new nets were drawn (OLATS datasheet, row table). The
integrate figures are unchanged by the new bench.

12.4 Whole circuit
------------------

Bench top ran on the compensated circuit at ss_cold and ff_hot
(`signoff sim signoff/olats.toml top --corner C`, extracted olats_int1, the
other cells as schematics). Every row of the bench was met, with the figures
in the table below. The model difference is printed as measured.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - ss_cold
     - ff_hot
   * - Density error (function rows, at most 0.02)
     - 0.0091
     - 0.0046
   * - Density, reference density
     - 0.2656, 0.2747
     - 0.4297, 0.4251
   * - Lowest summing node, first and second integrator (at least -50 mV)
     - -26.8 mV, -13.3 mV
     - -21.2 mV, -16.6 mV
   * - Reset headroom, first and second integrator (at least 0.06)
     - 0.181, 0.191
     - 0.181, 0.176
   * - First-integrator output common mode at the end of phase 2, lowest
       and highest
     - 0.402 V, 0.526 V
     - 0.485 V, 0.667 V
   * - Wake with the clock running (at most 5 us)
     - 0.96 us
     - 0.96 us
   * - Active power (at most 250 uW)
     - 67.7 uW
     - 178.8 uW
   * - Model density difference (at most 0.02)
     - 0
     - 0
   * - CPU time, whole bench and model block runs
     - 1130 s, 137 s
     - 1085 s, 133 s
   * - Repeated runs, macro and model
     - 0, 0
     - 0, 0

The output common mode is lowest in the first counted cycles. At ff_hot it
rises from 0.485 V at the first counted phase-2 end to 0.667 V
(vdd/2 is 0.66 V), where it stays for the second half of the count, and the
outputs lie between 0.40 and 0.76 V. The plan gives the common mode as
vdd/2 and the swing per side, but no tolerance on the common mode, so no
row holds it. Bench wake and bench pd were run once at each of the two
corners and met their rows: wake 1.34 us at ss_cold (0.98 us at 1.32 V)
and 1.08 us at ff_hot, power-down current 0.00026 uA at ss_cold
(0.00049 uA at 1.32 V) and 0.123 uA at ff_hot.

12.5 Failures and fixes
-----------------------

12.5.1 Decode table read at the c1 edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench ctrl checked its decode table mid phase 1, 244 ns after the clock
edge. The selects now follow c1, which rises 203 ns after the rising p1
edge at ff_hot and 250 ns at tt. That point lies after c1 at ff_hot and
about 15 ns before it at tt, and no single table is right there at every
corner. The table is now checked 60 ns into phase 1 (before c1), 60 ns
before the end of phase 1 (after c1) and mid phase 2, with c1 and c1_n
among its nets. On a copy of the deck at tt, cut to two checked
cycles, with s1v and s1d swapped at the block, the table gave four errors
and the window figures failed.

12.5.2 Reset margin taken on one half with nothing joined
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bench int1_ac opened only the P half and held c1 low in its reset
configuration, so the figure missed the joined capacitors and the coupling
of the two halves through the far nodes (design review, offset
compensation, C3). It gave 60.1 deg at ff_hot. The bench now takes the
worst of the unjoined loop and the joined differential and common-mode
loops with either plate selected (12.3). The joined differential loop is
the worst, 58.6 deg at ff_hot, and the row int1_phase_margin_reset (at
least 55 deg) is met at every corner, so the circuit was not changed.

12.5.3 Datasheet source of a bench in both configurations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet generator takes each row's source from the netlist that its
bench simulated, and fails when two runs of one bench disagree. Bench
int1_ac runs in signoff/olats.toml and in signoff/olats_int1.toml, and the
netlist of the drawn configuration holds only the extracted olats_int1,
because the deck writes olats_bias and olats_int2 into itself. The generator
read that run as "extracted layout" and the other as "extracted olats_int1,
other blocks schematic", and stopped on the clean-clone CI run of revision
b6ce627. It now counts the subcircuits written into the deck as schematic,
so both runs read "extracted olats_int1, other blocks schematic", which is
what they simulate.

12.6 CPU time of bench top
--------------------------

The compensated circuit made bench top slower at tt and ff_hot. The table
below gives its CPU time in the clean-clone CI runs of revisions 387befb
(before the compensation) and b6ce627 (with it), extracted first
integrator in both.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - Revision 387befb
     - 910 s
     - 1331 s (one repeated run)
     - 903 s
   * - Revision b6ce627
     - 1092 s
     - 1066 s (no repeated run)
     - 1024 s

The model's block runs took 121 to 141 s in both, so the growth lies in the
transient of the macro. c1 adds two edges a cycle, and the sampling plates
and far nodes now switch at those edges instead of at the phase edges, so
each cycle has more events at which the time step is cut. This cause is
inferred and was not measured. Every corner is still over the 15 minute
aim, and the time is not mended here.

13. Real loads, the redrawn first integrator and CI time
========================================================

13.1 Opamp drain steps on vbp
-----------------------------

Benches fe_tran and startup loaded vbp with 24 and 40 stand-in units whose
drains sat still, and ibp with 20 units that the macro does not have. With
the macro's own loads on vbp (the 18 front-end units and the 30 units of
the four opamp halves, each opamp drain driven through about the impedance
of its node by its waveform in the macro at tt), the emitter-node error at
the phase end rose to 36.4 uV at tt, 23.3 uV at ss_cold and 51.1 uV at
ff_hot against the 20 uV of own row frontend_settling (bench fe_tran,
schematic, `signoff sim` one corner a run). At every phase edge the four
opamp outputs step by 0.3 to 0.5 V and the tails by about 40 mV. Through
the gate-drain capacitance of the eight opamp sources this lifted vbp by
about 5 mV, which recovered with a tail of about 200 ns and was still 0.1 to
0.3 mV off at the phase end. The tt run of the macro showed the same bump on
its own vbp. A larger capacitor on vbp made the residual worse, because the
recovery was already shorter than the phase.

The opamp sources now sit on vbpo, a diode of four units of its own in
olats_bias, mirrored from ibp through four NMOS units with a power-down
footer and clamped to vdd in power-down like vbp. vbp carries only the
front end. The same bench then gave 0.66 uV at tt, 0.67 uV at ss_cold and
0.52 uV at ff_hot. The leg costs 8 uA (9.6 uW at 1.2 V). Bench startup
gives 1.36, 1.60 and 1.20 us at tt, ss_cold and ff_hot (1.64, 2.26 and
1.37 us with the stand-ins), bench wake 0.63 and 0.78 us at tt and
ss_cold, and bench pd 0.133 uA at ff_hot (0.123 uA before). These are
`signoff sim` runs of one bench on the committed circuit with the first
integrator of revision 2838f0d extracted. The figures of the final CI run
are in the README.

13.2 Phase end taken after the sampling instant
-----------------------------------------------

In the macro at tt the phases and c1 fall 6.2 to 6.6 ns before the
front-end controls move, and the opamp steps begin about 6 ns before them.
Bench fe_tran took each phase end 3 ns before the controls moved, so node A
already carried the kick of the steps that follow the sampling instant
(65 uV at tt with the shared vbp). Each phase end is now taken 7 ns before
the controls move, where the integrators sample.

13.3 First integrator in mirrored halves
----------------------------------------

layout/olats_int1.py now draws the P half once, as a cell of its own, and
places it twice, as drawn and mirrored about the axis. Shared nets run to
the axis and meet their mirror image there, and y1p and y1n cross at the top
on two Metal3 wires. The capacitor array keeps its checkerboard, units and
dummy ring, centred on the axis, so the mirror image of every unit of node a
is a unit of node b. Each ABBA input pair has a dummy at each end with every
terminal on vdd, and the schematic holds the four dummies. The block
measures 47,848 um² (59,218 um² before) with 2,617 fF of wiring (2,675 fF).
sump and sumn carry 33.2 fF each (43.8 and 54.7 fF before), and the wiring
share of bp and bn, 124 against 190 fF before, is now equal. The control
nets carry more, because they reach both halves: hold 158 fF (68 fF), p1
and r1_n about 120 fF (60 fF), the selects 25 fF (3 fF).

The first LVS run left the CMFB plate of y1n open. Its crossing wire landed
above the end of the mirrored y1p spine. Both output spines now reach both
crossing tracks, since in the N half each spine carries the other output.

Bench symmetry reads the extraction and gives the total capacitance of every
P net against its N twin. The worst pair is bda/bdb at 0.101 % (bva/bvb
0.0039 %, y1p/y1n 0.0025 %, a/b 0.0013 %, every other pair below 1e-11 %),
against the 2 % of own row symmetry_worst. int1_ac on the new extraction
gave 58.53, 60.15 and 55.98 dB of gain, 76.3, 79.7 and 72.3 deg in
integrate and 66.2, 67.1 and 61.3 deg in reset at tt, ss_cold and ff_hot
(`signoff sim` one corner a run, before the opamp bias leg of section 13.1).
The reset margin at ff_hot rose from 58.6 deg.

The script was first 423 lines against an aim of about 300. It now holds
one table of rows, in which each row names its channel nets and devices,
and one loop draws every row, with each pin's branch to its track drawn as
the pin is placed. The channels' track orders and the spines are still
lists written by hand, so no track is chosen by a search. The script is
306 lines and draws the same layout: a KLayout XOR of the flattened top cell
against the 423-line script's GDS was empty on all 33 layers, and the port
labels were the same. `signoff run signoff/olats_int1.toml` on it ended in
SIGNOFF PASS, with the planted crossed-pair fault remade against the new
script and still caught by LVS, the symmetry row at 0.101 % (bda/bdb) and
int1_ac at 58.49, 60.16 and 55.97 dB, 76.5, 79.6 and 72.5 deg in integrate
and 66.3, 67.1 and 61.4 deg in reset at tt, ss_cold and ff_hot (extracted
layout, revision 11cd526).

13.4 Settling check on the balanced drawing
-------------------------------------------

With the mirrored drawing, bench top stopped in the model's block run at
tt: "the last increments of a phase 2 are in the ratio -0.0876, outside 0
to 1, and 4.3e-05 of its step". Every phase-2 step overshoots by a few tens
of ppm and comes back, and in the last 100 ns the differential output drifts
by 0.3 to 1.8 uV. The old drawing passed only because its heavier N nets
pulled that drift to one side. The plain schematic of olats_int1 failed the
same way (ngspice alone on the block-run deck, one integrator swapped at a
time). The check required both of the last two increments below 10 ppm of
the step whenever they turned. The last increment alone bounds what is left
of the step, so the check now takes a turned step as settled once its last
increment lies below 10 ppm, and still fails a ring or a turn whose last
increment is larger.

In the clean-clone CI run of revision 0a44735 bench top at ff_hot stopped
at the same check: "the last increments of a phase 2 are in the ratio 1.05,
outside 0 to 1, and the last is 1e-05 of its step". At 85 C the leak of the
held plate makes the settled output drift by about 10 ppm of the step
every 100 ns, so the last two increments are nearly equal. A ratio of 0.8
to 1.25 with a last increment below 100 ppm of the step is now taken as a
drift, with the last increment as the bound, and the geometric tail is used
only for a ratio up to 0.8, because nearer 1 it grows without bound. Read
again from the block runs of that CI run, every counted cycle passes at the
three corners, with settling figures of -1.2e-5 to 1.2e-5 at ff_hot and
below 5e-6 at tt and ss_cold. The whole bench was not run again.

13.5 CI time
------------

The CI run must finish in 30 minutes on 8 cores. The clean-clone run of
revision b6ce627 took 47 minutes, and its benches used about 15,500 s of CPU
in the specification check alone, so even a perfect packing on 8 cores needs
about 32 minutes for that check before the planted faults. Three attempts
were made.

1. Scheduling. A configuration of sleeping benches showed that `signoff
   run` starts its runs in the order of the rows, the locked rows first,
   whatever the order of the benches or their time-outs. The first locked
   row is the two-point trim, so bench top starts as the 71st run, after
   the 60 trim samples. An event model of that queue, fed with the CPU
   times of the run of b6ce627, gave 2,526 s for the specification check
   against the 2,486 s measured.
2. Overlap. .ci/run now runs the tests, the drawn block's configuration
   and the macro's configuration side by side, each configuration with a
   temporary folder of its own, and bench top runs the macro's transient
   beside the model's block runs. Its printed figures and decks stayed
   identical at tt. The model put the whole run at about 46 minutes.
3. Step control of bench trim, the largest share (about 11,000 s). At tt
   without mismatch, reltol 8e-5 took 5 % more iterations, a 20 ns
   maximum step 0.9 % fewer with the figures moved by under 0.001 C, bypass
   changed nothing on these devices, and trtol 10 stalled the -40 C run at
   a grounded diode. None was kept. The time of the bench goes to the about
   60 time points at each edge of olats_ctrl, whose 194 devices are most of
   the deck.

By the model, 30 minutes needs bench trim at about two thirds of its CPU
together with an oversubscribed run (`signoff run -j` above the core count,
bench trim at a lower priority, and longer time-outs for it).

A whole clean-clone run of .ci/run at revision 69aa246, on this project's
present 8-core machine, showed the machine to be much slower than the one
that ran revision b6ce627. A trim sample took 450 to 530 s of CPU (162 to
206 s there), and bench top at tt alone, run beside the crossings, did not
finish its 40 minutes (36 minutes of CPU in its transient). Bench top would
have started after about 68 minutes of trim samples, and the whole run was
heading for about two hours against the 120 minutes that CI allows, so it
was stopped. As a fourth attempt .ci/run now starts every run of the
macro's configuration at once (`signoff run -j 100`) and bench trim runs
at nice 19, so bench top, bench noise and the short benches take the cores
first and the trim samples fill the rest. At nice 10 the 60 trim samples
together still took about a third of the machine, and 16 minutes into the
clean-clone run of revision 0a44735 each bench top had had under 6 minutes
of CPU. Its trim processes were set to nice 19 then, as committed after
it. The time-outs of benches trim,
top, noise and flow were raised to 110, 90, 60 and 60 minutes, because a
shared core stretches their wall time. The CPU of the check is unchanged,
about 41,500 s on this machine, so the run cannot be shorter than about
86 minutes here. The 30-minute aim is missed by a wide margin on this
machine, and cutting the CPU of bench trim is the open lever. Section 13.8
gives a fifth attempt.

13.6 PCell code removed under a shared temporary folder
-------------------------------------------------------

`make layout` failed with FileNotFoundError on /tmp/via_stack_code_pre.py.
The kit's PCell library writes its preprocessed code under a fixed name in
TMPDIR, and another KLayout run on the machine removed it. Each sign-off
configuration in .ci/run now runs with a temporary folder of its own.

13.7 Crossed corners on the drawn block
---------------------------------------

`make crossings` at revision 47869a8 simulated the extraction of the
mirrored olats_int1 for the first time (OLATS verification at crossed
corners). startup, fe_tran, int1_ac, int2_ac, cmp, pd and wake gave every
figure at the six crossed corners and met their rows. The lowest reset
margin of the first integrator is 60.3 deg at ff_lv_hot (57.8 deg on the
drawing of revision 2838f0d), its lowest DC gain 54.8 dB, and the largest
front-end settling error 0.55 uV (ss_lv_cold_bcs).

Bench ctrl gave its figures at every crossed corner, but the runner could
not read them. signoff cuts a long figure line after a few figures with
'and N more', and bench ctrl, which gained the c1 figures, now prints more
than that line holds. The runner now reads the rest from the run's own log.
A run of bench ctrl at ss_hv_cold with the mended runner gave a c1 delay of
297.2 ns, a c1 margin of 186.1 ns, 0.363 ns break before make, 5.67 ns of
hold, 5.26 ns of gap, 1.85 ns of decode and no decode error or glitch
(schematic). The other five crossed corners of bench ctrl were not run
again.

Both runs of bench top at the crossed corners (ff_lv_hot and ss_lv_hot)
ran out of the 40-minute time-out of verification/crossings.toml on the
loaded machine and gave no figures. The time-out is now 90 minutes. They
were not run again, so the whole circuit at the crossed corners rests on
the runs of the uncompensated circuit recorded in section 6.5.

13.8 Charge tolerance and simulation slots
------------------------------------------

A fifth attempt at the CI time went to the simulator's step control. The
integrator deck of bench trim at tt and 27 C without mismatch took 55.6 s
of CPU for 6,145 time points, 1,684 of them rejected, and 90 % of that time
was spent loading the devices (ngspice `rusage all`). The KLU solver took
3.5 % off, itl4 of 30 and abstol of 10 pA changed nothing worth keeping.
The charge tolerance chgtol (10 fC by default) sets the smallest charge
against which the truncation error of a capacitor is judged, so raising it
loosens the step only at capacitors that hold little charge, which are
those of the control cells and the parasitics. The same deck gave these
results, the change being that of the three counted phase-2 steps against
the default.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - chgtol
     - Time points
     - CPU time
     - Counted steps moved by
   * - 10 fC (default)
     - 6,145
     - 55.6 s
     - reference
   * - 50 fC
     - 4,011
     - 33.8 s
     - 0.8 to 2.0 ppm
   * - 100 fC
     - 3,181
     - 34.7 s
     - 1.6 to 3.3 ppm
   * - 300 fC
     - 2,215
     - 21.3 s
     - 4.8 to 16.3 ppm
   * - 1 pC
     - 1,538
     - 15.2 s
     - 2.7 to 16.0 ppm

The CPU times of this table were taken with three or four runs on the
machine at once. 100 fC is used. In bench trim without mismatch (`signoff
sim`, one corner a run, extracted olats_int1, other blocks schematic, with
100 fC in the deck for every tolerance) a sample took 206 s against 282 s
at ss_cold and 198 s against 303 s at ff_hot. The two-point error moved
from 0.1379 to 0.1383 C at ss_cold and from 0.1835 to 0.1812 C at ff_hot,
and the one-point error by at most 0.004 C. At tt the 55 C run stopped at
the diode xqa at 0.98 us, at the first phase edge after the wake, with
every tolerance of the ladder. Every stop of these trim runs with the
looser tolerance lay within 6 ns of that edge, where a stop costs little.
In the first CI run below, 70 of the 85 stops of trim runs lay there and
the rest between 1.96 and 5.87 us.
The bench therefore tries 100 fC, then 100 fC with reltol 8e-5, then the
plain ladder of section 5.9 (olats/spice.py). With that ladder the tt
sample took 214 s against 267 s with three repeated runs (the 55 C run fell
through to the plain tolerance), a two-point error of 0.1453 C against
0.1469 C, and a gain of 846.16 C against the committed 846.15 C. Mismatch
samples 1 and 2 at ff_hot took 190 and 193 s against 266 and 275 s, with a
worst two-point error of 0.553 C against 0.548 C and a worst one-point
error of 1.110 C against 1.100 C.

Bench top uses the same ladder. At tt its transient took 1,060 s of CPU
and the bench 1,326 s, with no stop. The density error was 0.0043, the
model difference 0, the power 122.3 uW and the lowest first-integrator
summing node -14.7 mV. With the plain ladder the transient stopped at
131.8 us at the diode xqb after about 26 minutes of CPU and completed on
the repeat with reltol 8e-5, with a density error of 0.0035 and a model
difference of 0.0078 (one bit in 128). Both runs were `signoff sim` of the
committed circuit on the extracted olats_int1 of revision 11cd526.

Section 5.3 set a looser charge tolerance aside because it moved the
integrator outputs of bench top by up to 0.9 mV within ten cycles. In a
loop whose bits follow from the integrator state any change of the time
step does that, as the repeat with reltol 8e-5 above shows. The trim runs,
which measure the charge of single cycles, give the size of the error
itself, a few ppm of a cycle's charge.

Seven copies of the integrator deck run at once took 57 to 61 s each
against 53 s alone, so the cores of this machine share well. In the
clean-clone CI run of revision 0a44735, where every run of the
configuration was started at once, a trim sample took 450 to 530 s,
against 267 s for a sample run alone here. The trim samples in CI now wait
for one of a fixed number of lock files, one a core, before they simulate
(OLATS_TRIM_SLOTS in .ci/run), and keep their lower priority, so bench top
and bench noise still take the cores first.

The first clean-clone CI run with both changes (revision e83759a), with
`make crossings` running beside it at nice 19 on four workers, took 59
minutes and failed on one trim sample. At ss_cold sample 6 the 0 C run
stopped at xqa at 0.98 us with 100 fC, and then, with 100 fC and reltol
8e-5, at 1.29 us with "trouble with node a", which the ladder did not take
for a diode stop, so the sample gave no figures. Node A is the diode's own
node, and a stop that names node A or B is now repeated like one that names
the instance. Of the 302 other trim runs of that CI run, 245 completed with
100 fC, 32 with 100 fC and reltol 8e-5, 24 with the plain tolerance and one
with reltol 5e-5. A trim sample took 140 to 276 s of CPU, and the 59
samples that finished about 11,200 s in all, against about 30,000 s for the
60 of revision 0a44735. Bench top took 1,134 s at tt with no stop, 1,788 s
at ss_cold and 2,308 s at ff_hot, each after two stops, the last of them at
126.5 us at ff_hot. That corner set the wall time, so the 30-minute aim is
still missed, and the diode stop of section 5.8 is now the largest lever on
it.

The clean-clone CI run of revision feaa5d5, with node stops repeated,
took 49 minutes and ended in SIGNOFF PASS for both configurations (the
specification check in 2,486 s, the planted faults in 459 s). Every trim
sample gave its figures, 131 to 274 s of CPU a sample and 10,829 s for the
60, and bench top took 1,058, 1,781 and 2,321 s at tt, ss_cold and ff_hot,
with the same stops as before. The 30-minute aim is missed by 19 minutes.

The first stop of that ff_hot run can be repeated with ngspice alone on
the run's own deck, with 100 fC: it stops at 1.95545 us at xqa, 2 ns after
the first gated clk edge, as in CI. One run of each change below, added to
100 fC on that deck, shows how the stop moves.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Added to 100 fC
     - Result
   * - nothing
     - stopped at 1.95545 us
   * - abstol 10 pA, or abstol 100 pA
     - stopped at 1.95545 us
   * - gmin 1e-11
     - stopped at 25.40 us
   * - trtol 5
     - stopped at 4.40 us
   * - reltol 1.2e-4
     - complete, 714 s of CPU
   * - abstol 10 pA and gmin 1e-11
     - complete, 729 s of CPU

A current tolerance a hundred times larger leaves the stop where it was to
six digits, so it is not the current test of the diode that section 5.8
suspected, at least at this stop. A completed run is one draw of a stop
that moves with every change of the deck, so none of these settings is
shown to remove the stop, and none is used. A fix of the stop, or a
transient that can resume after one, would have saved bench top about
40 % of its CPU time at ff_hot in that run, where the second stop came at
126.5 us, and about a tenth at ss_cold.

Four mismatch samples of another draw at each corner (`signoff sim
signoff/olats.toml trim --corner C --seed 101 --samples 4`, the code of
revision feaa5d5) gave two-point errors of 0.09 to 0.18 C at tt, 0.12 to
0.17 C at ss_cold and 0.21 to 0.94 C at ff_hot, and one-point errors of
0.19 to 0.51 C, 0.22 to 0.62 C and 0.47 to 1.81 C, so the trim rows do not
hold only for the fixed seeds of CI. `signoff sim` also printed row
trim_typical_gain at ss_cold (0.66 %), where the row does not stand,
because the committed gain is that of tt.

13.9 Crossed corners at revision e83759a
----------------------------------------

`make crossings` at revision e83759a ran every bench of
verification/crossings.toml at the six crossed corners on the extracted
mirrored olats_int1 (OLATS verification at crossed corners). Every short
bench gave its figures and met its row. Bench ctrl was read at every
corner for the first time: its shortest hold is 3.71 ns and its shortest
gap 3.40 ns (ff_hv_cold), its longest hold 6.90 ns and gap 6.76 ns
(ss_lv_hot), and the c1 window keeps at least 201 ns of delay, 176 ns of
margin and 0.28 ns of break before make. The lowest reset phase margin of
the first integrator is 60.3 deg at ff_lv_hot, its lowest DC gain 54.8 dB
there.

Both runs of bench top stopped in the model's block run at the settling
check of section 13.4, after the macro's transient had run to its end.

- ff_lv_hot: "the last increments of a phase 2 are in the ratio 5.3,
  outside 0 to 1, and the last is 1.1e-05 of its step". A second `signoff
  sim` of bench top there, stopped once its block run had written its
  waveforms, gave the last three increments of every counted phase 2. In
  cycle 10 they are 13.9, -2.0 and -10.7 ppm of the step, so the step
  overshoots, comes back and then drifts. In cycles 5, 7 and 12 the held
  output drifts by 9.8 to 12.9 ppm every 100 ns, with a ratio near 1, which
  the check takes as a drift. That is about the drift that section 13.4
  gives for ff_hot, and after a turned step the drift alone carries the
  last increment past the floor of 10 ppm.
- ss_lv_hot: "the ratio -0.0628 ... and the last is 1.2e-05 of its step",
  the same case. The figures of its macro transient, read from that run's
  waveforms with olats.top_post outside the bench, are a density error of
  0.0006, 109.2 uW, a lowest first-integrator summing node of -25.7 mV, a
  reset headroom of 0.171 and a wake of 0.96 us (extracted olats_int1,
  other blocks schematic). The model's figures are missing.

The check mistakes a leak drift after a turned step for ringing. It is not
mended in this revision, so both runs stay listed as open in the pending
list, and the model's agreement at the two crossed corners is not known.
