OLATS first integrator, noise in its integrate and reset phases
* ----------------------------------------------------------------------------
* noise_int1.sp    First-integrator noise across C_I1 and at the summing nodes
* ----------------------------------------------------------------------------
* A template: olats.noise_bench fills in the header, the netlist and the
* capacitors of the kept-charge and joined-plate probes. The operating
* points are those of bench int1_ac, with the loop closed at the opamp
* outputs and the next stage as load. Every spectrum is written to its own file, frequency and
* onoise_spectrum.

.include "@HEADER@"
.include "@NETLIST@"

.param cfg = 1
.param sel = 1
.param vy  = {0.5*vdd}
.param vr  = {0.81*vdd}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

VDD   vdd  0 {vdd}
VPD   pd_n 0 {vdd}
XBIAS vdd  0 pd_n ibp vbp vbpo olats_bias

* ----------------------------------------------------------------------------
* Phase levels
* ----------------------------------------------------------------------------
* cfg = 1 integrate (phase 2), cfg = 0 the end of reset (phase 1, c1 high).
* sel = 1 puts C_V on the summing nodes (d = 1), sel = 0 puts C_DELTA there
* (d = 0). The compensation window c1 is high in both, so the selected plate
* and the CMFB far nodes sit on the summing nodes at the end of each phase.

VP1   p1   0 {(1-cfg)*vdd}
VP1N  p1_n 0 {cfg*vdd}
VP2   p2   0 {cfg*vdd}
VP2N  p2_n 0 {(1-cfg)*vdd}
VR1N  r1_n 0 {cfg*vdd}
VS1V  s1v  0 {sel*vdd}
VS1D  s1d  0 {(1-sel)*vdd}
VC1   c1   0 {vdd}
VC1N  c1_n 0 0
VG1V  g1v  0 {(1-sel)*vdd}
VG1D  g1d  0 {sel*vdd}

* ----------------------------------------------------------------------------
* First integrator
* ----------------------------------------------------------------------------
* Emitters held by the bench, so that the front end's own noise is left to
* bench noise_fe. VA carries the ac input to which the noise is referred.

VA    a    0 dc 0.7 ac 1
VB    b    0 0.7
XINT1 vdd  0 a b y1p y1n y1p y1n vbpo p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v
+     c1 c1_n olats_int1

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------

VR2N  r2_n 0 {(1-cfg)*vdd}
VDQ   dq   0 {vdd}
VDQN  dq_n 0 0
XINT2 vdd  0 y1p y1n y2p y2n y2p y2n vbpo p1 p1_n p2 p2_n r2_n dq dq_n
+     olats_int2

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
* As in bench int1_ac, 1 Gohm from each output level to its summing node.
* noisy=0 keeps the servo out of the spectra, since its current noise would
* integrate on C_I1 below a few hundred hertz.

VSP   y1p  sp {cfg*vy + (1-cfg)*vr}
VSN   y1n  sn {cfg*vy + (1-cfg)*vr}
RSP   sp   xint1.sump 1e9 noisy=0
RSN   sn   xint1.sumn 1e9 noisy=0
VSP2  y2p  sp2 {(1-cfg)*vy + cfg*vr}
VSN2  y2n  sn2 {(1-cfg)*vy + cfg*vr}
RSP2  sp2  xint2.sump 1e9 noisy=0
RSN2  sn2  xint2.sumn 1e9 noisy=0

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* No load. q is the differential voltage across both C_I1, which is what the
* integrator keeps when p2 falls; sum is the differential summing node.
* kept is the charge that the summing nodes keep when p1 falls, over C_I1:
* the negative of the charge on the C_LS plates that leave them, since the
* two have no other way out. joined is the charge of the selected plates
* and the CMFB far nodes over C_I1, each behind its own switch, and both is
* sum plus joined; they give the same charge from the summing-node
* capacitance of the loop band, as a check.

BQ    q      0 v=v(y1p)-v(xint1.cip)-v(y1n)+v(xint1.cin)
BSUM  sum    0 v=v(xint1.sump)-v(xint1.sumn)
BJ    joined 0 v=(sel*(@CVA@*v(xint1.bva)-@CVB@*v(xint1.bvb))
+     +(1-sel)*(@CDB@*v(xint1.bdb)-@CDA@*v(xint1.bda))
+     +@CCM@*(v(xint1.fp)-v(xint1.fn)))/@CINT@
BBOTH both   0 v=v(sum)+v(joined)
BKEPT kept   0 v=@KEPT@

.option rshunt=1e15

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* integrate, C_V (d = 1)
alterparam cfg = 1
alterparam sel = 1
reset
op
echo "value integrate_cv_y1p = $&v(y1p)"
echo "value integrate_cv_sump = $&v(xint1.sump)"
noise v(q) va dec 20 1 10g
setplot noise1
wrdata int1_integrate_cv_q.dat onoise_spectrum inoise_spectrum
destroy all
noise v(sum) va dec 20 1 10g
setplot noise1
wrdata int1_integrate_cv_sum.dat onoise_spectrum
destroy all

* integrate, C_DELTA (d = 0)
alterparam cfg = 1
alterparam sel = 0
reset
op
echo "value integrate_cdelta_y1p = $&v(y1p)"
echo "value integrate_cdelta_sump = $&v(xint1.sump)"
noise v(q) va dec 20 1 10g
setplot noise1
wrdata int1_integrate_cdelta_q.dat onoise_spectrum inoise_spectrum
destroy all
noise v(sum) va dec 20 1 10g
setplot noise1
wrdata int1_integrate_cdelta_sum.dat onoise_spectrum
destroy all

* end of reset, C_V joined
alterparam cfg = 0
alterparam sel = 1
reset
op
echo "value reset_cv_y1p = $&v(y1p)"
echo "value reset_cv_sump = $&v(xint1.sump)"
noise v(kept) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cv_kept.dat onoise_spectrum
destroy all
noise v(sum) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cv_sum.dat onoise_spectrum
destroy all
noise v(joined) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cv_joined.dat onoise_spectrum
destroy all
noise v(both) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cv_both.dat onoise_spectrum
destroy all

* end of reset, C_DELTA joined
alterparam cfg = 0
alterparam sel = 0
reset
op
echo "value reset_cdelta_y1p = $&v(y1p)"
echo "value reset_cdelta_sump = $&v(xint1.sump)"
noise v(kept) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cdelta_kept.dat onoise_spectrum
destroy all
noise v(sum) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cdelta_sum.dat onoise_spectrum
destroy all
noise v(joined) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cdelta_joined.dat onoise_spectrum
destroy all
noise v(both) va dec 20 1 10g
setplot noise1
wrdata int1_reset_cdelta_both.dat onoise_spectrum
destroy all
rusage time
.endc

.end
