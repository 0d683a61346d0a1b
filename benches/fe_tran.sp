OLATS front-end settling against its DC values
* ----------------------------------------------------------------------------
* fe_tran.sp    front-end node error at the end of every phase
* ----------------------------------------------------------------------------

.include ../cells/olats_bias.spice
.include ../cells/olats_fe.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* The controls follow the decode at 1.024 MHz with dq = 0 0 1 1 0 1 from 4 us,
* after a wake in the phase-1 state. dq moves 3 ns before af, as it does
* behind the decision register, so B sees the same short glitches as in the
* macro. The dc values serve the reference runs, which hold one state
* (af_dc, dq_dc) each.

.param af_dc=1 dq_dc=0

VDD   vdd    0 {vdd}
VLOAD vddl   0 {vdd}
VPD   pd_src 0 dc {vddd} pwl(0 0 0.5u 0 0.5002u {vddd})
RPD   pd_src pd_n 300

VUA1  ua1_s  0 dc {vddd*af_dc*dq_dc} pwl(
+ 0 0  5.952u 0  5.9522u {vddd}  6.44u {vddd}
+ 6.4402u 0  6.928u 0  6.9282u {vddd}  7.416u {vddd}
+ 7.4162u 0  8.88u 0  8.8802u {vddd}  9.368u {vddd}
+ 9.3682u 0)
RUA1  ua1_s  ua1_n 300

VUA7  ua7_s  0 dc {vddd*af_dc} pwl(
+ 0 {vddd}  4.488u {vddd}  4.4882u 0  4.976u 0
+ 4.9762u {vddd}  5.464u {vddd}  5.4642u 0  5.952u 0
+ 5.9522u {vddd}  6.44u {vddd}  6.4402u 0  6.928u 0
+ 6.9282u {vddd}  7.416u {vddd}  7.4162u 0  7.904u 0
+ 7.9042u {vddd}  8.392u {vddd}  8.3922u 0  8.88u 0
+ 8.8802u {vddd}  9.368u {vddd}  9.3682u 0)
RUA7  ua7_s  ua7_n 300

VGA   ga_s   0 dc {vddd*af_dc*dq_dc} pwl(
+ 0 0  5.952u 0  5.9522u {vddd}  6.44u {vddd}
+ 6.4402u 0  6.928u 0  6.9282u {vddd}  7.416u {vddd}
+ 7.4162u 0  8.88u 0  8.8802u {vddd}  9.368u {vddd}
+ 9.3682u 0)
RGA   ga_s   ga 300

VUB1  ub1_s  0 dc {vddd*(1-af_dc)*dq_dc} pwl(
+ 0 0  5.949u 0  5.9492u {vddd}  5.952u {vddd}
+ 5.9522u 0  6.44u 0  6.4402u {vddd}  6.928u {vddd}
+ 6.9282u 0  7.416u 0  7.4162u {vddd}  7.901u {vddd}
+ 7.9012u 0  8.877u 0  8.8772u {vddd}  8.88u {vddd}
+ 8.8802u 0  9.368u 0  9.3682u {vddd})
RUB1  ub1_s  ub1_n 300

VUB7  ub7_s  0 dc {vddd*(1-af_dc)} pwl(
+ 0 0  4.488u 0  4.4882u {vddd}  4.976u {vddd}
+ 4.9762u 0  5.464u 0  5.4642u {vddd}  5.952u {vddd}
+ 5.9522u 0  6.44u 0  6.4402u {vddd}  6.928u {vddd}
+ 6.9282u 0  7.416u 0  7.4162u {vddd}  7.904u {vddd}
+ 7.9042u 0  8.392u 0  8.3922u {vddd}  8.88u {vddd}
+ 8.8802u 0  9.368u 0  9.3682u {vddd})
RUB7  ub7_s  ub7_n 300

VGB   gb_s   0 dc {vddd*(1-af_dc)*dq_dc} pwl(
+ 0 0  5.949u 0  5.9492u {vddd}  5.952u {vddd}
+ 5.9522u 0  6.44u 0  6.4402u {vddd}  6.928u {vddd}
+ 6.9282u 0  7.416u 0  7.4162u {vddd}  7.901u {vddd}
+ 7.9012u 0  8.877u 0  8.8772u {vddd}  8.88u {vddd}
+ 8.8802u 0  9.368u 0  9.3682u {vddd})
RGB   gb_s   gb 300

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
* Reference runs and transient
* ----------------------------------------------------------------------------
* Each phase end is taken 3 ns before af moves, where the sampling switch
* opens, by interpolation between the two samples around it. A state is
* numbered 1 - af + 2 dq: phase 1 and phase 2 with dq = 0, then with dq = 1.
* VDD feeds only the bias and the front end, and its current is averaged over
* the clocked cycles from its time integral.

.control
let state = 0
foreach state_af 1 0 1 0
  if state < 2
    alterparam dq_dc=0
  else
    alterparam dq_dc=1
  end
  alterparam af_dc=$state_af
  reset
  op
  let node_a = v(a)
  let node_b = v(b)
  set ref_a_$&state = $&node_a
  set ref_b_$&state = $&node_b
  let state = state + 1
end

alterparam af_dc=1
alterparam dq_dc=0
reset
save v(a) v(b) i(vdd)
tran 1n 10u 0 1n

compose t_end values 4.485u 4.973u 5.461u 5.949u 6.437u 6.925u 7.413u 7.901u 8.389u 8.877u 9.365u 9.853u
compose end_state values 0 1 0 1 2 3 2 3 0 1 2 3
compose ref_a values $ref_a_0 $ref_a_1 $ref_a_2 $ref_a_3
compose ref_b values $ref_b_0 $ref_b_1 $ref_b_2 $ref_b_3
compose worst_a values 0 0 0 0
compose worst_b values 0 0 0 0

let k = 0
while k < length(t_end)
  let t_at = t_end[k]
  let s = end_state[k]
  let below = time lt t_at
  let i_hi = floor(mean(below) * length(time) + 0.5)
  let i_lo = i_hi - 1
  let frac = (t_at - time[i_lo]) / (time[i_hi] - time[i_lo])
  let at_a = v(a)[i_lo] + frac * (v(a)[i_hi] - v(a)[i_lo])
  let at_b = v(b)[i_lo] + frac * (v(b)[i_hi] - v(b)[i_lo])
  let error_a = abs(at_a - ref_a[s]) * 1e6
  let error_b = abs(at_b - ref_b[s]) * 1e6
  if error_a > worst_a[s]
    let worst_a[s] = error_a
  end
  if error_b > worst_b[s]
    let worst_b[s] = error_b
  end
  let k = k + 1
end

let err_a_p1_uv = worst_a[0]
let err_a_p2_uv = worst_a[1]
let err_a_p1_dq1_uv = worst_a[2]
let err_a_p2_dq1_uv = worst_a[3]
let err_b_p1_uv = worst_b[0]
let err_b_p2_uv = worst_b[1]
let err_b_p1_dq1_uv = worst_b[2]
let err_b_p2_dq1_uv = worst_b[3]
let node_error_uv = vecmax(worst_a)
if vecmax(worst_b) > node_error_uv
  let node_error_uv = vecmax(worst_b)
end
let charge = integ(i(vdd))
let i_from = floor(mean(time lt t_end[0]) * length(time) + 0.5)
let i_to = floor(mean(time lt t_end[length(t_end) - 1]) * length(time) + 0.5)
let idd_active_ua = -1e6 * (charge[i_to] - charge[i_from]) / (time[i_to] - time[i_from])

let vbe8_v = ref_a[1]
let dvbe_mv = (ref_a[1] - ref_a[0]) * 1e3
echo "err_a_p1_uv = $&err_a_p1_uv"
echo "err_a_p2_uv = $&err_a_p2_uv"
echo "err_a_p1_dq1_uv = $&err_a_p1_dq1_uv"
echo "err_a_p2_dq1_uv = $&err_a_p2_dq1_uv"
echo "err_b_p1_uv = $&err_b_p1_uv"
echo "err_b_p2_uv = $&err_b_p2_uv"
echo "err_b_p1_dq1_uv = $&err_b_p1_dq1_uv"
echo "err_b_p2_dq1_uv = $&err_b_p2_dq1_uv"
echo "node_error_uv = $&node_error_uv"
echo "vbe8_v = $&vbe8_v"
echo "dvbe_mv = $&dvbe_mv"
echo "idd_active_ua = $&idd_active_ua"
.endc

.end
