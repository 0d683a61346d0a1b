* ----------------------------------------------------------------------------
* olats_fe.spice    bipolar front end with switched unit sources
* ----------------------------------------------------------------------------
* Wire loads are estimated as 1 fF plus 0.5 fF per device terminal on the net.
* Short NMOS and long PMOS are used wherever a device must leak little at
* 85 C, because long NMOS devices have the lower threshold in this process.

.subckt olats_fe vdd vss pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
* Both sides are stacked so that two devices are off in either state.

XMIP1 pdbp pd_n vdd  vdd sg13_lv_pmos w=0.3u l=0.5u   $ static logic, low leakage
XMIP2 pdb  pd_n pdbp vdd sg13_lv_pmos w=0.3u l=0.5u
XMIN2 pdb  pd_n pdbn vss sg13_lv_nmos w=0.3u l=0.13u
XMIN1 pdbn pd_n vss  vss sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Diodes and ground switches
* ----------------------------------------------------------------------------
* Nx=4 is the size at which the model's parameters are given. By the model's
* scaling it has a quarter of the emitter resistance of Nx=1, about a quarter
* of its thermal resistance, and a VBE lower by (kT/q) ln 4, which the unit
* sources need for headroom at 1.08 V and -40 C. The dVBE error of the
* emitter resistance and the self-heating at 8 units shrink in that ratio.

XQA  a a vss vss npn13G2 Nx=4
XQB  b b vss vss npn13G2 Nx=4

* The ground switches leak from the node in every phase that they are off,
* which makes a VBE error at 85 C, so they have minimum length.
XGA  a ga   vss vss sg13_lv_nmos w=0.5u  l=0.13u  $ grounds the node well within a phase
XGB  b gb   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPA  a pdb  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ holds the node only in power-down
XPB  b pdb  vss vss sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Unit sources
* ----------------------------------------------------------------------------
* A control low turns the unit on. An off unit has its source node grounded,
* so its drain current stops within nanoseconds instead of decaying.

* node a, one unit
XSA1 sa1  ua1_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u  $ little drop, long enough to leak little
XDA1 sa1  ua1_n vss  vss sg13_lv_nmos w=0.15u l=0.13u  $ only discharges a few fF
XUA1 a    vbp   sa1  vdd sg13_lv_pmos w=2u    l=4u  $ unit device of the bias mirror

* node a, seven units
XSA2 sa2  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA2 sa2  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA2 a    vbp   sa2  vdd sg13_lv_pmos w=2u    l=4u
XSA3 sa3  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA3 sa3  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA3 a    vbp   sa3  vdd sg13_lv_pmos w=2u    l=4u
XSA4 sa4  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA4 sa4  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA4 a    vbp   sa4  vdd sg13_lv_pmos w=2u    l=4u
XSA5 sa5  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA5 sa5  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA5 a    vbp   sa5  vdd sg13_lv_pmos w=2u    l=4u
XSA6 sa6  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA6 sa6  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA6 a    vbp   sa6  vdd sg13_lv_pmos w=2u    l=4u
XSA7 sa7  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA7 sa7  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA7 a    vbp   sa7  vdd sg13_lv_pmos w=2u    l=4u
XSA8 sa8  ua7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDA8 sa8  ua7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUA8 a    vbp   sa8  vdd sg13_lv_pmos w=2u    l=4u

* node b, one unit
XSB1 sb1  ub1_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB1 sb1  ub1_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB1 b    vbp   sb1  vdd sg13_lv_pmos w=2u    l=4u

* node b, seven units
XSB2 sb2  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB2 sb2  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB2 b    vbp   sb2  vdd sg13_lv_pmos w=2u    l=4u
XSB3 sb3  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB3 sb3  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB3 b    vbp   sb3  vdd sg13_lv_pmos w=2u    l=4u
XSB4 sb4  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB4 sb4  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB4 b    vbp   sb4  vdd sg13_lv_pmos w=2u    l=4u
XSB5 sb5  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB5 sb5  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB5 b    vbp   sb5  vdd sg13_lv_pmos w=2u    l=4u
XSB6 sb6  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB6 sb6  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB6 b    vbp   sb6  vdd sg13_lv_pmos w=2u    l=4u
XSB7 sb7  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB7 sb7  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB7 b    vbp   sb7  vdd sg13_lv_pmos w=2u    l=4u
XSB8 sb8  ub7_n vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDB8 sb8  ub7_n vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUB8 b    vbp   sb8  vdd sg13_lv_pmos w=2u    l=4u

* ----------------------------------------------------------------------------
* Dummy units
* ----------------------------------------------------------------------------
* Each one-unit source has a dummy that runs exactly while it is off and dumps
* its unit to ground. Without them the number of units on steps by one at
* every change of dq, and the gate charge of that unit kicks vbp by more than
* the bias recovers within a phase. With them, every transition turns on as
* many units as it turns off, and the front end draws a constant current.

XMDP1 uap  ua1_n vdd  vdd sg13_lv_pmos w=0.3u l=0.13u  $ stacked inverter, fast edge
XMDP2 ua1  ua1_n uap  vdd sg13_lv_pmos w=0.3u l=0.13u
XMDN2 ua1  ua1_n uan  vss sg13_lv_nmos w=0.3u l=0.13u
XMDN1 uan  ua1_n vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMDP3 ubp  ub1_n vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
XMDP4 ub1  ub1_n ubp  vdd sg13_lv_pmos w=0.3u l=0.13u
XMDN4 ub1  ub1_n ubn  vss sg13_lv_nmos w=0.3u l=0.13u
XMDN3 ubn  ub1_n vss  vss sg13_lv_nmos w=0.3u l=0.13u

XSAD sad  ua1   vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDAD sad  ua1   vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUAD vss  vbp   sad  vdd sg13_lv_pmos w=2u    l=4u  $ same gate charge as a unit
XSBD sbd  ub1   vdd  vdd sg13_lv_pmos w=2u    l=0.5u
XDBD sbd  ub1   vss  vss sg13_lv_nmos w=0.15u l=0.13u
XUBD vss  vbp   sbd  vdd sg13_lv_pmos w=2u    l=4u

* ----------------------------------------------------------------------------
* Grounding compensation
* ----------------------------------------------------------------------------
* A node that is grounded with dq = 1 falls by a VBE, and the drain overlap of
* its eight units pulls vbp down by a charge that no other transition returns.
* The ground control rises at the same time, and these capacitors return
* about that charge. The value was set on the fe_tran bench at tt, schematic.

XCCA ga vbp cap_cmim w=1.6u l=1.6u  $ about 4 fF by the kit model
XCCB gb vbp cap_cmim w=1.6u l=1.6u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

XW1  vdd    vss cparasitic c=30f
XW2  vbp    vss cparasitic c=11f
XW3  pd_n   vss cparasitic c=3f
XW4  pdb    vss cparasitic c=3f
XW5  pdbp   vss cparasitic c=2f
XW6  pdbn   vss cparasitic c=2f
XW7  a      vss cparasitic c=7f
XW8  b      vss cparasitic c=7f
XW9  ua1_n  vss cparasitic c=4f
XW10 ua7_n  vss cparasitic c=8f
XW11 ga     vss cparasitic c=2f
XW12 ub1_n  vss cparasitic c=4f
XW13 ub7_n  vss cparasitic c=8f
XW14 gb     vss cparasitic c=2f
XW15 sa1    vss cparasitic c=2.5f
XW16 sa2    vss cparasitic c=2.5f
XW17 sa3    vss cparasitic c=2.5f
XW18 sa4    vss cparasitic c=2.5f
XW19 sa5    vss cparasitic c=2.5f
XW20 sa6    vss cparasitic c=2.5f
XW21 sa7    vss cparasitic c=2.5f
XW22 sa8    vss cparasitic c=2.5f
XW23 sb1    vss cparasitic c=2.5f
XW24 sb2    vss cparasitic c=2.5f
XW25 sb3    vss cparasitic c=2.5f
XW26 sb4    vss cparasitic c=2.5f
XW27 sb5    vss cparasitic c=2.5f
XW28 sb6    vss cparasitic c=2.5f
XW29 sb7    vss cparasitic c=2.5f
XW30 sb8    vss cparasitic c=2.5f
XW31 ua1    vss cparasitic c=4f
XW32 ub1    vss cparasitic c=4f
XW33 uap    vss cparasitic c=2f
XW34 uan    vss cparasitic c=2f
XW35 ubp    vss cparasitic c=2f
XW36 ubn    vss cparasitic c=2f
XW37 sad    vss cparasitic c=2.5f
XW38 sbd    vss cparasitic c=2.5f

.ends olats_fe
