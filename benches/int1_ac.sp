int1_ac: first-integrator loop gain in integrate and reset
* ----------------------------------------------------------------------------
* int1_ac.sp    Loop gain of the first integrator in both phases
* ----------------------------------------------------------------------------
* Tian's method at the opamp outputs: a series voltage injection in one run
* and a shunt current injection in the next, combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2). In the integrate configuration and in the
* unjoined reset only the P half is opened at o1p, and the N half stays
* closed and loads the CMFB. With the sampling plate and the CMFB far nodes
* joined to the summing nodes in reset, the far nodes couple the two halves,
* so both outputs are opened at once, with equal injections for the
* common-mode loop and opposite ones for the differential loop. A failed
* measurement leaves its figure as "failed".

.param cfg  = 1
.param join = 1
.param sel  = 1
.param mode = 0
.param acv  = 1
.param aci  = 0
.param vy   = {0.5*vdd}
.param vr   = {0.81*vdd}

.include ../cells/olats_bias.spice
.include ../cells/olats_int1.spice
.include ../cells/olats_int2.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VPD   pd_n 0 {vdd}
XBIAS vdd  0 pd_n ibp vbp vbpo olats_bias

* ----------------------------------------------------------------------------
* Phase levels
* ----------------------------------------------------------------------------
* cfg = 1 integrate (phase 2), cfg = 0 reset (phase 1). join is c1, which is
* high in the integrate phase and in the late part of reset. sel is dq: 1
* puts C_V on the summing nodes, the smaller input capacitance and the
* higher feedback factor, 0 puts C_DELTA there. The plate that is not
* selected, and every plate while c1 is low, stays grounded.

VP1   p1   0 {(1-cfg)*vdd}
VP1N  p1_n 0 {cfg*vdd}
VP2   p2   0 {cfg*vdd}
VP2N  p2_n 0 {(1-cfg)*vdd}
VR1N  r1_n 0 {cfg*vdd}
VC1   c1   0 {join*vdd}
VC1N  c1_n 0 {(1-join)*vdd}
VS1V  s1v  0 {join*sel*vdd}
VS1D  s1d  0 {join*(1-sel)*vdd}
VG1V  g1v  0 {(1-join*sel)*vdd}
VG1D  g1d  0 {(1-join*(1-sel))*vdd}

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------
* Emitters at ac ground. mode = 0 opens the P half alone: the N injections
* are zero and VXN is a short. mode = 1 injects equally at both outputs
* (common mode), mode = -1 oppositely (differential).

VA    a    0 0.7
VB    b    0 0.7

XINT1 vdd  0 a b y1p y1n amp amn vbpo p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v
+     c1 c1_n olats_int1
VX    amp  y1p dc 0 ac {acv}
IX    0    y1p dc 0 ac {aci}
VXN   amn  y1n dc 0 ac {abs(mode)*acv} {90-90*mode}
IXN   0    y1n dc 0 ac {abs(mode)*aci} {90-90*mode}

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* The second integrator resets while the first integrates, and integrates
* while the first resets, so its C_S2 plates meet ground or a virtual ground.

VR2N  r2_n 0 {(1-cfg)*vdd}
VDQ   dq   0 {vdd}
VDQN  dq_n 0 0
XINT2 vdd  0 y1p y1n y2p y2n y2p y2n vbpo p1 p1_n p2 p2_n r2_n dq dq_n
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

* ----------------------------------------------------------------------------
* Configurations
* ----------------------------------------------------------------------------
* 0 integrate; 1 reset unjoined; 2 and 3 reset joined, differential, C_V and
* C_DELTA selected; 4 and 5 reset joined, common mode, C_V and C_DELTA.
* The mode is stored plus one, because compose reads '0 -1' as a subtraction.

.control
set num_threads=1
compose cfgs  values 1 0 0 0 0 0
compose joins values 1 0 1 1 1 1
compose sels  values 1 1 1 0 1 0
compose modes values 1 1 0 0 2 2
compose pms   values 0 0 0 0 0 0
compose ugfs  values 0 0 0 0 0 0
let lost = 0
let gain = 0
let c = 0
let j = 0
let s = 0
let m = 0
let k = 0
while k lt 6
  let c = cfgs[k]
  let j = joins[k]
  let s = sels[k]
  let m = modes[k] - 1
  alterparam cfg = $&c
  alterparam join = $&j
  alterparam sel = $&s
  alterparam mode = $&m

  * voltage injection
  alterparam acv = 1
  alterparam aci = 0
  reset
  ac dec 40 10 1e9
  set vplot = $curplot
  let tv = -(v(amp) + m * v(amn))/(v(y1p) + m * v(y1n))
  let av = -v(amp)/(v(xint1.sump) - v(xint1.hold))

  * current injection
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 40 10 1e9
  let ret = i(vx) + m * i(vxn)
  let ti = -ret/(ret + 1 + m * m)
  let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let mag = db(tl)
  let phs = 180 + cph(tl)*180/pi
  let ugf = -1
  let pm = -1000
  meas ac ugf when mag=0 fall=1
  meas ac pm find phs when mag=0 fall=1
  if (ugf lt 0) | (pm lt -999)
    let lost = lost + 1
  end
  let pms[k] = pm
  let ugfs[k] = ugf/1e6
  if k = 0
    let gain = db({$vplot}.av)[0]
  end
  let k = k + 1
end

* figures; the reset figure is the worst of the five reset configurations
let pmr = vecmin(pms[1,5])
let worst = 1
let k = 2
while k le 5
  if pms[k] lt pms[worst]
    let worst = k
  end
  let k = k + 1
end
let ugfr = ugfs[worst]
let pmu = pms[1]
let pmd = vecmin(pms[2,3])
let pmc = vecmin(pms[4,5])
let pmdv = pms[2]
let pmdd = pms[3]
let pmcv = pms[4]
let pmcd = pms[5]
let pmi = pms[0]
let ugfi = ugfs[0]
if lost = 0
  echo "dc_gain_db = $&gain"
  echo "pm_integrate_deg = $&pmi"
  echo "ugf_integrate_mhz = $&ugfi"
  echo "pm_reset_deg = $&pmr"
  echo "ugf_reset_mhz = $&ugfr"
  echo "pm_reset_unjoined_deg = $&pmu"
  echo "pm_reset_diff_deg = $&pmd"
  echo "pm_reset_cm_deg = $&pmc"
  echo "pm_reset_diff_cv_deg = $&pmdv"
  echo "pm_reset_diff_cdelta_deg = $&pmdd"
  echo "pm_reset_cm_cv_deg = $&pmcv"
  echo "pm_reset_cm_cdelta_deg = $&pmcd"
else
  echo "lost measurements: $&lost"
  foreach name dc_gain_db pm_integrate_deg ugf_integrate_mhz pm_reset_deg ugf_reset_mhz pm_reset_unjoined_deg pm_reset_diff_deg pm_reset_cm_deg
    echo "$name = failed"
  end
end
.endc

.end
