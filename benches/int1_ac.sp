int1_ac: first-integrator opamp half, loop gain in integrate and reset
* ----------------------------------------------------------------------------
* int1_ac.sp    Loop gain of the first integrator in both phases
* ----------------------------------------------------------------------------
* The P half is opened at its opamp output o1p by Tian's method: a series
* voltage injection in one run and a shunt current injection in the next,
* combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The N half stays closed and
* loads the CMFB. A failed measurement leaves its figure as "failed".

.param cfg = 1
.param acv = 1
.param aci = 0
.param vy  = {0.5*vdd}
.param vr  = {0.81*vdd}

.include ../cells/olats_bias.spice
.include ../cells/olats_int1.spice
.include ../cells/olats_int2.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VPD   pd_n 0 {vdd}
XBIAS vdd  0 pd_n ibp vbp olats_bias

* ----------------------------------------------------------------------------
* Phase levels
* ----------------------------------------------------------------------------
* cfg = 1 integrate (phase 2, dq = 1, so C_V is on the summing nodes, the
* smaller input capacitance and the higher feedback factor), cfg = 0 reset

VP1   p1   0 {(1-cfg)*vdd}
VP1N  p1_n 0 {cfg*vdd}
VP2   p2   0 {cfg*vdd}
VP2N  p2_n 0 {(1-cfg)*vdd}
VR1N  r1_n 0 {cfg*vdd}
VS1V  s1v  0 {cfg*vdd}
VC1   c1   0 {cfg*vdd}
VC1N  c1_n 0 {(1-cfg)*vdd}
VG1V  g1v  0 {(1-cfg)*vdd}

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------
* Emitters at ac ground. cfg = 1 puts the C_V plates on the summing nodes.

VA    a    0 0.7
VB    b    0 0.7
VS1D  s1d  0 0
VG1D  g1d  0 {vdd}

XINT1 vdd  0 a b y1p y1n amp y1n vbp p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v
+     c1 c1_n olats_int1
VX    amp  y1p dc 0 ac {acv}
IX    0    y1p dc 0 ac {aci}

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* The second integrator resets while the first integrates, and integrates
* while the first resets, so its C_S2 plates meet ground or a virtual ground.

VR2N  r2_n 0 {(1-cfg)*vdd}
VDQ   dq   0 {vdd}
VDQN  dq_n 0 0
XINT2 vdd  0 y1p y1n y2p y2n y2p y2n vbp p1 p1_n p2 p2_n r2_n dq dq_n
+     olats_int2

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
* Holds each output at the level the transient reaches in that phase through
* 1 Gohm, far above the capacitors' impedance near the unity-gain frequency.
* The opamp gain is read at its own terminals, so the servo does not enter it.

VSP   y1p  sp {cfg*vy + (1-cfg)*vr}
VSN   y1n  sn {cfg*vy + (1-cfg)*vr}
RSP   sp   xint1.sump 1e9
RSN   sn   xint1.sumn 1e9
VSP2  y2p  sp2 {(1-cfg)*vy + cfg*vr}
VSN2  y2n  sn2 {(1-cfg)*vy + cfg*vr}
RSP2  sp2  xint2.sump 1e9
RSN2  sn2  xint2.sumn 1e9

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
  let tv = -v(amp)/v(y1p)
  let av = -v(amp)/(v(xint1.sump) - v(xint1.hold))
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
