# OLATS

OLATS is an on-die temperature-sensor macro for IHP SG13G2. Two npn13G2
diodes, biased from switched unit current sources at a 1:8 ratio, feed VBE
and ΔVBE to a pseudo-differential second-order charge-balancing delta-sigma
modulator built from unity-gain-reset integrators. The bitstream density is
μ = αΔVBE/(VBE + αΔVBE), with α = C_DELTA/C_V. A sinc² decimator over 1024
cycles of the 1.024 MHz clock turns it into one reading a millisecond.

The sampling-capacitor top plates stay on the emitters. The front end steps
the bipolar currents for ΔVBE and grounds an emitter for VBE, so every
switch is a single sg13_lv NMOS at ground or at a summing node, or a single
sg13_lv PMOS at the supply.

The first integrator samples with correlated double sampling. Late in each
reset phase, once the emitters have stepped, the selected sampling plate and
the CMFB far nodes leave ground and join the summing node, which rests at
the opamp's own offset and slow noise. They stay there until the integrate
phase ends, so the offset and the flicker noise of each opamp half cancel.
olats_ctrl times the join with its compensation window c1, about 250 ns
into phase 1 at tt.

## 1. Block diagram

```
          vdd (analog)                         vddd (digital)
            |                                      |
  pd_n -> olats_bias ----vbp----> olats_fe  (nodes A, B: npn13G2 diodes, unit sources, ground switches)
                 |                 | A, B (capacitor top plates)
                 | vbpo (opamps)   v
                 +------------ olats_int1 (2 x olats_ota, olats_lsh, C_DELTA/C_V array, C_I1) --+
                 |                                                                              | y1p, y1n
                 |             olats_int2 (2 x olats_ota, olats_lsh, C_S2, C_I2, C_DAC2) <------+
                 |                                                                              | y2p, y2n
                 |             olats_cmp (level-shift and CM-shift caps, latch, grounded reset) <-+
                 |                                | d
  clk -----> olats_ctrl (clock enable, RC-timed phases, compensation window, strobe, register, decode) --> bs
                                                  |
                                      olats_decim (sinc², holdoff) --> result, valid
```

The cells are hand-written SPICE subcircuits in cells/, one block a file.
olats_mod joins them into the macro with ports vdd, vddd, vss, clk, pd_n
and bs. olats_decim is synthesisable SystemVerilog (rtl/olats_decim.sv,
OLATS decimator description) and goes through the stock OpenROAD flow with
sg13g2_stdcell. The Python model (olats/model.py) steps both integrators
cycle by cycle with parameters from block simulations at each corner. The
datasheet is doc/datasheet.rst.

## 2. Results

### 2.1 The present revision

Three changes follow the run that the tables of section 2.2 come from. The
first integrator is drawn again as two mirrored halves with end dummies on
its input pairs. The opamp sources of both integrators sit on vbpo, a bias
diode of their own, because their drain steps on the shared vbp left the
emitter nodes 23 to 51 uV off at the phase end (OLATS design notes,
section 13.1). Benches fe_tran and startup load the bias nets as the macro
does. The figures below come from runs of the present circuit, each named.

| Figure | Value | Run | Source |
|---|---|---|---|
| Drawn block, DRC, LVS, extraction, planted fault, symmetry row | SIGNOFF PASS, area 47,848 um² | `signoff run signoff/olats_int1.toml` in the clean-clone run of .ci/run at revision 69aa246 | extracted olats_int1 |
| Worst twin-net capacitance mismatch (own row symmetry_worst, at most 2 %) | 0.101 % (bda/bdb) | bench symmetry, same run | extracted olats_int1 |
| frontend_settling (at most 20 uV) | 0.66, 0.67, 0.52 uV at tt, ss_cold, ff_hot | `signoff sim` of bench fe_tran, revision cb856cf | schematic |
| bias_startup (at most 5 us) | 1.36, 1.60, 1.20 us | `signoff sim` of bench startup, revision cb856cf | schematic |
| wake_time (at most 5 us) | 0.63 us at tt, 0.78 us at ss_cold | `signoff sim` of bench wake, revision cb856cf | extracted olats_int1 of revision 2838f0d, other blocks schematic |
| powerdown_current (at most 1 uA) | 0.133 uA at ff_hot | `signoff sim` of bench pd, revision cb856cf | same |
| int1_phase_margin_reset (at least 55 deg) | 66.2, 67.1, 61.3 deg | `signoff sim` of bench int1_ac on the mirrored drawing, before the bias leg | extracted olats_int1, other blocks schematic |
| Bench top at ss_cold: density error, model difference, power, lowest summing node | 0.0091, 0, 73.7 uW, -28.2 mV | clean-clone CI run of revision 0a44735 (bench top at ff_hot stopped there at the settling check, mended in 3490387; tt had not finished) | extracted olats_int1, other blocks schematic |
| Two-point trim error at tt without mismatch, typical gain | 0.147 C, 846.15 C | `signoff sim` of bench trim, revision 9a419a8 | model, fed with transistor sweeps |

The gain moved 0.47 % from the 850.17 C of revision 6908f0d, so
olats/typical.py was made again from that run (row trim_typical_gain).
Bench top did not finish at tt on this machine within its 40 minutes while
the crossings ran beside it. The clean-clone CI run of revision 0a44735 had
not finished when this file was written, and it cannot pass, because its
bench top at ff_hot stopped at the model's settling check.

A trim sample takes 450 to 530 s of CPU on this machine, against 162 to
206 s on the machine that ran revision b6ce627, and the whole check about
41,500 s. .ci/run therefore starts every run of the macro's configuration
at once with bench trim at a lower priority, and CI takes more than the
30-minute aim on this machine (OLATS design notes, section 13.5).

### 2.2 Last whole run

The first integrator is drawn (layout/olats_int1.py), and every bench that
instantiates it simulates its extracted netlist (capacitance only). The
other blocks are schematics with estimated wire loads. The table below gives
each row of the specification with the figure closest to its limit over the
corners and mismatch samples that the row names, its source and its status,
from the clean-clone CI run of revision b6ce627 (`.ci/run` with an empty
HOME, `signoff run` of each configuration, 47 minutes on 8 cores). It was
made by `make datasheet` (olats/datasheet.py) from that run's figures, and
the datasheet (doc/datasheet.rst) gives the same rows. In that run
signoff/olats.toml ended in SIGNOFF PASS (43 of 43 items in 2486 s, all
three planted faults caught in 304 s) and signoff/olats_int1.toml in SIGNOFF
PASS. `signoff` labels every row of signoff/olats.toml "on the schematic",
because the configuration is of kind models. The source column is taken
from the netlist that each bench simulated in that run.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| trim_error_two_point | at most 2 C | 1.865 C | ff_hot sample 1 | model, fed with transistor sweeps (extracted olats_int1, other blocks schematic) | met |
| resolution | at most 0.1 C | 0.06125 C | ff_hot | model, estimate from .noise (extracted olats_int1, other blocks schematic) | met |
| int1_dc_gain | at least 50 dB | 55.98 dB | ff_hot | extracted olats_int1, other blocks schematic | met |
| int1_phase_margin_integrate | at least 55 deg | 71.81 deg | ff_hot | extracted olats_int1, other blocks schematic | met |
| int1_phase_margin_reset | at least 55 deg | 58.57 deg | ff_hot | extracted olats_int1, other blocks schematic | met |
| wake_time | at most 5 us | 1.34 us | ss_cold | extracted olats_int1, other blocks schematic | met |
| powerdown_current | at most 1 uA | 0.1235 uA | ff_hot | extracted olats_int1, other blocks schematic | met |
| active_power | at most 250 uW | 110.6 uW | tt | extracted olats_int1, other blocks schematic | met |
| trim_error_one_point (stretch) | at most 3 C | 4.282 C | ff_hot sample 1 | model, fed with transistor sweeps (extracted olats_int1, other blocks schematic) | missed |
| resolution_stretch (stretch) | at most 0.03 C | 0.06125 C | ff_hot | model, estimate from .noise (extracted olats_int1, other blocks schematic) | missed |
| function_typical | at most 0.02 | 0.004269 | tt | extracted olats_int1, other blocks schematic | met |
| function_corners | at most 0.02 | 0.009071 | ss_cold | extracted olats_int1, other blocks schematic | met |
| model_agreement | at most 0.02 | 0.007812 | ss_cold | extracted olats_int1, other blocks schematic | met |
| int2_phase_margin_integrate | at least 55 deg | 85.95 deg | ff_hot | schematic | met |
| int2_phase_margin_reset | at least 55 deg | 68.09 deg | ff_hot | schematic | met |
| bias_startup | at most 5 us | 2.258 us | ss_cold | schematic | met |
| logic_bench | at most 0 | 0 | tt | RTL in Icarus | met |
| flow_route | at most 0 | 0 | tt | routed layout, OpenROAD | met |
| flow_slack_slow | at least 0 ns | 0.2891 ns | tt | routed layout, OpenROAD | met |
| flow_slack_fast | at least 0 ns | 0.1222 ns | tt | routed layout, OpenROAD | met |
| int1_dc_gain_drawn | at least 50 dB | 55.98 dB | ff_hot | extracted olats_int1, other blocks schematic | met |

Every binding row is met, and the pending list is empty. The resolution is
an estimate from .noise: 0.053, 0.047 and 0.061 C rms at tt, ss_cold and
ff_hot, against 0.205 C at tt in the clean-clone CI run of revision 493e83e,
before the first integrator was offset-compensated (OLATS design notes,
sections 10.7 and 10.8). The two-point trim error is
largest at ff_hot sample 1 (1.87 C against 2 C), where the decision-1 error
charge grows from -0.69 % at -40 C to -1.51 % at 85 C. Both stretch rows are
missed. The one-point trim misses only at that sample (4.28 C), and the
resolution's stretch row is missed at every corner.

Bench top runs the model's block runs beside olats_mod for wake and 128
counted cycles, then the model from the transistors' state before the count
with the VBE and ΔVBE of the same run. The density error is the 128-cycle
density against the charge balance μ_ref = C_DELTA·ΔVBE/(C_V·VBE +
C_DELTA·ΔVBE) from the capacitors of the simulated netlist, which include
the coupling of the extracted first integrator (OLATS design notes, section
8.7). The table below gives its figures in the same run.

| Corner | Density | μ_ref | Density error | Model density | Model difference | Equal bits | Power | Repeats | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.3594 | 0.3551 | 0.0043 | 0.3594 | 0 | 48 | 110.6 uW | 0 | 1092 s |
| ss_cold, 1.08 V, -40 C | 0.2656 | 0.2747 | 0.0091 | 0.2734 | 0.0078 | 22 | 67.7 uW | 0 | 1066 s |
| ff_hot, 1.32 V, 85 C | 0.4297 | 0.4251 | 0.0046 | 0.4297 | 0 | 39 | 178.8 uW | 0 | 1024 s |

The CPU time is that of every ngspice run of the bench (figure cpu_s),
including 121 to 141 s for the model's block runs. The macro's transient
needed no repeated run at any corner. The CPU time at tt and ff_hot is 20 %
and 13 % above that of the uncompensated circuit (910 and 903 s), and over
the 15 minute aim (OLATS design notes, section 12.6). Bench noise took 124 to
140 s of CPU a corner, bench trim 162 to 206 s a sample, the flow 98 s and
the logic bench a few seconds.

In the same run the decimator passed its nine cocotb cases in Icarus (RTL),
and the stock flow routed it with no violation and with 0.289 ns and
0.122 ns of hold slack at the slow and fast corners (routed layout, OLATS
decimator description, section 5).

`make crossings` ran every block's shortest bench at the six crossed
corners of the specification's ranges at revision 47869a8, on the mirrored
drawing of the first integrator as extracted (OLATS verification at crossed
corners). Every figure there meets its row. Bench ctrl's figures could not
be read in that run, and the two runs of bench top there ran out of time
(OLATS design notes, section 13.7). The two crossings at ss, 1.32 V, -40 C
are rows of every CI run (powerdown_current_ss_high_supply and
wake_time_ss_high_supply, OLATS design notes, section 6.5).

In that run the drawn first integrator of that revision measured 184 by
324 um (59,218 um²) and passed DRC and LVS, with the planted cross-wired
input pair caught by LVS. The present drawing's picture is
doc/olats_int1_layout.png.

The project's own rows guard the fixes of the design reviews (OLATS design
review, sections 1 to 6), the crossed corners, the compensation window and
the front end's share of the noise. The table below gives them from the same
run.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| summing_node_int1 | at least -50 mV | -26.81 mV | ss_cold | extracted olats_int1, other blocks schematic | met |
| summing_node_int2 | at least -50 mV | -16.58 mV | ff_hot | extracted olats_int1, other blocks schematic | met |
| comparator_decision | at most 3 ns | 1.937 ns | ss_cold | schematic | met |
| comparator_sign | at most 0 | 0 | tt | schematic | met |
| control_hold | at least 3 ns | 3.817 ns | ff_hot | schematic | met |
| control_hold_max | at most 8 ns | 7.408 ns | ss_cold | schematic | met |
| control_gap | at least 3 ns | 3.5 ns | ff_hot | schematic | met |
| control_gap_max | at most 8 ns | 7.28 ns | ss_cold | schematic | met |
| control_decode | at most 15 ns | 2.707 ns | ss_cold | schematic | met |
| control_decode_table | at most 0 | 0 | tt | schematic | met |
| frontend_phase_glitch | at most 0 ns | 0 ns | tt | schematic | met |
| c1_margin | at least 150 ns | 180.7 ns | ss_cold | schematic | met |
| c1_delay | at least 100 ns | 202.6 ns | ff_hot | schematic | met |
| c1_break_before_make | at least 0.1 ns | 0.345 ns | ff_hot | schematic | met |
| frontend_settling | at most 20 uV | 6.119 uV | ss_cold | schematic | met |
| reset_shift_int1 | at least 0.06 | 0.1807 | ff_hot | extracted olats_int1, other blocks schematic | met |
| reset_shift_int2 | at least 0.06 | 0.1756 | ff_hot | extracted olats_int1, other blocks schematic | met |
| wake_running | at most 5 us | 1.448 us | ss_cold | extracted olats_int1, other blocks schematic | met |
| wake_clock_states | at most 0.2 mV | 1.055e-06 mV | ff_hot | extracted olats_int1, other blocks schematic | met |
| wake_phases_held | at most 0 | 0 | tt | extracted olats_int1, other blocks schematic | met |
| flow_electrical | at most 0 | 0 | tt | routed layout, OpenROAD | met |
| powerdown_current_ss_high_supply | at most 1 uA | 0.000493 uA | ss_cold vdd=1.32 vddd=1.32 | extracted olats_int1, other blocks schematic | met |
| wake_time_ss_high_supply | at most 5 us | 0.975 us | ss_cold vdd=1.32 vddd=1.32 | extracted olats_int1, other blocks schematic | met |
| frontend_noise | at most 300 uV | 157.1 uV | ff_hot | model, estimate from .noise (extracted olats_int1, other blocks schematic) | met |
| trim_typical_gain | at most 0.2 % | 3.836e-06 % | tt | model, fed with transistor sweeps (extracted olats_int1, other blocks schematic) | met |

## 3. Trim

A reading is T = G·μ + T0. The two-point trim sets G and T0 at -40 C and
85 C, the ends of the range, so that no temperature is read by
extrapolation. The one-point trim sets T0 alone at 25 C, the room insertion
of a tester, with the typical gain G = 846.15 C (olats/typical.py, made by
`make typical-gain` from bench trim at tt without mismatch on the extracted
mirrored first integrator at revision 9a419a8, model fed with transistor
runs). The one-point figures of the table below used the earlier 850.17 C.
Row trim_typical_gain holds that constant within 0.2 % of the present
design's gain.

Bench trim finds μ(T) of one mismatch sample from a front-end temperature
sweep and from olats_int1 runs at -40, 0, 27, 55 and 85 C, and takes the
density from the model's charge balance (OLATS design notes, sections 7.1
and 7.6). In the clean-clone CI run of revision b6ce627 (extracted first
integrator, 20 samples a corner) every sample gave its figures, as given
below.

| Corner | Samples with a figure | Two-point error | One-point error | Samples repeated at a stall |
|---|---|---|---|---|
| tt | 20 of 20 | 0.35 C (sample 1) | 0.88 C (sample 1) | 11 |
| ss_cold | 20 of 20 | 0.23 C (sample 7) | 0.85 C (sample 7) | 11 |
| ff_hot | 20 of 20 | 1.87 C (sample 1) | 4.28 C (sample 1) | 5 |

doc/trim_error.png shows the density and the two-point error of every
sample. A sample took 162 to 206 s of CPU, over the 84 to 169 s of the
three-temperature bench (OLATS design notes, section 7.9.1).

## 4. Use

Two commands set up and check a fresh machine from the project's root:

```
make sim     # the whole circuit (olats_mod, top bench) at the typical corner
make test    # the tests of the model and the measurement code
```

Both install the Python packages of requirements.txt (numpy, scipy,
pytest, cocotb and matplotlib) with pip first. The tools that each needs
and the time each took on this project's 8-core machine are given in the
table below.

| Command | Tools | Time |
|---|---|---|
| make test | make, Python 3.11 with pip | under a minute (461 tests in 25 s on an idle machine) |
| make sim | make, Python 3.11, the `signoff` command (not part of this project), ngspice, KLayout with the IHP SG13G2 kit under $PDK_ROOT, Magic and Netgen for the extraction | about 18 minutes of one core on the machine of revision b6ce627; over 40 minutes on this project's present machine beside other runs |

`make sim` draws the first integrator first, since the top bench simulates
its extracted netlist. The decimator's benches also need Icarus Verilog,
Yosys with read_slang and OpenROAD with the OpenROAD flow scripts under
$FLOW_HOME. CI (.ci/run) runs `make test`, the drawn block's configuration
and the macro's configuration side by side, each `signoff run` whole, and
prints the pending list.

The other targets are given in the table below.

| Target | What it does |
|---|---|
| make signoff | every row of signoff/olats.toml at every corner |
| make bench BENCH=int1_ac CORNER=ss_cold | one bench at one corner |
| make layout | draws the first integrator into build/gds/olats_int1.gds with KLayout |
| make plot RUN_NAME=... | renews doc/olats_int1_layout.png from the layout, with the checks of a finished run of signoff/olats_int1.toml |
| make logic | the decimator's cocotb bench in Icarus (bench logic) |
| make flow | the decimator through the stock OpenROAD flow (bench flow) |
| make datasheet RUN_NAME=... | the datasheet's row table and plots from a finished `signoff run` in build/signoff |
| make alpha | front-end two-point residual against α at the three corners |
| make typical-gain | makes olats/typical.py again from bench trim at tt |
| make crossings | the benches at the crossed corners of verification/crossings.toml, outside CI, into doc/verification.rst |

signoff holds each figure to the specification's limits. Its last line is
the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list, signoff/pending,
which CI prints.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, olats_mod on top |
| layout/ | KLayout scripts of the drawn first integrator and its picture |
| rtl/ | olats_decim in SystemVerilog |
| flow/ | configuration and constraints of the decimator's OpenROAD flow |
| benches/ | ngspice decks, one a specification row group |
| olats/ | the model, decimation, measurement code of the benches, trim fit, noise estimate, plots and the datasheet table |
| signoff/ | the locked limits, the project's benches and rows, the pending list |
| verification/ | configuration of the crossed corners, run outside CI |
| tests/ | pytest cases of the model and measurement code, the decimator's cocotb bench (tests/logic), planted faults, test inputs |
| doc/ | datasheet, design review, design notes, verification at the crossed corners, decimator description, plots |
