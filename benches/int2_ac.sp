int2_ac: second-integrator opamp half, loop gain in integrate and reset
* ----------------------------------------------------------------------------
* int2_ac.sp    Loop gain of the second integrator in both phases
* ----------------------------------------------------------------------------
* The P half is opened at its opamp output o2p by Tian's method: a series
* voltage injection in one run and a shunt current injection in the next,
* combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The N half stays closed and
* loads the CMFB. A failed measurement leaves its figure as "failed".

.param cfg = 1
.param acv = 1
.param aci = 0
.param vy  = {0.5*vdd}
.param vr  = {0.81*vdd}

.include ../cells/olats_bias.spice
.include ../cells/olats_int2.spice
.include ../cells/olats_cmp.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VPD   pd_n 0 {vdd}
XBIAS vdd  0 pd_n ibp vbp vbpo olats_bias

* ----------------------------------------------------------------------------
* Phase levels
* ----------------------------------------------------------------------------
* cfg = 1 integrate (phase 1, dq = 1, C_DAC2 driven on the P side),
* cfg = 0 reset. The first integrator's outputs are ideal sources here.

VP1   p1   0 {cfg*vdd}
VP1N  p1_n 0 {(1-cfg)*vdd}
VP2   p2   0 {(1-cfg)*vdd}
VP2N  p2_n 0 {cfg*vdd}
VR2N  r2_n 0 {cfg*vdd}
VDQ   dq   0 {vdd}
VDQN  dq_n 0 0
VY1P  y1p  0 {0.8*vdd}
VY1N  y1n  0 {0.8*vdd}

* ----------------------------------------------------------------------------
* Second integrator
* ----------------------------------------------------------------------------

XINT2 vdd  0 y1p y1n y2p y2n amp y2n vbpo p1 p1_n p2 p2_n r2_n dq dq_n
+     olats_int2
VX    amp  y2p dc 0 ac {acv}
IX    0    y2p dc 0 ac {aci}

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* The comparator with its level-shift capacitors, latch held in reset

VSTB  strobe 0 0
XCMP  vdd  0 y2p y2n strobe p1 p1_n p2 p2_n d d_n olats_cmp

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
* Holds each output at the level the transient reaches in that phase through
* 1 Gohm, far above the capacitors' impedance near the unity-gain frequency.
* The opamp gain is read at its own terminals, so the servo does not enter it.

VSP   y2p  sp {cfg*vy + (1-cfg)*vr}
VSN   y2n  sn {cfg*vy + (1-cfg)*vr}
RSP   sp   xint2.sump 1e9
RSN   sn   xint2.sumn 1e9

.option rshunt=1e15

.control
set num_threads=1
set gain = failed
set pmi = failed
set ugfi = failed
set pmr = failed
set ugfr = failed
foreach c 1 0
  alterparam cfg = $c
  alterparam acv = 1
  alterparam aci = 0
  reset
  ac dec 40 10 1e9
  set vplot = $curplot
  let tv = -v(amp)/v(y2p)
  let av = -v(amp)/(v(xint2.sump) - v(xint2.hold))
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 40 10 1e9
  let ti = -i(vx)/(i(vx) + 1)
  let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let mag = db(tl)
  let phs = 180 + cph(tl)*180/pi
  meas ac ugf when mag=0 fall=1
  meas ac pm find phs when mag=0 fall=1
  let ugfm = ugf/1e6
  if $c = 1
    let a0 = db({$vplot}.av)[0]
    set gain = "$&a0"
    set pmi = "$&pm"
    set ugfi = "$&ugfm"
  else
    set pmr = "$&pm"
    set ugfr = "$&ugfm"
  end
end
echo "dc_gain_db = $gain"
echo "pm_integrate_deg = $pmi"
echo "ugf_integrate_mhz = $ugfi"
echo "pm_reset_deg = $pmr"
echo "ugf_reset_mhz = $ugfr"
.endc

.end
