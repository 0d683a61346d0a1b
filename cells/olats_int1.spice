* ----------------------------------------------------------------------------
* olats_int1.spice    First unity-gain-reset integrator
* ----------------------------------------------------------------------------
* Drawn in layout/olats_int1.py. The extraction brings the wire loads, so the
* opamp halves and the level shifter are used bare.

.include olats_ota.spice
.include olats_lsh.spice

.subckt olats_int1 vdd vss a b y1p y1n o1p o1n vbp p1 p1_n p2 p2_n r1_n
+ s1d s1v g1d g1v c1 c1_n

* ----------------------------------------------------------------------------
* Opamp halves and level shifter
* ----------------------------------------------------------------------------
* The opamp outputs o1p and o1n are ports of their own, joined to y1p and y1n
* one level up, so that a bench can open the loop there. The CMFB far nodes
* follow the compensation window c1, like the sampling plates.

XOP    vdd vss sump hold o1p vbp tailp d1p xop zcp olats_ota_core
XON    vdd vss sumn hold o1n vbp tailn d1n xon zcn olats_ota_core
XLS    vdd vss sump sumn y1p y1n p1 p1_n p2 p2_n r1_n hold c1 c1_n
+      tp bp dp fp ep tn bn dn fn en hm olats_lsh_core
+      lsw=32.6u bgw=32.6u rsw=4u cmw=8.1u rfw=6.25u

* End dummies of the input pairs. Each ABBA pair has one at either end, so
* that its outer halves see the same diffusion and poly neighbours as the
* inner ones. Every terminal is on vdd, so they stay off and load no signal
* net.
XDPO   vdd  vdd  vdd  vdd sg13_lv_pmos w=4u    l=1u    $ as a pair half, outer end, P side
XDPI   vdd  vdd  vdd  vdd sg13_lv_pmos w=4u    l=1u    $ as a pair half, axis end, P side
XDNI   vdd  vdd  vdd  vdd sg13_lv_pmos w=4u    l=1u    $ as a pair half, axis end, N side
XDNO   vdd  vdd  vdd  vdd sg13_lv_pmos w=4u    l=1u    $ as a pair half, outer end, N side

* ----------------------------------------------------------------------------
* Sampling capacitors
* ----------------------------------------------------------------------------
* One unit is 6.3 um square, about 60 fF. C_V is one unit and C_DELTA seven,
* so alpha is exactly 7, the value with the smallest two-point trim residual
* of the front-end temperature sweep. Top plates on the emitters.

XCVA   a    bva  cap_cmim w=6.3u l=6.3u
XCDA1  a    bda  cap_cmim w=6.3u l=6.3u
XCDA2  a    bda  cap_cmim w=6.3u l=6.3u
XCDA3  a    bda  cap_cmim w=6.3u l=6.3u
XCDA4  a    bda  cap_cmim w=6.3u l=6.3u
XCDA5  a    bda  cap_cmim w=6.3u l=6.3u
XCDA6  a    bda  cap_cmim w=6.3u l=6.3u
XCDA7  a    bda  cap_cmim w=6.3u l=6.3u
XCVB   b    bvb  cap_cmim w=6.3u l=6.3u
XCDB1  b    bdb  cap_cmim w=6.3u l=6.3u
XCDB2  b    bdb  cap_cmim w=6.3u l=6.3u
XCDB3  b    bdb  cap_cmim w=6.3u l=6.3u
XCDB4  b    bdb  cap_cmim w=6.3u l=6.3u
XCDB5  b    bdb  cap_cmim w=6.3u l=6.3u
XCDB6  b    bdb  cap_cmim w=6.3u l=6.3u
XCDB7  b    bdb  cap_cmim w=6.3u l=6.3u

* Offset compensation. The selected plate leaves ground late in reset, once
* the emitters have stepped, and meets the summing node at the opamp's own
* offset and slow noise. It stays there to the end of the integrate phase, so
* it delivers C (V2 - V1) less the change of the summing node, and the offset
* cancels. olats_ctrl makes the selects break before make around c1.

* bottom plates to ground
XGVA   bva  g1v  vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XGDA   bda  g1d  vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XGVB   bvb  g1v  vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XGDB   bdb  g1d  vss  vss sg13_lv_nmos w=0.5u  l=0.13u

* bottom plates to the summing nodes
XSVA   bva  s1v  sump vss sg13_lv_nmos w=0.15u l=0.13u
XSDA   bda  s1d  sumn vss sg13_lv_nmos w=0.15u l=0.13u
XSVB   bvb  s1v  sumn vss sg13_lv_nmos w=0.15u l=0.13u
XSDB   bdb  s1d  sump vss sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
* The summing-node plate floats and holds the state from the end of phase 2
* until the next phase 2.

XCIP   y1p  cip  cap_cmim w=20u l=20u
XCIN   y1n  cin  cap_cmim w=20u l=20u
XSIP   cip  p2   sump vss sg13_lv_nmos w=0.15u l=0.13u
XSIN   cin  p2   sumn vss sg13_lv_nmos w=0.15u l=0.13u

.ends olats_int1
