* ----------------------------------------------------------------------------
* olats_cmp.spice    latch comparator with level shift and grounded reset
* ----------------------------------------------------------------------------
* Wire loads are estimated as 1 fF plus 0.5 fF per device terminal on the net.

.subckt olats_cmp vdd vss inp inn strobe p1 p1_n p2 p2_n d d_n

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* The latch inputs lp and ln are grounded in phase 1 and float in phase 2,
* when the second integrator resets and the inputs rise by V_R2 - y2. A
* higher inp therefore leaves lp lower, and the latch turns that into d = 1.
* The CM-shift capacitors take vdd off both nodes at the start of phase 2,
* which sets the latch input common mode near 0.15 V at every corner. About
* 50 fF keeps the second integrator's load at its budget and gives the latch
* 0.75 of the input difference.

XCLP  inp  lp   cap_cmim w=5.7u l=5.7u
XCLN  inn  ln   cap_cmim w=5.7u l=5.7u
XMGP  lp   p1   vss  vss sg13_lv_nmos w=0.3u l=0.13u         $ grounds lp early in phase 1
XMGN  ln   p1   vss  vss sg13_lv_nmos w=0.3u l=0.13u

XCCP  cm   lp   cap_cmim w=2.6u l=2.6u
XCCN  cm   ln   cap_cmim w=2.6u l=2.6u
XMCP  cm   p1_n vdd  vdd sg13_lv_pmos w=0.5u l=0.13u         $ charges cm within phase 1
XMCN  cm   p2   vss  vss sg13_lv_nmos w=0.3u l=0.13u         $ takes vdd off cm at the start of phase 2

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* PMOS input pair into cross-coupled inverters. While strobe is low every
* inner node is grounded and the tail is off, so no current flows. After a
* decision the low side's PMOS is off, so none flows either.

XMSP  strobe_n strobe   vdd  vdd sg13_lv_pmos w=1u   l=0.13u $ strobe inverter, drives the tail and the resets
XMSN  strobe_n strobe   vss  vss sg13_lv_nmos w=0.5u l=0.13u

XMT   tail  strobe_n vdd  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 $ tail, decides 1 mV within t_hold
XMA   ia    lp       tail vdd sg13_lv_pmos w=2u   l=0.13u
XMB   ib    ln       tail vdd sg13_lv_pmos w=2u   l=0.13u
XMLA  xa    xb       ia   vdd sg13_lv_pmos w=1u   l=0.13u
XMLB  xb    xa       ib   vdd sg13_lv_pmos w=1u   l=0.13u
XMNA  xa    xb       vss  vss sg13_lv_nmos w=0.5u l=0.13u
XMNB  xb    xa       vss  vss sg13_lv_nmos w=0.5u l=0.13u

* reset
XMRA  xa    strobe_n vss  vss sg13_lv_nmos w=0.3u l=0.13u    $ reset, empties each node within the strobe low
XMRB  xb    strobe_n vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMRC  ia    strobe_n vss  vss sg13_lv_nmos w=0.3u l=0.13u
XMRD  ib    strobe_n vss  vss sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* Two inverters a side keep d and d_n low during reset and load the latch
* nodes equally.

XMBA1 ya   xa  vdd vdd sg13_lv_pmos w=0.5u l=0.13u           $ small load on the latch node
XMBA2 ya   xa  vss vss sg13_lv_nmos w=0.3u l=0.13u
XMBA3 d    ya  vdd vdd sg13_lv_pmos w=1u   l=0.13u           $ drives the decision register
XMBA4 d    ya  vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBB1 yb   xb  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMBB2 yb   xb  vss vss sg13_lv_nmos w=0.3u l=0.13u
XMBB3 d_n  yb  vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMBB4 d_n  yb  vss vss sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

XW1   inp      vss cparasitic c=1.5f
XW2   inn      vss cparasitic c=1.5f
XW3   lp       vss cparasitic c=3f
XW4   ln       vss cparasitic c=3f
XW5   cm       vss cparasitic c=3.5f
XW6   strobe   vss cparasitic c=2f
XW7   strobe_n vss cparasitic c=4f
XW8   tail     vss cparasitic c=2.5f
XW9   ia       vss cparasitic c=2.5f
XW10  ib       vss cparasitic c=2.5f
XW11  xa       vss cparasitic c=4.5f
XW12  xb       vss cparasitic c=4.5f
XW13  ya       vss cparasitic c=3f
XW14  yb       vss cparasitic c=3f
XW15  d        vss cparasitic c=2f
XW16  d_n      vss cparasitic c=2f
XW17  p1       vss cparasitic c=2f
XW18  p1_n     vss cparasitic c=1.5f
XW19  p2       vss cparasitic c=1.5f

.ends olats_cmp
