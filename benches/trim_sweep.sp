OLATS front end over temperature, one mismatch sample
* ----------------------------------------------------------------------------
* trim_sweep.sp    VBE and dVBE of both diodes, -40 to 85 C
* ----------------------------------------------------------------------------
* A template: olats.trim_bench fills in the header, the netlist and the
* temperature step. xbias and xfe must stay the first instances, in the same
* order as in trim_int.sp, so that both decks draw the same mismatch sample
* for the front end.

.include "@HEADER@"
.include "@NETLIST@"

* ----------------------------------------------------------------------------
* Supplies and front-end state
* ----------------------------------------------------------------------------
* state 0: A on one unit, B on eight (phase 1, dq = 0)
* state 1: A on eight units, B on one (phase 2, dq = 0)

VDD   vdd   0 {vdd}
VPD   pd_n  0 {vddd}
VST   state 0 0

BUA7  ua7_n 0 v={vddd}*(1-v(state))
BUB7  ub7_n 0 v={vddd}*v(state)
VUA1  ua1_n 0 0
VUB1  ub1_n 0 0
VGA   ga    0 0
VGB   gb    0 0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias vdd 0 pd_n ibp vbp vbpo olats_bias
xfe   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe

* ----------------------------------------------------------------------------
* Temperature sweeps
* ----------------------------------------------------------------------------
* The temperature is swept in a DC analysis, which keeps the one mismatch
* draw of the run and the self-heating of npn13G2.

.control
set wr_singlescale
set wr_vecnames
save v(a) v(b)
dc temp -40 85 @STEP@
wrdata sweep_state0.dat v(a) v(b)
alter vst dc = 1
dc temp -40 85 @STEP@
wrdata sweep_state1.dat v(a) v(b)
rusage totiter time
.endc

.end
