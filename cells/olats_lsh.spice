* ----------------------------------------------------------------------------
* olats_lsh.spice    Reset level shifter and SC common-mode feedback
* ----------------------------------------------------------------------------
* olats_lsh_core holds the devices, with its inner nets as ports, so that the
* drawn first integrator can use it bare. olats_lsh adds the estimated wire
* loads, 1 fF plus 0.5 fF per device terminal on the net. Capacitor sides are
* parameters, since the two integrators use different values (defaults are
* the first integrator's):
*   lsw  C_LS                 bgw  C_LS bottom-plate load
*   rsw  reset shift          cmw  CMFB, each of two per side
*   rfw  CMFB reference

.subckt olats_lsh_core vdd vss xp xn yp yn rst rst_n itg itg_n win_n hold
+ fj fj_n tp bp dp fp ep tn bn dn fn en hm
+ lsw=32.6u bgw=32.6u rsw=4u cmw=8.1u rfw=6.25u

* ----------------------------------------------------------------------------
* C_LS, P side
* ----------------------------------------------------------------------------
* The top plate is precharged to vdd during the integrate phase and meets the
* output in the window before reset, while the bottom plate is still grounded.
* Charge sharing lifts the output, and the summing node never sees the step.
* In reset the bottom plate closes the unity-gain loop. Its load capacitor
* carries no charge outside reset and divides, before it reaches the summing
* node, the output dip that the next stage's input charge causes.

XCLSP  tp   bp    cap_cmim w=lsw l=lsw
XCBGP  bp   vss   cap_cmim w=bgw l=bgw
XMTVP  tp   itg_n vdd  vdd sg13_lv_pmos w=1u    l=0.13u      $ precharge has a whole phase
XMTYP  tp   win_n yp   vdd sg13_lv_pmos w=3u    l=0.13u      $ wide, the lift must finish in the shortest gap
XMBGP  bp   rst_n vss  vss sg13_lv_nmos w=2u    l=0.13u      $ holds the plate at ground against the lift
XMBXP  bp   rst   xp   vss sg13_lv_nmos w=0.15u l=0.13u      $ minimum, a summing-node switch

* ----------------------------------------------------------------------------
* C_LS, N side
* ----------------------------------------------------------------------------

XCLSN  tn   bn    cap_cmim w=lsw l=lsw
XCBGN  bn   vss   cap_cmim w=bgw l=bgw
XMTVN  tn   itg_n vdd  vdd sg13_lv_pmos w=1u    l=0.13u
XMTYN  tn   win_n yn   vdd sg13_lv_pmos w=3u    l=0.13u
XMBGN  bn   rst_n vss  vss sg13_lv_nmos w=2u    l=0.13u
XMBXN  bn   rst   xn   vss sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Reset shift
* ----------------------------------------------------------------------------
* The far plate rises at the start of reset, when the C_LS bottom plate has
* joined the summing node, and lowers the reset level by (C_RS/C_LS) vdd. It
* falls only in the integrate phase, with that plate grounded, so the return
* is lost. The weak pull-up keeps the rise slower than the plate switches.

XCRSP  bp   dp    cap_cmim w=rsw l=rsw
XMDVP  dp   rst_n vdd  vdd sg13_lv_pmos w=0.15u l=1u         $ weak, rises slower than the plate switches
XMDGP  dp   itg   vss  vss sg13_lv_nmos w=0.15u l=0.5u       $ narrow, falls over a whole phase
XCRSN  bn   dn    cap_cmim w=rsw l=rsw
XMDVN  dn   rst_n vdd  vdd sg13_lv_pmos w=0.15u l=1u
XMDGN  dn   itg   vss  vss sg13_lv_nmos w=0.15u l=0.5u

* ----------------------------------------------------------------------------
* Common-mode feedback, P side
* ----------------------------------------------------------------------------
* Equal capacitors from both outputs sample the reset level. On the summing
* node they cancel for the differential signal and pull the output common
* mode toward the reset level. The reference capacitor, whose driver rises in
* the integrate phase, moves that target down to mid-supply. Its driver falls
* only in reset, with the far node grounded, and a weak pull-down keeps that
* edge slow.
*
* The far node has controls of its own (fj, fj_n), because the first
* integrator joins it to the summing node late in reset, while the precharge
* and the reference pull-up must still follow the integrate phase.

XCCPP  yp   fp    cap_cmim w=cmw l=cmw
XCCNP  yn   fp    cap_cmim w=cmw l=cmw
XCRFP  fp   ep    cap_cmim w=rfw l=rfw
XMFGP  fp   fj_n  vss  vss sg13_lv_nmos w=0.5u  l=0.13u      $ empties the far node within the phase
XMFXP  fp   fj    xp   vss sg13_lv_nmos w=0.15u l=0.13u      $ minimum, a summing-node switch
XMEVP  ep   itg_n vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u      $ charges C_REF within the phase
XMEGP  ep   rst   vss  vss sg13_lv_nmos w=0.15u l=1u         $ weak, keeps the falling edge slow

* ----------------------------------------------------------------------------
* Common-mode feedback, N side
* ----------------------------------------------------------------------------

XCCNN  yn   fn    cap_cmim w=cmw l=cmw
XCCPN  yp   fn    cap_cmim w=cmw l=cmw
XCRFN  fn   en    cap_cmim w=rfw l=rfw
XMFGN  fn   fj_n  vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XMFXN  fn   fj    xn   vss sg13_lv_nmos w=0.15u l=0.13u
XMEVN  en   itg_n vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
XMEGN  en   rst   vss  vss sg13_lv_nmos w=0.15u l=1u

* ----------------------------------------------------------------------------
* Opamp hold
* ----------------------------------------------------------------------------
* NOR of win_n and rst on vdd, high only in the window before reset. It goes
* to the hold pins of both opamp halves and is held at ground otherwise.

XMHV1  hm   win_n vdd  vdd sg13_lv_pmos w=2u    l=0.13u      $ drives four hold gates within a nanosecond
XMHV2  hold rst   hm   vdd sg13_lv_pmos w=2u    l=0.13u
XMHG1  hold win_n vss  vss sg13_lv_nmos w=2u    l=0.13u      $ same drive as the pull-up
XMHG2  hold rst   vss  vss sg13_lv_nmos w=2u    l=0.13u

.ends olats_lsh_core

* ----------------------------------------------------------------------------
* Level shifter with wire loads
* ----------------------------------------------------------------------------

.subckt olats_lsh vdd vss xp xn yp yn rst rst_n itg itg_n win_n hold fj fj_n
+ lsw=32.6u bgw=32.6u rsw=4u cmw=8.1u rfw=6.25u

XCORE  vdd  vss xp xn yp yn rst rst_n itg itg_n win_n hold fj fj_n
+      tp bp dp fp ep tn bn dn fn en hm olats_lsh_core
+      lsw={lsw} bgw={bgw} rsw={rsw} cmw={cmw} rfw={rfw}

XW1    tp   vss cparasitic c=3f
XW2    bp   vss cparasitic c=4f
XW3    dp   vss cparasitic c=2.5f
XW4    fp   vss cparasitic c=4f
XW5    ep   vss cparasitic c=2.5f
XW6    tn   vss cparasitic c=3f
XW7    bn   vss cparasitic c=4f
XW8    dn   vss cparasitic c=2.5f
XW9    fn   vss cparasitic c=4f
XW10   en   vss cparasitic c=2.5f
XW11   hold vss cparasitic c=5f
XW12   hm   vss cparasitic c=2f

.ends olats_lsh
