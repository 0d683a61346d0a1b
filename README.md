# OLATS

OLATS is an on-die temperature-sensor macro for IHP SG13G2. Two npn13G2
diodes, biased from switched unit current sources at a 1:8 ratio, feed VBE
and ΔVBE to a pseudo-differential second-order charge-balancing delta-sigma
modulator built from unity-gain-reset integrators. The bitstream density is
μ = αΔVBE/(VBE + αΔVBE), with α = C_DELTA/C_V. A sinc² decimator over 1024
cycles of the 1.024 MHz clock will turn it into one reading a millisecond.

The sampling-capacitor top plates stay on the emitters. The front end steps
the bipolar currents for ΔVBE and grounds an emitter for VBE, so every
switch is a single sg13_lv NMOS at ground or at a summing node, or a single
sg13_lv PMOS at the supply.

## 1. Block diagram

```
          vdd (analog)                         vddd (digital)
            |                                      |
  pd_n -> olats_bias --ibp, vbp--> olats_fe  (nodes A, B: npn13G2 diodes, unit sources, ground switches)
                                   | A, B (capacitor top plates)
                                   v
                 +------------ olats_int1 (2 x olats_ota, olats_lsh, C_DELTA/C_V array, C_I1) --+
                 |                                                                              | y1p, y1n
                 |             olats_int2 (2 x olats_ota, olats_lsh, C_S2, C_I2, C_DAC2) <------+
                 |                                                                              | y2p, y2n
                 |             olats_cmp (level-shift and CM-shift caps, latch, grounded reset) <-+
                 |                                | d
  clk -----> olats_ctrl (RC-timed phases, raw-edge strobe, decision register, decode) --> bs
                                                  |
                                      olats_decim (sinc², holdoff; not built yet) --> result, valid
```

The cells are hand-written SPICE subcircuits in cells/, one block a file.
olats_mod joins them into the macro with ports vdd, vddd, vss, clk, pd_n
and bs.

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands set up and check a fresh machine from the project's root:

```
make sim     # the whole circuit (olats_mod, top bench) at the typical corner
make test    # the tests of the measurement code
```

`make sim` needs the `signoff` command, which this project does not
contain, and ngspice with the IHP SG13G2 kit under $PDK_ROOT. `make test`
needs Python 3 with numpy, scipy and pytest (requirements.txt). Other
targets: `make signoff` runs every row at every corner, and
`make bench BENCH=int1_ac CORNER=ss_cold` runs one bench at one corner.

signoff holds each figure to the specification's limits. Its last line is
the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the pending list, signoff/pending,
which CI prints.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, olats_mod on top |
| benches/ | ngspice decks, one a specification row group |
| olats/ | measurement code of the top bench (density, charge balance, power) |
| signoff/ | the locked limits, the project's benches and rows, the pending list |
| tests/ | pytest cases of the measurement code |
| doc/ | design review, design notes, decimator description |
