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

## 1. Block diagram

```
          vdd (analog)                         vddd (digital)
            |                                      |
  pd_n -> olats_bias ----vbp----> olats_fe  (nodes A, B: npn13G2 diodes, unit sources, ground switches)
                                   | A, B (capacitor top plates)
                                   v
                 +------------ olats_int1 (2 x olats_ota, olats_lsh, C_DELTA/C_V array, C_I1) --+
                 |                                                                              | y1p, y1n
                 |             olats_int2 (2 x olats_ota, olats_lsh, C_S2, C_I2, C_DAC2) <------+
                 |                                                                              | y2p, y2n
                 |             olats_cmp (level-shift and CM-shift caps, latch, grounded reset) <-+
                 |                                | d
  clk -----> olats_ctrl (clock enable, RC-timed phases, strobe, decision register, decode) --> bs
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

The table below gives each row of the specification with its worst figure
over the corners that the row names, the source of that figure and the run
that made it. The first integrator is drawn (layout/olats_int1.py), and
every bench that instantiates it simulates its extracted netlist
(capacitance only). The other blocks are schematics with estimated wire
loads. Runs named `sim` are `signoff sim` of the row's bench at each corner,
one corner a run, on the sources of this revision unless the row says
otherwise. An open row is listed in signoff/pending with its reason.

| Row | Limit | Figure | Worst corner | Source and run | Status |
|---|---|---|---|---|---|
| function_typical (density error) | at most 0.02 | 0.0043 | tt | extracted, sim top | met |
| function_corners (density error) | at most 0.02 | 0.0091 | ss_cold | extracted, sim top | met |
| active_power | at most 250 uW | 106.7 uW | tt | extracted, sim top | met |
| int1_dc_gain | at least 50 dB | 56.0 dB | ff_hot | extracted, sim int1_ac | met |
| int1_phase_margin_integrate | at least 55 deg | 71.7 deg | ff_hot | extracted, sim int1_ac | met |
| int1_phase_margin_reset | at least 55 deg | 60.0 deg | ff_hot | extracted, sim int1_ac | met |
| int1_dc_gain_drawn | at least 50 dB | 56.0 dB | ff_hot | extracted, `signoff run signoff/olats_int1.toml` | met |
| int2_phase_margin_integrate | at least 55 deg | 86.0 deg | ff_hot | schematic, CI run of the previous revision | met |
| int2_phase_margin_reset | at least 55 deg | 68.1 deg | ff_hot | schematic, CI run of the previous revision | met |
| wake_time | at most 5 us | 1.33 us | ss_cold | schematic first integrator, sim wake | met |
| bias_startup | at most 5 us | 2.26 us | ss_cold | schematic, CI run of the previous revision | met |
| powerdown_current | at most 1 uA | 0.124 uA | ff_hot | schematic first integrator, sim pd | met |
| trim_error_two_point | at most 2 C | 1.21 C | ff_hot | extracted, clean-clone CI run, 52 of 60 samples (section 3) | open, 8 samples give no figure |
| trim_error_one_point (stretch) | at most 3 C | 1.94 C | ss_cold | as above | met at the 52 samples that ran |
| model_agreement | at most 0.02 | none | | | open, no Python model yet |
| resolution, resolution_stretch | at most 0.1 C rms, 0.03 C rms | none | | | open, no noise estimate yet |
| logic_bench, flow_route, flow_slack_slow, flow_slack_fast | as specified | none | | | open, no decimator yet |

The density error is the 128-cycle bitstream density against the charge
balance μ_ref = C_DELTA·ΔVBE/(C_V·VBE + C_DELTA·ΔVBE), computed from the
capacitor values of the simulated netlist and the VBE and ΔVBE that nodes A
and B show in the same run. With the extracted first integrator the
capacitor values include the coupling from each emitter node to the switched
bottom plates (OLATS design notes, section 8.7). Bench top (extracted first
integrator, sim top) gives these figures at each corner:

| Corner | Density | μ_ref | Density error | VBE | ΔVBE | Power | Wake, clock running | Repeats | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.3594 | 0.3551 | 0.0043 | 0.701 V | 55.1 mV | 106.7 uW | 0.96 us | 0 | 900 s |
| ss_cold, 1.08 V, -40 C | 0.2656 | 0.2747 | 0.0091 | 0.782 V | 42.3 mV | 66.2 uW | 0.96 us | 1 | 1397 s |
| ff_hot, 1.32 V, 85 C | 0.4297 | 0.4251 | 0.0046 | 0.629 V | 66.4 mV | 167.4 uW | 0.96 us | 0 | 869 s |

The CPU time is that of the bench's ngspice runs (figure cpu_s), with four
to six other simulations on the machine. At ss_cold the first run stopped at
55.7 us with 'timestep too small' at the npn13G2 of node A, and the bench
repeated it with reltol 8e-5 (OLATS design notes, section 5.9). That corner
therefore took 1397 s, over the 15 minute aim for one corner, and the other
two took about 15 minutes on the loaded machine.

In power-down every clock state draws the same 0.124 uA at ff_hot (bench pd:
clk stopped low, stopped high and running). Bench wake settles in 1.15 us at
tt, 1.33 us at ss_cold and 1.07 us at ff_hot. These two benches ran with the
schematic first integrator, before the layout was merged.

`make crossings` ran every block's shortest bench at the six crossed
corners of the specification's ranges and the top bench at ff and at ss,
1.08 V and 85 C (schematic, doc/verification.rst). Every figure there meets
its row. The top bench at ss, 1.08 V, 85 C completed after one repeated run
(density error 0.0005). Bench wake could not find its operating point at
ss, 1.32 V, -40 C in that run, and bench pd not with the extracted first
integrator. Both converge with twice the operating-point iterations, and
both cases are rows (powerdown_current_ss_high_supply and
wake_time_ss_high_supply, OLATS design notes, section 6.5).

The drawn first integrator measures 184 by 324 um (59,388 um²) and passes
DRC and LVS (`signoff run signoff/olats_int1.toml`, SIGNOFF PASS, with the
planted cross-wired input pair caught by LVS). Its picture is
doc/olats_int1_layout.png.

The project's own rows guard the fixes of the design review (OLATS design
review, sections 1 to 4). The table below gives their worst figures.

| Row | Limit | Figure | Worst corner | Source and run |
|---|---|---|---|---|
| summing_node_int1 (lowest summing-node voltage) | at least -50 mV | -28.8 mV | ss_cold | extracted, sim top |
| summing_node_int2 | at least -50 mV | -16.9 mV | ff_hot | extracted, sim top |
| reset_shift_int1 (reset level below vdd, over vdd) | at least 0.06 | 0.180 | tt | extracted, sim top |
| reset_shift_int2 | at least 0.06 | 0.178 | ff_hot | extracted, sim top |
| wake_running (release to the last unsettled phase end) | at most 5 us | 0.96 us | every corner | extracted, sim top |
| wake_clock_states (clk stopped low against high) | at most 0.2 mV | 0.7 nV | tt | schematic, sim wake |
| wake_phases_held (p1 raised with clk stopped) | 0 | 0 | every corner | schematic, sim wake |
| comparator_decision (1 mV, real level shifters) | at most 3 ns | 1.94 ns | ss_cold | schematic, CI run of the previous revision |
| comparator_sign (wrong decisions) | 0 | 0 | every corner | schematic, CI run of the previous revision |
| frontend_settling (node error at phase end) | at most 20 uV | 6.1 uV | ss_cold | schematic, CI run of the previous revision |
| control_hold, control_hold_max (t_hold) | 3 to 8 ns | 3.79 to 7.29 ns | ff_hot, ss_cold | schematic, sim ctrl |
| control_gap, control_gap_max | 3 to 8 ns | 3.48 to 7.32 ns | ff_hot, ss_cold | schematic, sim ctrl |
| control_decode | at most 15 ns | 2.74 ns | ss_cold | schematic, CI run of the previous revision |
| control_decode_table (errors) | 0 | 0 | every corner | schematic, sim ctrl |
| frontend_phase_glitch | 0 ns | 0 ns | every corner | schematic, sim ctrl |

'signoff sim' labels a row on a bench with the extracted first integrator
"met on the schematic", because signoff/olats.toml is of kind models. The
run folder's netlist (cells.spice) holds the extracted olats_int1, and the
run's footer no longer names olats_int1 among the schematics.

## 3. Trim

A reading is T = G·μ + T0. The two-point trim sets G and T0 at -40 C and
85 C, the ends of the range, so that no temperature is read by
extrapolation. The one-point trim sets T0 alone at 25 C, the room insertion
of a tester, with the typical gain G = 844.80 C (olats/typical.py, made by
`make typical-gain` from bench trim at tt without mismatch).

Bench trim finds μ(T) of one mismatch sample from a front-end temperature
sweep and from olats_int1 runs at -40, 27 and 85 C (OLATS design notes,
section 7). In the clean-clone run of .ci/run (extracted first integrator,
four wake cycles, 20 samples a corner) it gave the figures below.

| Corner | Samples with a figure | Two-point error | One-point error |
|---|---|---|---|
| tt | 17 of 20 | 0.25 C | 1.56 C |
| ss_cold | 16 of 20 | 0.15 C | 1.94 C |
| ff_hot | 16 of 20 | 1.21 C | 1.84 C |

Samples 3, 11 and 17 at every corner, and ff_hot sample 16, integrate a
decision-0 charge more than 10 % off its ideal in a counted cycle, and the
bench's charge check stops them. That check takes a charge more than 10 %
off its ideal as a broken run, which the offsets of these samples exceed.
With a 50 % bound, ff_hot sample 3 gave 0.35 C, but that change has not been
run over every sample. ss_cold sample 18 stalled at a diode with every
tolerance. Row trim_error_two_point therefore stays open (design notes,
section 7.4.7). A run took 84 to 143 s of CPU, over the 90 s aim.

## 4. Use

Two commands set up and check a fresh machine from the project's root:

```
make sim     # the whole circuit (olats_mod, top bench) at the typical corner
make test    # the tests of the model and the measurement code
```

Both install the Python packages of requirements.txt (numpy, scipy,
pytest, cocotb and matplotlib) with pip first. `make sim` also needs the
`signoff` command, which this project does not contain, and ngspice with the
IHP SG13G2 kit under $PDK_ROOT. `make sim` draws the first integrator first,
since the top bench simulates its extracted netlist. The decimator's benches
also need Icarus Verilog, Yosys with read_slang and OpenROAD with the
OpenROAD flow scripts under $FLOW_HOME. CI (.ci/run) runs `make test` and
then `signoff run` of every configuration in signoff/.

The other targets are given in the table below.

| Target | What it does |
|---|---|
| make signoff | every row of signoff/olats.toml at every corner |
| make bench BENCH=int1_ac CORNER=ss_cold | one bench at one corner |
| make layout | draws the first integrator into build/gds/olats_int1.gds with KLayout |
| make plot | renews doc/olats_int1_layout.png from the layout |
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
