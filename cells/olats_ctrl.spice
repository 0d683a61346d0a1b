* ----------------------------------------------------------------------------
* olats_ctrl.spice    clock phases, decision register and decode
* ----------------------------------------------------------------------------
* Standard cells on vddd, and an rppd resistor and a cap_cmim in each delay
* element. Wire loads are estimated as 1 fF plus 0.5 fF per cell pin on the
* net.
*
* In power-down the clock enable is reset, so the gated clock stays low
* whatever clk does. The phases rest in phase 2, the strobe stays low and the
* register is held at dq = 0.

.subckt olats_ctrl vddd vss clk pd_n d p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d
+ g1v dq dq_n strobe ua1_n ua7_n ga ub1_n ub7_n gb bs c1 c1_n

* ----------------------------------------------------------------------------
* Clock enable
* ----------------------------------------------------------------------------
* The enable is set on the first falling clk edge after pd_n rises, so the
* gated clock starts with a whole high half period and never carries a runt
* pulse. The library has no falling-edge flip-flop, hence the inverter on
* CLK, whose delay also lets clk fall at the AND gate before the enable rises.

XENI   clk_n  clk    vddd vss sg13g2_inv_1
XEN    en     en_n   clk_n  vddd   pd_n   vddd vss sg13g2_dfrbp_1
XGCK   gclk   clk    en     vddd vss sg13g2_and2_2     $ drives the strobe buffer and the hold delay

* ----------------------------------------------------------------------------
* Strobe and hold delay
* ----------------------------------------------------------------------------
* Each delay is one RC element: a cell inverter drives an rppd resistor into a
* cap_cmim, and a cell inverter squares the ramp up again. Its delay is about
* 0.69 RC and hardly moves with the supply, so it spreads less over the
* corners than a gate delay, and only three nets move in it. A chain of
* sg13g2_dlygate4sd3_1 cells for the same 5 ns takes eleven cells, whose 44
* moving nets made the whole-circuit transient take hours a corner.

XSTB   strobe gclk   vddd vss sg13g2_buf_2     $ gated clk edge for the latch

XH1    h0     gclk   vddd vss sg13g2_inv_1     $ driver, its on-resistance is small beside the resistor
XHR    h0     h1     vss rppd w=0.5u l=33u     $ about 17 kohm (66 squares), sets t_hold with the capacitor
XHC    h1     vss    cap_cmim w=14u l=14u      $ 0.3 pF: t_hold about 5 ns at tt, 3 to 8 ns at every corner
XH2    a      h1     vddd vss sg13g2_inv_2     $ squares the ramp up; drives five gate inputs
XAN    a_n    a      vddd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Non-overlap generator
* ----------------------------------------------------------------------------
* ad is a delayed by one gap. Phase 1 is a and ad, phase 2 is neither, so
* each phase begins one gap after the other one ends, at both clk edges.

XG1    g0     a      vddd vss sg13g2_inv_1     $ same element as the hold delay
XGR    g0     g1     vss rppd w=0.5u l=33u
XGC    g1     vss    cap_cmim w=14u l=14u
XG2    ad     g1     vddd vss sg13g2_inv_1

XP1    p1     a      ad     vddd vss sg13g2_and2_2
XP2    p2     a      ad     vddd vss sg13g2_nor2_2
XP1N   p1_n   p1     vddd vss sg13g2_inv_4     $ drives the PMOS switch gates of the macro
XP2N   p2_n   p2     vddd vss sg13g2_inv_4

* ----------------------------------------------------------------------------
* Front-end phase
* ----------------------------------------------------------------------------
* The emitter nodes may move only while the bottom plates are grounded (phase
* 1) or on the summing nodes (phase 2). A node that moves in the gap drags a
* floating bottom plate below ground, where its switches conduct. ua7_n is ad
* one short RC element later, so it rises just after p1 and falls just after
* p2 rises. A follows ua7_n. The register takes the new d at the rising p1
* edge, so the new d is decoded before A leaves its phase-2 state.
*
* B's phase-1 state (8 units) does not depend on d, and B's phase-2 state
* uses the d held through phase 2. B is in its phase-1 state while ad or
* ua7_n is high, so it leaves phase 2 before dq changes and enters it only
* after p2 rises.

XF1    f0     ad     vddd vss sg13g2_inv_1
XFR    f0     f1     vss rppd w=0.5u l=7u      $ about 1.5 ns: twice the register and decode delay at ss_cold
XFC    f1     vss    cap_cmim w=14u l=14u
XF2    ua7_n  f1     vddd vss sg13g2_inv_2     $ seven unit-switch gates and the decode
XB1    bph    ad     ua7_n  vddd vss sg13g2_or2_1

* integrator reset windows
XR1N   r1_n   a      p2_n   vddd vss sg13g2_nand2_2
XR2N   r2_n   a_n    p1_n   vddd vss sg13g2_nand2_2

* ----------------------------------------------------------------------------
* Decision register
* ----------------------------------------------------------------------------

XREG   dq     dq_n   p1     d      pd_n   vddd vss sg13g2_dfrbp_1
XBS    bs     dq_n   vddd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Compensation window
* ----------------------------------------------------------------------------
* The timing capacitor charges through the resistor while phase 1 is high
* and is emptied by the NMOS while it is low, so every phase 1 starts the
* delay from ground. A mid-supply crossing of a capacitor that only the
* resistor discharges comes about 180 ns into phase 1 at this clock, before
* the front end has settled. cw rises at the crossing and falls when a rises,
* at the end of phase 2, and stays high through the gap between the phases.

XCR    p1     ct     vss rppd w=0.5u l=440u    $ about 230 kohm with the capacitor below, c1 about 250 ns into phase 1 at tt
XCC    ct     vss    cap_cmim w=32u l=32u      $ 1.5 pF, large beside the inverter input so the cell adds little
XCD    ct     p1_n   vss    vss sg13_lv_nmos w=1u l=0.13u  $ empties the capacitor within a few ns of the end of phase 1
XCT    ct_n   ct     vddd vss sg13g2_inv_1
XCW    cw     ct_n   a      vddd vss sg13g2_nand2_1

* c1 lies inside the wider window of cw and its delayed copy, so every plate
* and far-node switch breaks before its complement makes at both edges
XCY    cwd    cw     vddd vss sg13g2_dlygate4sd3_1
XC1    c1     cw     cwd    vddd vss sg13g2_and2_2
XC1N   c1_n   cw     cwd    vddd vss sg13g2_nor2_2

* ----------------------------------------------------------------------------
* First-integrator selects
* ----------------------------------------------------------------------------
* Each plate's ground switch is the complement of its summing-node switch over
* the wide window, and the plate that is not selected stays grounded.

XS1D   s1d    c1     dq_n   vddd vss sg13g2_and2_2
XS1V   s1v    c1     dq     vddd vss sg13g2_and2_2
XG1D   g1d    c1_n   dq     vddd vss sg13g2_or2_2
XG1V   g1v    c1_n   dq_n   vddd vss sg13g2_or2_2

* ----------------------------------------------------------------------------
* Front-end decode
* ----------------------------------------------------------------------------

* node A: 8 units in phase 2; 1 unit (d = 0) or grounded (d = 1) in phase 1
XUAX   uax    ua7_n  dq     vddd vss sg13g2_nand2_1
XUA1   ua1_n  uax    vddd vss sg13g2_inv_1
XGA    ga     uax    vddd vss sg13g2_inv_1

* node B: 8 units in phase 1; 1 unit (d = 0) or grounded (d = 1) in phase 2
XUB7   ub7_n  bph    vddd vss sg13g2_inv_1
XUB1   ub1_n  bph    dq_n   vddd vss sg13g2_nor2_1
XGB    gb     bph    dq_n   vddd vss sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

XW1    clk    vss cparasitic c=2.5f
XW9    clk_n  vss cparasitic c=1.5f
XW10   en     vss cparasitic c=1.5f
XW37   en_n   vss cparasitic c=1f
XW38   gclk   vss cparasitic c=2f
XW2    strobe vss cparasitic c=1.5f
XW3    a      vss cparasitic c=2.5f
XW4    a_n    vss cparasitic c=2.5f
XW5    p1     vss cparasitic c=4f
XW6    p2     vss cparasitic c=3f
XW7    p1_n   vss cparasitic c=2f
XW8    p2_n   vss cparasitic c=2f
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
XW29   ad     vss cparasitic c=2.5f
XW30   h0     vss cparasitic c=1.5f
XW31   h1     vss cparasitic c=1.5f
XW32   g0     vss cparasitic c=1.5f
XW33   g1     vss cparasitic c=1.5f
XW34   f0     vss cparasitic c=1.5f
XW35   f1     vss cparasitic c=1.5f
XW36   bph    vss cparasitic c=2.5f
XW39   ct     vss cparasitic c=2f
XW40   ct_n   vss cparasitic c=1.5f
XW41   cw     vss cparasitic c=2.5f
XW42   cwd    vss cparasitic c=2f
XW43   c1     vss cparasitic c=4f
XW44   c1_n   vss cparasitic c=4f

.ends olats_ctrl
