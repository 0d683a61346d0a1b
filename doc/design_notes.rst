===================
OLATS design notes
===================

Each note records a failure met during the design, its cause and its fix.
Figures come from schematic simulations with the bench and corner named.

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

Lead: the log line 'The temperature limiting function received NaN' from
npn13G2 self-heating. With selft=0 on both diodes (0.5 ns edges, ff_hot) the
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
stays as in 5.2. The remaining lead is the convergence test of the VBIC
instance, which compares currents that include the junction charge currents
against reltol·|I| + abstol. A grounded diode carries almost no current, so
its tolerance is abstol alone, while its charge current grows as the step is
cut. This has not been shown.

With the clock gating of section 6 the top deck completes at tt and ff_hot
and stops at ss_cold at 1.97 us, at xqa, about 12 ns after the first gated
clk edge, when node A leaves its rest state (bench top, schematic). The rows
that bench top measures are open at ss_cold until the stop is understood.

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
case is now the row powerdown_current_ss_high_supply. The same run stopped
bench top at ss, 1.08 V and 85 C at 73.25 us with 'timestep too small' at the
npn13G2 of node A, the stop of section 5. Every other bench met every row of
its block at each crossed corner.
