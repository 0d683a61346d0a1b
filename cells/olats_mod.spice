* ----------------------------------------------------------------------------
* olats_mod.spice    OLATS modulator macro, all analog blocks and control
* ----------------------------------------------------------------------------

.include olats_bias.spice
.include olats_fe.spice
.include olats_int1.spice
.include olats_int2.spice
.include olats_cmp.spice
.include olats_ctrl.spice

.subckt olats_mod vdd vddd vss clk pd_n bs

* bias and front end
xbias vdd vss pd_n ibp vbp vbpo olats_bias
xfe   vdd vss pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe

* integrators
xint1 vdd vss a b y1p y1n y1p y1n vbpo p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v c1 c1_n
+     olats_int1
xint2 vdd vss y1p y1n y2p y2n y2p y2n vbpo p1 p1_n p2 p2_n r2_n dq dq_n olats_int2

* comparator and control
xcmp  vdd vss y2p y2n strobe p1 p1_n p2 p2_n d d_n olats_cmp
xctrl vddd vss clk pd_n d p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n strobe
+     ua1_n ua7_n ga ub1_n ub7_n gb bs c1 c1_n olats_ctrl

* wire load between blocks, about 20 um of metal a net
xwa    a     vss cparasitic c=4f
xwb    b     vss cparasitic c=4f
xwy1p  y1p   vss cparasitic c=3f
xwy1n  y1n   vss cparasitic c=3f
xwy2p  y2p   vss cparasitic c=3f
xwy2n  y2n   vss cparasitic c=3f
xwibp  ibp   vss cparasitic c=4f
xwvbp  vbp   vss cparasitic c=6f
xwvbpo vbpo  vss cparasitic c=6f
xwd    d     vss cparasitic c=2f
xwdn   d_n   vss cparasitic c=2f
xwp1   p1    vss cparasitic c=5f
xwp1n  p1_n  vss cparasitic c=5f
xwp2   p2    vss cparasitic c=5f
xwp2n  p2_n  vss cparasitic c=5f
xwr1n  r1_n  vss cparasitic c=3f
xwr2n  r2_n  vss cparasitic c=3f
xws1d  s1d   vss cparasitic c=3f
xws1v  s1v   vss cparasitic c=3f
xwg1d  g1d   vss cparasitic c=3f
xwg1v  g1v   vss cparasitic c=3f
xwc1   c1    vss cparasitic c=3f
xwc1n  c1_n  vss cparasitic c=3f
xwdq   dq    vss cparasitic c=3f
xwdqn  dq_n  vss cparasitic c=3f
xwstb  strobe vss cparasitic c=3f
xwua1  ua1_n vss cparasitic c=3f
xwua7  ua7_n vss cparasitic c=3f
xwga   ga    vss cparasitic c=3f
xwub1  ub1_n vss cparasitic c=3f
xwub7  ub7_n vss cparasitic c=3f
xwgb   gb    vss cparasitic c=3f
.ends olats_mod
