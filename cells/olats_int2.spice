* ----------------------------------------------------------------------------
* olats_int2.spice    Second unity-gain-reset integrator with feedback DAC
* ----------------------------------------------------------------------------
* Wire loads are estimated as 1 fF plus 0.5 fF per device terminal on the net.

.include olats_ota.spice
.include olats_lsh.spice

.subckt olats_int2 vdd vss y1p y1n y2p y2n o2p o2n vbp p1 p1_n p2 p2_n r2_n
+ dq dq_n

* ----------------------------------------------------------------------------
* Opamp halves and level shifter
* ----------------------------------------------------------------------------
* Larger CMFB capacitors and a small reference, because the input charge
* C_S2 (V_R1 - y1) already pushes the output common mode down every cycle.
* The CMFB far nodes follow the integrate phase, so this stage samples plainly.
* The opamp outputs o2p and o2n are ports of their own, joined to y2p and y2n
* one level up, so that a bench can open the loop there.

XOP    vdd vss sump hold o2p vbp olats_ota
XON    vdd vss sumn hold o2n vbp olats_ota
XLS    vdd vss sump sumn y2p y2n p2 p2_n p1 p1_n r2_n hold p1 p1_n olats_lsh
+      lsw=32.6u bgw=32.6u rsw=4u cmw=10.3u rfw=3.4u

* ----------------------------------------------------------------------------
* Input capacitors
* ----------------------------------------------------------------------------
* The bottom plate samples against ground while the first integrator
* integrates and takes C_S2 (V_R1 - y1) in while it resets.

XCSP   y1p  bsp  cap_cmim w=11.5u l=11.5u
XCSN   y1n  bsn  cap_cmim w=11.5u l=11.5u
XGSP   bsp  p2   vss  vss sg13_lv_nmos w=0.5u  l=0.13u       $ grounds C_S2 well within a phase
XGSN   bsn  p2   vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XSSP   bsp  p1   sump vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum, a summing-node switch
XSSN   bsn  p1   sumn vss sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------

XCIP   y2p  cip  cap_cmim w=16.3u l=16.3u
XCIN   y2n  cin  cap_cmim w=16.3u l=16.3u
XSIP   cip  p1   sump vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum, leaks the held state least
XSIN   cin  p1   sumn vss sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Feedback DAC
* ----------------------------------------------------------------------------
* One C_DAC2 per side, near plate on the summing node in phase 1 and grounded
* in phase 2. The far plate is a NOR of p2 and the decision on vdd. It sits at
* ground through phase 2 and rises in phase 1 only on the selected side (sump
* for dq = 1), so each phase 1 integrates C_DAC2 vdd on that side whatever the
* previous decision was. The decision settles only after phase 1 has begun,
* which is why the NOR is needed. Its pull-down from p2 is weak so the far
* plate falls after the near plate has been grounded.

XCDP   ndp  fdp  cap_cmim w=4u l=4u
XCDN   ndn  fdn  cap_cmim w=4u l=4u
XDSP   ndp  p1   sump vss sg13_lv_nmos w=0.15u l=0.13u       $ minimum, a summing-node switch
XDSN   ndn  p1   sumn vss sg13_lv_nmos w=0.15u l=0.13u
XDGP   ndp  p2   vss  vss sg13_lv_nmos w=0.5u  l=0.13u       $ grounds C_DAC2 well within a phase
XDGN   ndn  p2   vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* far plate, P side
XFVP   fmp  p2   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u       $ lifts the far plate early in phase 1
XFDP   fdp  dq_n fmp  vdd sg13_lv_pmos w=0.5u  l=0.13u
XFQP   fdp  dq_n vss  vss sg13_lv_nmos w=0.15u l=0.13u       $ narrow, static gate
XFGP   fdp  p2   vss  vss sg13_lv_nmos w=0.15u l=1u          $ weak, the far plate falls after the near one is grounded

* far plate, N side
XFVN   fmn  p2   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u
XFDN   fdn  dq   fmn  vdd sg13_lv_pmos w=0.5u  l=0.13u
XFQN   fdn  dq   vss  vss sg13_lv_nmos w=0.15u l=0.13u
XFGN   fdn  p2   vss  vss sg13_lv_nmos w=0.15u l=1u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XW1    sump vss cparasitic c=6f
XW2    sumn vss cparasitic c=6f
XW3    y2p  vss cparasitic c=6f
XW4    y2n  vss cparasitic c=6f
XW5    bsp  vss cparasitic c=2.5f
XW6    bsn  vss cparasitic c=2.5f
XW7    cip  vss cparasitic c=2f
XW8    cin  vss cparasitic c=2f
XW9    ndp  vss cparasitic c=2.5f
XW10   ndn  vss cparasitic c=2.5f
XW11   fdp  vss cparasitic c=3.5f
XW12   fdn  vss cparasitic c=3.5f
XW13   fmp  vss cparasitic c=2f
XW14   fmn  vss cparasitic c=2f
XW15   hold vss cparasitic c=3f

.ends olats_int2
