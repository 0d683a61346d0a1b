OLATS opamp DC gain of both integrators for the model
* ----------------------------------------------------------------------------
* model_gain.sp    DC gain of each integrator's opamp half
* ----------------------------------------------------------------------------
* A template: olats.model_runs fills in the header and the netlist. The
* phases are held as in benches int1_ac and int2_ac, and each P half is opened
* at its opamp output. The gain is read at the opamp's own terminals at 10 Hz,
* first with the first integrator integrating (phase 2), then with the second
* integrating (phase 1).

.include "@HEADER@"
.include "@NETLIST@"

.param cfg = 1
.param vy  = {0.5*vdd}
.param vr  = {0.81*vdd}

* ----------------------------------------------------------------------------
* Supply, bias and phase levels
* ----------------------------------------------------------------------------
* cfg = 1 is phase 2 with dq = 1, cfg = 0 is phase 1 with dq = 1. The
* compensation window c1 is high in both, as at the end of phase 1, so C_V
* and the CMFB far nodes of the first integrator sit on its summing nodes.

VDD   vdd  0 {vdd}
VPD   pd_n 0 {vdd}
XBIAS vdd  0 pd_n ibp vbp vbpo olats_bias

VP1   p1   0 {(1-cfg)*vdd}
VP1N  p1_n 0 {cfg*vdd}
VP2   p2   0 {cfg*vdd}
VP2N  p2_n 0 {(1-cfg)*vdd}
VR1N  r1_n 0 {cfg*vdd}
VR2N  r2_n 0 {(1-cfg)*vdd}
VS1V  s1v  0 {vdd}
VC1   c1   0 {vdd}
VC1N  c1_n 0 0
VG1V  g1v  0 0
VS1D  s1d  0 0
VG1D  g1d  0 {vdd}
VDQ   dq   0 {vdd}
VDQN  dq_n 0 0

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

VA    a    0 0.7
VB    b    0 0.7
XINT1 vdd  0 a b y1p y1n amp1 y1n vbpo p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v
+     c1 c1_n olats_int1
VX1   amp1 y1p dc 0 ac 1

XINT2 vdd  0 y1p y1n y2p y2n amp2 y2n vbpo p1 p1_n p2 p2_n r2_n dq dq_n
+     olats_int2
VX2   amp2 y2p dc 0 ac 1

VSTB  strobe 0 0
XCMP  vdd  0 y2p y2n strobe p1 p1_n p2 p2_n d d_n olats_cmp

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
* Each output is held at the level that the transient reaches in that phase
* through 1 Gohm, as in the loop-gain benches.

VSP   y1p  sp  {cfg*vy + (1-cfg)*vr}
VSN   y1n  sn  {cfg*vy + (1-cfg)*vr}
RSP   sp   xint1.sump 1e9
RSN   sn   xint1.sumn 1e9
VSP2  y2p  sp2 {(1-cfg)*vy + cfg*vr}
VSN2  y2n  sn2 {(1-cfg)*vy + cfg*vr}
RSP2  sp2  xint2.sump 1e9
RSN2  sn2  xint2.sumn 1e9

.option rshunt=1e15

.control
ac lin 1 10 10
let gain1 = mag(v(amp1)/(v(xint1.sump) - v(xint1.hold)))
set first = "$&gain1"
alterparam cfg = 0
reset
ac lin 1 10 10
let gain2 = mag(v(amp2)/(v(xint2.sump) - v(xint2.hold)))
set second = "$&gain2"
echo "gain_int1 = $first"
echo "gain_int2 = $second"
.endc

.end
