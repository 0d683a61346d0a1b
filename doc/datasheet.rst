==============================================
OLATS on-die temperature sensor, datasheet
==============================================

1. Description
==============

OLATS is a temperature-sensor macro for IHP SG13G2. It converts the
temperature of the die to a 19-bit reading once a millisecond from a 1.2 V
core supply, and it is woken from power-down for each reading.

Two diode-connected npn13G2 transistors are biased from switched unit
current sources at a 1:8 ratio. Their emitter voltages give VBE and ΔVBE to a
pseudo-differential second-order charge-balancing delta-sigma modulator built
from unity-gain-reset integrators. The sampling capacitors keep their top
plates on the emitters, and every switch is a single sg13_lv NMOS at ground
or at a summing node or a single sg13_lv PMOS at the supply. The first
integrator samples with correlated double sampling, so the offset and the
flicker noise of its opamp halves cancel. The bitstream density is

.. math::

   \mu = \frac{\alpha \Delta V_{BE}}{V_{BE} + \alpha \Delta V_{BE}},
   \qquad \alpha = C_{DELTA}/C_V = 7,

and a sinc² decimator over 1024 clock cycles turns it into one reading. A
two-point trim maps the reading to temperature.

The block diagram below shows the analog macro olats_mod and the
decimator olats_decim.

.. code-block:: text

   pd_n ──> olats_bias ──vbp──> olats_fe (npn13G2 pair, 16 unit sources)
                │                  │ A, B
                │ vbpo (opamps)    v
            olats_int1 (drawn) ──y1──> olats_int2 ──y2──> olats_cmp ──d──┐
                 ^                         ^                             │
                 │ phases, selects, c1     │ phases, decision            v
   clk ─────> olats_ctrl (clock enable, phases, strobe, register, decode) ──bs──┐
                                                                                │
   holdoff ─> olats_decim (sinc², holdoff) ──> result[18:0], valid <────────────┘

olats_int1 is drawn and extracted (section 9). The other analog blocks are
schematics with estimated wire loads, and olats_decim is placed and routed
with sg13g2_stdcell by the stock OpenROAD flow.

2. Pins
=======

The pins of the macro are given in the table below, with the block that
each one serves.

.. list-table::
   :header-rows: 1
   :widths: 16 11 16 57

   * - Pin
     - Direction
     - Block
     - Function
   * - vdd
     - supply
     - olats_mod
     - Analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - olats_ctrl, olats_decim
     - Digital supply, equal to vdd
   * - vss
     - supply
     - every block
     - Ground
   * - clk
     - input
     - olats_ctrl, olats_decim
     - Conversion clock, 1.024 MHz (section 3)
   * - pd_n
     - input
     - olats_mod, olats_decim
     - Power-down when low. A rising edge starts the wake and a new reading.
   * - holdoff[5:0]
     - input
     - olats_decim
     - Cycles from the synchronised release of pd_n before bits are
       accumulated. Settings below 14 are taken as 14.
   * - result[18:0]
     - output
     - olats_decim
     - Sinc² sum of 1024 bits, 2\ :sup:`18` for a density of 1
   * - valid
     - output
     - olats_decim
     - Marks a result that holds only bits of the settled modulator
   * - bs
     - output
     - olats_mod
     - Modulator bitstream, one bit a clk cycle, read by olats_decim

3. Operating conditions
=======================

The macro is designed for the conditions in the table below. The figures of
this datasheet come from the three corners named after it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd = vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - °C
   * - Clock frequency
     - 1.024
     - 1.024
     - 1.024
     - MHz
   * - Clock duty cycle
     - 50
     - 50
     - 50
     - %
   * - Clock edge at the source, full swing
     - 0.2
     -
     - 0.5
     - ns

Every bench runs the clock at 1.024 MHz with a 50 % duty cycle, so no
other frequency or duty cycle is verified. The benches drive clk through
200 Ω (top, trim and the model's block runs, 0.3 ns edges) or 500 Ω (ctrl,
0.2 ns edges), and bench pd uses 0.5 ns edges. Phase 1 must stay high for
the compensation window's RC delay and the 150 ns that the reset loop needs
after it (own rows c1_delay and c1_margin), so a shorter high time needs a
new run of bench ctrl before it can be used.

The corners of verification are tt (1.2 V, 27 °C), ss_cold (1.08 V, -40 °C,
worst-case passives and HBT) and ff_hot (1.32 V, 85 °C, best-case passives
and HBT). The crossed corners of the specification's ranges were run once
outside the regular runs (OLATS verification at crossed corners).

4. Transfer function and trim
=============================

4.1 Reading
-----------

A reading is converted to temperature as

.. math::

   T = G \cdot \frac{\mathrm{result}}{2^{18}} + T_0 .

The density μ rises with temperature from about 0.27 at -40 °C to 0.43 at
85 °C. G and T0 are set by a trim of each part.

4.2 Trim procedure
------------------

The two-point trim reads the part at -40 °C and at 85 °C, the ends of the
range, and solves for G and T0, so that no temperature of the range is read
by extrapolation. The one-point trim reads the part once at 25 °C and sets
T0 alone with the typical gain G = 846.15 °C. That gain comes from bench
trim at tt without mismatch on the extracted olats_int1 at revision 9a419a8
(model fed with transistor runs, olats/typical.py, generated by
`make typical-gain`).

The trim figures of section 5 come from bench trim. For each mismatch
sample it sweeps olats_bias and olats_fe from -40 to 85 °C in 5 °C steps,
measures the charge of each decision in the extracted olats_int1 with its
real front end, bias and control at -40, 0, 27, 55 and 85 °C, and finds μ(T) from
the charge balance of the model. The figure below shows the density and the
two-point trimmed error of every sample at the three corners (doc/trim_error.png,
made by `make plots` from the run named in its title).

.. image:: trim_error.png
   :width: 70%

5. Electrical characteristics
=============================

The rows of the specification are judged by `signoff` at the three corners,
and the trim rows at 20 fixed-seed mismatch samples a corner. Rows marked
stretch are goals that gate nothing. The table is generated by
olats/datasheet.py (`make datasheet`) from the figures of the run that it
names.

.. include:: datasheet_rows.rst

.. include:: datasheet_own_rows.rst

Rows int1_dc_gain and int1_dc_gain_drawn give the gain of one opamp half in
the integrate configuration, with its outputs held at vdd/2. They do not
cover the reset level.

6. Power
========

The supply current of each mode is given in the table below. Active power
is that of olats_mod, the analog blocks and olats_ctrl on both supplies,
averaged over the 128 counted cycles of bench top. The power-down current is
that of the analog supply with the clock stopped low, stopped high and
running, the largest of the three.

The figures come from the clean-clone CI run of revision feaa5d5 (bench top
and bench pd, extracted olats_int1, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Mode
     - tt
     - ss_cold
     - ff_hot
   * - Active power, both supplies
     - 122.3 µW
     - 73.7 µW
     - 198.5 µW
   * - Analog supply current in power-down
     - not run
     - 0.0005 µA at 1.32 V
     - 0.134 µA

The active power includes the opamp bias leg of olats_bias (vbpo), 8 µA by
design, about 9.6 µW at 1.2 V.

The specification binds the active power at tt (at most 250 µW) and the
power-down current at ff_hot (at most 1 µA). The power-down figure at
ss_cold is taken at 1.32 V, the crossing where the operating point of the
bench once failed.

olats_decim is not part of bench top. The flow's power estimate for it,
from OpenSTA's default switching activity and not from a simulation, is
given in the decimator description.

7. Timing
=========

A conversion is one window of 1024 clk cycles, 1.000 ms at 1.024 MHz. A
reading takes longer, because the decimator's reset is released two clk
edges after pd_n rises and the holdoff of H = max(holdoff, 14) cycles
follows before the window starts. The first result arrives on the
(H + 1026)th rising clk edge after pd_n rises. The wake of the analog blocks
falls within the holdoff. The table below gives the timing at the smallest
holdoff, with the wake figures of the clean-clone CI run of revision
feaa5d5 (extracted olats_int1).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Value
     - Source
   * - Conversion time, 1024 cycles
     - 1.000 ms
     - design
   * - Reading time from the pd_n rise, holdoff 14
     - 1.0146 to 1.0156 ms
     - RTL, logic bench case holdoff_settings in the same run
   * - Wake of bias and emitter nodes to 0.2 mV, clk stopped
     - 0.78 µs (ss_cold), 0.63 µs (tt), 0.59 µs (ff_hot)
     - row wake_time
   * - Wake with the clock running
     - 0.96 µs at every corner
     - own row wake_running

8. Resolution
=============

The resolution is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so bench noise runs .noise of the first
integrator and the front end at the operating points of each phase, adds
kT/C from the netlist's capacitors, and lets the model run 64 seeded
conversions of 1024 cycles with that noise (OLATS design notes, sections 10
and 10.7). The first integrator samples with correlated double sampling, so
the summing-node noise enters each cycle as the difference of its values at
the ends of the reset and the integrate phase. The opamp's flicker noise
then falls to about 1.3 µV a cycle, and the white noise counted at both ends
of the cycle is the largest part.

The table below gives the estimate at each corner (clean-clone CI run of
revision feaa5d5, bench noise, extracted olats_int1). The densities are
converted to temperature with the two-point gain of each corner's own
front-end sweep.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Resolution, 64 conversions (limit 0.1 °C rms)
     - 0.051 °C
     - 0.046 °C
     - 0.058 °C
   * - Quantisation alone, same conversions without noise
     - 0.0025 °C
     - 0.0045 °C
     - 0.0025 °C
   * - First-integrator noise a cycle, differential (goal 500 µV)
     - 407 µV
     - 350 µV
     - 470 µV
   * - Part of it from the front end
     - 147 µV
     - 134 µV
     - 157 µV
   * - Part of it from the first opamp's noise below 128 kHz
     - 1.3 µV
     - 1.1 µV
     - 1.3 µV
   * - Gain of the reading used
     - 840.9 °C
     - 845.8 °C
     - 838.4 °C

The resolution meets the specification's 0.1 °C rms at every corner and
misses the 0.03 °C stretch row. Before the compensation the same estimate
gave 0.205 °C at tt (clean-clone CI run of revision 493e83e), set by the first opamp's flicker noise (OLATS design
notes, section 10.4). The energy-resolution figure of merit is given below
the row table of section 5.

The figure below shows the opamp's differential input noise and the spread
of the 64 readings at each corner (doc/resolution.png, made by `make plots`).

.. image:: resolution.png
   :width: 90%

9. Layout
=========

The first integrator olats_int1 is drawn by layout/olats_int1.py from the
kit's device cells and measures 176 µm by 271 µm (47,848 µm²). One half is
placed and wired, and the other half is its mirror image, so every P net
and its N twin see the same neighbours (worst twin mismatch 0.101 % of
total capacitance, bench symmetry). It holds both opamp halves with ABBA
common-centroid input pairs between end dummies, the level shifter, the
switches and a 4 by 4 common-centroid array of C_V and C_DELTA units with a
dummy ring, centred on the axis. It passed DRC, LVS and the symmetry row in
the clean-clone CI run of revision feaa5d5 (`signoff run
signoff/olats_int1.toml`), and its capacitance-only extraction replaces the
schematic in every bench that instantiates it. The figure below shows the
layout on axes in micrometres, with its run and checks in its title.

.. image:: olats_int1_layout.png
   :width: 60%

10. Not covered
===============

The items in the list below are outside what was simulated or measured.

- Noise figures are estimates. ngspice has no periodic noise analysis and
  its devices are silent in transient, so the resolution is computed by the
  model from .noise densities at the operating points of the transient and
  from kT/C of the netlist's capacitors.
- Full linearity over temperature is taken from the model fed with
  transistor front-end sweeps and first-integrator charges at five
  temperatures, not from whole-circuit transients over the range.
- Only olats_int1 is drawn. The other analog blocks are schematics with
  estimated wire loads, and olats_decim's routed layout is judged by the
  flow's own checks.
- The npn13G2 self-heating model of the kit is kept as it is. Package
  stress, substrate heating by the transceiver and long-term drift are not
  modelled.
- The process-monitor mode through the same modulator is not built.
