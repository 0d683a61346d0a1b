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

### 2.1 Last whole run

The first integrator is drawn (layout/olats_int1.py), and every bench that
instantiates it simulates its extracted netlist (capacitance only). The
other blocks are schematics with estimated wire loads. The figures of this
section come from the clean-clone CI run of revision feaa5d5 (`.ci/run`
with an empty HOME, `signoff run` of each configuration), which took
49 minutes on this project's 8-core machine, against the 30 minutes
aimed at. In that run signoff/olats.toml ended in SIGNOFF PASS (43 of 43 items
in 2486 s, all three planted faults caught in 459 s) and
signoff/olats_int1.toml in SIGNOFF PASS (DRC, LVS, extraction, the planted
crossed input pair caught by LVS, bench int1_ac, and own row
symmetry_worst at 0.101 %, bda/bdb). `signoff` labels every row of
signoff/olats.toml "on the schematic", because the configuration is of
kind models. The source column is taken from the netlist that each bench
simulated in that run.

The table below gives each row of the specification with the figure
closest to its limit over the corners and mismatch samples that the row
names. It was made by `make datasheet` (olats/datasheet.py) from that
run's figures, and the datasheet (doc/datasheet.rst) gives the same rows.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| trim_error_two_point | at most 2 C | 1.091 C | ff_hot sample 16 | model, fed with transistor sweeps (extracted olats_int1, other blocks schematic) | met |
| resolution | at most 0.1 C | 0.05811 C | ff_hot | model, estimate from .noise (extracted olats_int1, other blocks schematic) | met |
| int1_dc_gain | at least 50 dB | 55.97 dB | ff_hot | extracted olats_int1, other blocks schematic | met |
| int1_phase_margin_integrate | at least 55 deg | 72.53 deg | ff_hot | extracted olats_int1, other blocks schematic | met |
| int1_phase_margin_reset | at least 55 deg | 61.38 deg | ff_hot | extracted olats_int1, other blocks schematic | met |
| wake_time | at most 5 us | 0.7835 us | ss_cold | extracted olats_int1, other blocks schematic | met |
| powerdown_current | at most 1 uA | 0.1341 uA | ff_hot | extracted olats_int1, other blocks schematic | met |
| active_power | at most 250 uW | 122.3 uW | tt | extracted olats_int1, other blocks schematic | met |
| trim_error_one_point (stretch) | at most 3 C | 2.63 C | ff_hot sample 16 | model, fed with transistor sweeps (extracted olats_int1, other blocks schematic) | met |
| resolution_stretch (stretch) | at most 0.03 C | 0.05811 C | ff_hot | model, estimate from .noise (extracted olats_int1, other blocks schematic) | missed |
| function_typical | at most 0.02 | 0.004295 | tt | extracted olats_int1, other blocks schematic | met |
| function_corners | at most 0.02 | 0.009057 | ss_cold | extracted olats_int1, other blocks schematic | met |
| model_agreement | at most 0.02 | 0 | tt | extracted olats_int1, other blocks schematic | met |
| int2_phase_margin_integrate | at least 55 deg | 86.21 deg | ff_hot | schematic | met |
| int2_phase_margin_reset | at least 55 deg | 68.21 deg | ff_hot | schematic | met |
| bias_startup | at most 5 us | 1.604 us | ss_cold | schematic | met |
| logic_bench | at most 0 | 0 | no corner | RTL in Icarus | met |
| flow_route | at most 0 | 0 | flow slow and fast | routed layout, OpenROAD | met |
| flow_slack_slow | at least 0 ns | 0.2891 ns | flow slow and fast | routed layout, OpenROAD | met |
| flow_slack_fast | at least 0 ns | 0.1222 ns | flow slow and fast | routed layout, OpenROAD | met |
| int1_dc_gain_drawn | at least 50 dB | 55.97 dB | ff_hot | extracted olats_int1, other blocks schematic | met |

Every binding row is met. The one-point trim meets its stretch row at
every sample, and the resolution misses its stretch row at every corner.
The resolution is an estimate from .noise (OLATS design notes, sections
10.7 and 10.8).

Bench top runs the model's block runs beside olats_mod for wake and 128
counted cycles, then the model from the transistors' state before the count
with the VBE and ΔVBE of the same run. The density error is the 128-cycle
density against the charge balance μ_ref = C_DELTA·ΔVBE/(C_V·VBE +
C_DELTA·ΔVBE) from the capacitors of the simulated netlist, which include
the coupling of the extracted first integrator (OLATS design notes, section
8.7). The table below gives its figures in the same run.

| Corner | Density | μ_ref | Density error | Model density | Model difference | Equal bits | Power | Repeats | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.3594 | 0.3551 | 0.0043 | 0.3594 | 0.0000 | 68 | 122.3 uW | 0 | 1058 s |
| ss_cold, 1.08 V, -40 C | 0.2656 | 0.2747 | 0.0091 | 0.2656 | 0.0000 | 6 | 73.7 uW | 2 | 1781 s |
| ff_hot, 1.32 V, 85 C | 0.4297 | 0.4250 | 0.0047 | 0.4297 | 0.0000 | 32 | 198.5 uW | 2 | 2321 s |

The CPU time is that of every ngspice run of the bench (figure cpu_s),
including the model's block runs. A repeated run is one started again with
the next tolerance after a stop at an npn13G2 diode (OLATS design notes,
sections 5.9 and 13.8).

### 2.2 CPU time

The table below gives the CPU time of the command benches in the same run
(figure cpu_s). The deck benches print no CPU time. Each of their runs
ended within the wall time given, with every run of the configuration
started at once.

| Bench | Runs | CPU time a run | Repeated runs |
|---|---|---|---|
| top | tt, ss_cold, ff_hot | 1058, 1781, 2321 s | 0, 2, 2 |
| trim | 60 samples | 131 to 274 s, 10,829 s in all | see section 3 |
| trim | tt without mismatch | 194 s | 3 |
| noise | tt, ss_cold, ff_hot | 193, 189, 184 s | none |
| flow | once | 138 s | none |
| deck benches | every corner | no CPU figure; longest wall time a run: int1_ac 30 s, int2_ac 8 s, startup 54 s, fe_tran 74 s, cmp 77 s, ctrl 217 s, pd 282 s, wake 284 s | none |

Bench top at ff_hot set the wall time of the check. The 30-minute aim is
missed, and the stops at the diode are the largest part of what is left
(OLATS design notes, sections 13.5 and 13.8).

### 2.3 Other runs

In the same run the decimator passed its nine cocotb cases in Icarus (RTL),
and the stock flow routed it with no violation and with 0.289 ns and
0.122 ns of hold slack at the slow and fast corners (routed layout, OLATS
decimator description, section 5).

`make crossings` ran every block's shortest bench and bench top at the six
crossed corners of the specification's ranges at revision e83759a, on the
extracted first integrator (OLATS verification at crossed corners). Every
short bench meets its row there, bench ctrl included. Both runs of bench
top stop at the model's settling check, and stand open in the pending list
(OLATS design notes, section 13.9). The two crossings at ss, 1.32 V, -40 C
are rows of every CI run (powerdown_current_ss_high_supply and
wake_time_ss_high_supply, OLATS design notes, section 6.5).

The drawn first integrator measures 176 by 271 um (47,848 um², figure
olats_int1.area_um2 of signoff/olats_int1.toml in the CI run of revision
feaa5d5). Its picture is doc/olats_int1_layout.png.

The project's own rows guard the fixes of the design reviews (OLATS design
review, sections 1 to 7), the crossed corners, the compensation window and
the front end's share of the noise. The table below gives them from the CI
run of revision feaa5d5.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| summing_node_int1 | at least -50 mV | -28.22 mV | ss_cold | extracted olats_int1, other blocks schematic | met |
| summing_node_int2 | at least -50 mV | -16.08 mV | ff_hot | extracted olats_int1, other blocks schematic | met |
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
| frontend_settling | at most 20 uV | 0.6674 uV | ss_cold | schematic | met |
| reset_shift_int1 | at least 0.06 | 0.1808 | ss_cold | extracted olats_int1, other blocks schematic | met |
| reset_shift_int2 | at least 0.06 | 0.1772 | ff_hot | extracted olats_int1, other blocks schematic | met |
| wake_running | at most 5 us | 0.9589 us | ss_cold | extracted olats_int1, other blocks schematic | met |
| wake_clock_states | at most 0.2 mV | 5.519e-07 mV | ss_cold | extracted olats_int1, other blocks schematic | met |
| wake_phases_held | at most 0 | 0 | tt | extracted olats_int1, other blocks schematic | met |
| flow_electrical | at most 0 | 0 | flow slow and fast | routed layout, OpenROAD | met |
| powerdown_current_ss_high_supply | at most 1 uA | 0.0005127 uA | ss_cold vdd=1.32 vddd=1.32 | extracted olats_int1, other blocks schematic | met |
| wake_time_ss_high_supply | at most 5 us | 0.5626 us | ss_cold vdd=1.32 vddd=1.32 | extracted olats_int1, other blocks schematic | met |
| frontend_noise | at most 300 uV | 157.1 uV | ff_hot | model, estimate from .noise (extracted olats_int1, other blocks schematic) | met |
| trim_typical_gain | at most 0.2 % | 0.0004399 % | tt | model, fed with transistor sweeps (extracted olats_int1, other blocks schematic) | met |

## 3. Trim

A reading is T = G·μ + T0. The two-point trim sets G and T0 at -40 C and
85 C, the ends of the range, so that no temperature is read by
extrapolation. The one-point trim sets T0 alone at 25 C, the room insertion
of a tester, with the typical gain G = 846.15 C (olats/typical.py, made by
`make typical-gain` from bench trim at tt without mismatch on the extracted
mirrored first integrator at revision 9a419a8, model fed with transistor
runs). Row trim_typical_gain holds that constant within 0.2 % of the
present design's gain (0.00044 % in the CI run of revision feaa5d5).

Bench trim finds μ(T) of one mismatch sample from a front-end temperature
sweep and from olats_int1 runs at -40, 0, 27, 55 and 85 C, and takes the
density from the model's charge balance (OLATS design notes, sections 7.1
and 7.6). The table below gives its figures in the clean-clone CI run of
revision feaa5d5 (extracted first integrator, 20 samples a corner).

| Corner | Samples with a figure | Two-point error | One-point error | Samples repeated at a stop |
|---|---|---|---|---|
| tt | 20 of 20 | 0.28 C (sample 16) | 0.71 C (sample 16) | 15 |
| ss_cold | 20 of 20 | 0.22 C (sample 5) | 0.97 C (sample 10) | 14 |
| ff_hot | 20 of 20 | 1.09 C (sample 16) | 2.63 C (sample 16) | 4 |

doc/trim_error.png shows the density and the two-point error of every
sample. A sample took 131 to 274 s of CPU in that run (OLATS design notes,
section 13.8).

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
| make test | make, Python 3.11 with pip | under a minute (476 tests in 15 s on an idle machine) |
| make sim | make, Python 3.11, the `signoff` command (not part of this project), ngspice, KLayout with the IHP SG13G2 kit under $PDK_ROOT, Magic and Netgen for the extraction | about 20 minutes of one core (bench top at tt took 1,134 s of CPU in the CI run of revision feaa5d5, with its model's block runs on a second core) |

`make sim` draws the first integrator first, since the top bench simulates
its extracted netlist. The decimator's benches also need Icarus Verilog,
Yosys with read_slang and OpenROAD with the OpenROAD flow scripts under
$FLOW_HOME. CI (.ci/run) runs `make test`, the drawn block's configuration
and the macro's configuration side by side, each `signoff run` whole, with
the trim samples taking turns in one slot a core, and prints the pending
list.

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
