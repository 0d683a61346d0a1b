OLATS wake from power-down, clocks stopped in phase 1
* ----------------------------------------------------------------------------
* wake.sp    bias and front end waking from power-down
* ----------------------------------------------------------------------------

.include ../cells/olats_bias.spice
.include ../cells/olats_fe.spice

.param trelease=1u

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* Front end held in the phase-1 state with dq = 0: node a one unit, node b
* eight units.

VDD   vdd   0 {vdd}
VLOAD vddl  0 {vdd}
VPD   pd_src 0 pwl(0 0 {trelease} 0 {trelease+0.2n} {vddd})
RPD   pd_src pd_n 300

VUA1  ua1_s 0 0
VUA7  ua7_s 0 {vddd}
VGA   ga_s  0 0
VUB1  ub1_s 0 0
VUB7  ub7_s 0 0
VGB   gb_s  0 0
RUA1  ua1_s ua1_n 300
RUA7  ua7_s ua7_n 300
RGA   ga_s  ga    300
RUB1  ub1_s ub1_n 300
RUB7  ub7_s ub7_n 300
RGB   gb_s  gb    300

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
* The capacitors stand in for the first integrator's sampling capacitors. The
* wide devices stand in for the bias gates of the integrators and the
* comparator (24 units on vbp, 20 on ibp) and run from their own supply.

XBIAS vdd 0 pd_n ibp vbp olats_bias
XFE   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe
XCA   a 0 cap_cmim w=20.4u l=20.4u
XCB   b 0 cap_cmim w=20.4u l=20.4u
XWA   a 0 cparasitic c=10f
XWB   b 0 cparasitic c=10f

VGP   load_p 0 0.6
XLP   load_p vbp vddl vddl sg13_lv_pmos w=48u l=4u ng=8
VGN   vddl load_n 0.6
XLN   load_n ibp 0 0 sg13_lv_nmos w=20u l=4u ng=4
XWP   vbp 0 cparasitic c=30f
XWN   ibp 0 cparasitic c=30f

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* The settled time is the last sample at which any of the four nets is more
* than 0.2 mV from its value at the end of the run, counted from the release
* at 1 us. A bias that never started would look settled, so it is flagged
* with a time far over the limit.

.control
save v(vbp) v(ibp) v(a) v(b) v(vdd)
tran 2n 12u 0 2n
let final_vbp = v(vbp)[length(time) - 1]
let final_ibp = v(ibp)[length(time) - 1]
let final_a   = v(a)[length(time) - 1]
let final_b   = v(b)[length(time) - 1]
let away = (abs(v(vbp) - final_vbp) gt 2e-4) | (abs(v(ibp) - final_ibp) gt 2e-4) | (abs(v(a) - final_a) gt 2e-4) | (abs(v(b) - final_b) gt 2e-4)
let last_away = vecmax(away * time)
let settle_us = (last_away - 1u) * 1e6
if final_vbp > v(vdd)[length(time) - 1] - 0.2
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
let vbp_v = final_vbp
let ibp_v = final_ibp
let va_v = final_a
let vb_v = final_b
echo "vbp_v = $&vbp_v"
echo "ibp_v = $&ibp_v"
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
.endc

.end
