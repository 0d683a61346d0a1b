* ----------------------------------------------------------------------------
* olats_ctrl.spice    clock phases, decision register and decode
* ----------------------------------------------------------------------------
* Standard cells only, on vddd. Wire loads are estimated as 1 fF plus 0.5 fF
* per cell pin on the net.
*
* In power-down the register is held at dq = 0 and the phases keep following
* clk, so the front end and the integrators sit in the dq = 0 states.

.subckt olats_ctrl vddd vss clk pd_n d p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d
+ g1v dq dq_n strobe ua1_n ua7_n ga ub1_n ub7_n gb bs

* ----------------------------------------------------------------------------
* Strobe and hold delay
* ----------------------------------------------------------------------------
* A sg13g2_dlygate4sd3_1 takes 0.30 ns at ff_hot and 0.45 ns at ss_cold, so
* eleven of them hold t_hold above 3 ns at the fast corner. Every cell costs
* CPU time in the whole-circuit transient, so no chain is longer than that.

XSTB   strobe clk vddd vss sg13g2_buf_2

XH1    h1     clk    vddd vss sg13g2_dlygate4sd3_1
XH2    h2     h1     vddd vss sg13g2_dlygate4sd3_1
XH3    h3     h2     vddd vss sg13g2_dlygate4sd3_1
XH4    h4     h3     vddd vss sg13g2_dlygate4sd3_1
XH5    h5     h4     vddd vss sg13g2_dlygate4sd3_1
XH6    h6     h5     vddd vss sg13g2_dlygate4sd3_1
XH7    h7     h6     vddd vss sg13g2_dlygate4sd3_1
XH8    h8     h7     vddd vss sg13g2_dlygate4sd3_1
XH9    h9     h8     vddd vss sg13g2_dlygate4sd3_1
XH10   h10    h9     vddd vss sg13g2_dlygate4sd3_1
XH11   a      h10    vddd vss sg13g2_dlygate4sd3_1
XAN    a_n    a      vddd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Non-overlap generator
* ----------------------------------------------------------------------------
* Each phase is fed back through its own gap chain. Only the falling edge of
* p1d and p2d matters. The front-end phase af (ua7_n) is a tap of the p1
* chain, so it needs no chain of its own.

XP2    p2     a      p1d    vddd vss sg13g2_nor2_2
XP1    p1     a_n    p2d    vddd vss sg13g2_nor2_2
XP2N   p2_n   p2     vddd vss sg13g2_inv_4
XP1N   p1_n   p1     vddd vss sg13g2_inv_4

XU1    u1     p1     vddd vss sg13g2_dlygate4sd3_1
XU2    u2     u1     vddd vss sg13g2_dlygate4sd3_1
XU3    u3     u2     vddd vss sg13g2_dlygate4sd3_1
XU4    u4     u3     vddd vss sg13g2_dlygate4sd3_1
XU5    ua7_n  u4     vddd vss sg13g2_dlygate4sd3_1
XU6    u6     ua7_n  vddd vss sg13g2_dlygate4sd3_1
XU7    u7     u6     vddd vss sg13g2_dlygate4sd3_1
XU8    u8     u7     vddd vss sg13g2_dlygate4sd3_1
XU9    u9     u8     vddd vss sg13g2_dlygate4sd3_1
XU10   p1d    u9     vddd vss sg13g2_dlygate4sd3_1

XV1    v1     p2     vddd vss sg13g2_dlygate4sd3_1
XV2    v2     v1     vddd vss sg13g2_dlygate4sd3_1
XV3    v3     v2     vddd vss sg13g2_dlygate4sd3_1
XV4    v4     v3     vddd vss sg13g2_dlygate4sd3_1
XV5    v5     v4     vddd vss sg13g2_dlygate4sd3_1
XV6    v6     v5     vddd vss sg13g2_dlygate4sd3_1
XV7    v7     v6     vddd vss sg13g2_dlygate4sd3_1
XV8    v8     v7     vddd vss sg13g2_dlygate4sd3_1
XV9    v9     v8     vddd vss sg13g2_dlygate4sd3_1
XV10   p2d    v9     vddd vss sg13g2_dlygate4sd3_1

* integrator reset windows
XR1N   r1_n   a      p2_n   vddd vss sg13g2_nand2_2
XR2N   r2_n   a_n    p1_n   vddd vss sg13g2_nand2_2

* ----------------------------------------------------------------------------
* Decision register
* ----------------------------------------------------------------------------

XREG   dq     dq_n   p1     d      pd_n   vddd vss sg13g2_dfrbp_1
XBS    bs     dq_n   vddd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* First-integrator selects
* ----------------------------------------------------------------------------

XS1D   s1d    p2     dq_n   vddd vss sg13g2_and2_2
XS1V   s1v    p2     dq     vddd vss sg13g2_and2_2
XG1D   g1d    p1     s1v    vddd vss sg13g2_or2_2
XG1V   g1v    p1     s1d    vddd vss sg13g2_or2_2

* ----------------------------------------------------------------------------
* Front-end decode
* ----------------------------------------------------------------------------

XUB7   ub7_n  ua7_n  vddd vss sg13g2_inv_1
XUAX   uax    ua7_n  dq     vddd vss sg13g2_nand2_1
XUA1   ua1_n  uax    vddd vss sg13g2_inv_1
XGA    ga     uax    vddd vss sg13g2_inv_1
XUB1   ub1_n  ua7_n  dq_n   vddd vss sg13g2_nor2_1
XGB    gb     ua7_n  dq_n   vddd vss sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

XW1    clk    vss cparasitic c=2f
XW2    strobe vss cparasitic c=1.5f
XW3    a      vss cparasitic c=2.5f
XW4    a_n    vss cparasitic c=2.5f
XW5    p1     vss cparasitic c=4f
XW6    p2     vss cparasitic c=3f
XW7    p1_n   vss cparasitic c=2f
XW8    p2_n   vss cparasitic c=2f
XW9    p1d    vss cparasitic c=2f
XW10   p2d    vss cparasitic c=2f
XW11   r1_n   vss cparasitic c=1.5f
XW12   r2_n   vss cparasitic c=1.5f
XW13   d      vss cparasitic c=1.5f
XW14   pd_n   vss cparasitic c=1.5f
XW15   dq     vss cparasitic c=3f
XW16   dq_n   vss cparasitic c=4f
XW17   bs     vss cparasitic c=1.5f
XW18   s1d    vss cparasitic c=2f
XW19   s1v    vss cparasitic c=2f
XW20   g1d    vss cparasitic c=1.5f
XW21   g1v    vss cparasitic c=1.5f
XW22   ua7_n  vss cparasitic c=4f
XW23   ub7_n  vss cparasitic c=1.5f
XW24   uax    vss cparasitic c=2.5f
XW25   ua1_n  vss cparasitic c=1.5f
XW26   ga     vss cparasitic c=1.5f
XW27   ub1_n  vss cparasitic c=1.5f
XW28   gb     vss cparasitic c=1.5f
XW29   h1     vss cparasitic c=2f
XW30   h2     vss cparasitic c=2f
XW31   h3     vss cparasitic c=2f
XW32   h4     vss cparasitic c=2f
XW33   h5     vss cparasitic c=2f
XW34   h6     vss cparasitic c=2f
XW35   h7     vss cparasitic c=2f
XW36   h8     vss cparasitic c=2f
XW37   h9     vss cparasitic c=2f
XW38   h10    vss cparasitic c=2f
XW39   u1     vss cparasitic c=2f
XW40   u2     vss cparasitic c=2f
XW41   u3     vss cparasitic c=2f
XW42   u4     vss cparasitic c=2f
XW43   u6     vss cparasitic c=2f
XW44   u7     vss cparasitic c=2f
XW45   u8     vss cparasitic c=2f
XW46   u9     vss cparasitic c=2f
XW47   v1     vss cparasitic c=2f
XW48   v2     vss cparasitic c=2f
XW49   v3     vss cparasitic c=2f
XW50   v4     vss cparasitic c=2f
XW51   v5     vss cparasitic c=2f
XW52   v6     vss cparasitic c=2f
XW53   v7     vss cparasitic c=2f
XW54   v8     vss cparasitic c=2f
XW55   v9     vss cparasitic c=2f

.ends olats_ctrl
