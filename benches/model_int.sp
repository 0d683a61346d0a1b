OLATS modulator with the decisions forced, steps of both integrators
* ----------------------------------------------------------------------------
* model_int.sp    both integrators a cycle, for the model's parameters
* ----------------------------------------------------------------------------
* A template: olats.model_runs fills in the header, the netlist, the
* temperature, the decisions and the stop time. It is the deck of bench trim
* with the real second integrator and comparator in place of the C_S2
* capacitors, so that the first integrator's reset level sees its real load.

.include "@HEADER@"
.include "@NETLIST@"
.temp @TEMP@

.param tclk=976.5625n trelease=50n

* ----------------------------------------------------------------------------
* Supplies, clock, power-down and decision
* ----------------------------------------------------------------------------
* clk has 0.3 ns edges through 200 ohm, as in bench top. pd_n is released
* once and stays high. d stands for the comparator's decision and moves 1 ns
* after each rising clk edge, well before the register takes it at the rising
* p1 edge. The comparator itself drives only its own load (dc, dc_n).

VDD   vdd     0 {vdd}
VDDD  vddd    0 {vddd}
VCLK  clk_src 0 pulse(0 {vddd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
RCLK  clk_src clk 200
VPD   pd_src  0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vddd})
RPD   pd_src  pd_n 200
VD    d_src   0 pwl(@DECISIONS@)
RD    d_src   d 200

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias vdd 0 pd_n ibp vbp vbpo olats_bias
xfe   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe
xint1 vdd 0 a b y1p y1n y1p y1n vbpo p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v c1 c1_n
+     olats_int1
xint2 vdd 0 y1p y1n y2p y2n y2p y2n vbpo p1 p1_n p2 p2_n r2_n dq dq_n olats_int2
xcmp  vdd 0 y2p y2n strobe p1 p1_n p2 p2_n dc dc_n olats_cmp
xctrl vddd 0 clk pd_n d p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n strobe
+     ua1_n ua7_n ga ub1_n ub7_n gb bs c1 c1_n olats_ctrl

* loads of the comparator and the bitstream, one standard-cell input each
cdc    dc     0 2f
cdcn   dc_n   0 2f
cbs    bs     0 5f

* wire load between blocks, as in olats_mod
xwa    a      0 cparasitic c=4f
xwb    b      0 cparasitic c=4f
xwy1p  y1p    0 cparasitic c=3f
xwy1n  y1n    0 cparasitic c=3f
xwy2p  y2p    0 cparasitic c=3f
xwy2n  y2n    0 cparasitic c=3f
xwibp  ibp    0 cparasitic c=4f
xwvbp  vbp    0 cparasitic c=6f
xwvbpo vbpo   0 cparasitic c=6f
xwd    d      0 cparasitic c=2f
xwp1   p1     0 cparasitic c=5f
xwp1n  p1_n   0 cparasitic c=5f
xwp2   p2     0 cparasitic c=5f
xwp2n  p2_n   0 cparasitic c=5f
xwr1n  r1_n   0 cparasitic c=3f
xwr2n  r2_n   0 cparasitic c=3f
xws1d  s1d    0 cparasitic c=3f
xws1v  s1v    0 cparasitic c=3f
xwc1   c1     0 cparasitic c=3f
xwc1n  c1_n   0 cparasitic c=3f
xwg1d  g1d    0 cparasitic c=3f
xwg1v  g1v    0 cparasitic c=3f
xwdq   dq     0 cparasitic c=3f
xwdqn  dq_n   0 cparasitic c=3f
xwstb  strobe 0 cparasitic c=3f
xwua1  ua1_n  0 cparasitic c=3f
xwua7  ua7_n  0 cparasitic c=3f
xwga   ga     0 cparasitic c=3f
xwub1  ub1_n  0 cparasitic c=3f
xwub7  ub7_n  0 cparasitic c=3f
xwgb   gb     0 cparasitic c=3f

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The simulator settings are those of bench top (design notes, 5.2). A run
* that stops with 'timestep too small' at an npn13G2 is repeated with the
* next tolerance that olats.model_runs fills in below.

.options vntol=1e-5 rshunt=1e12 @OPTIONS@
.tran 10n @TSTOP@
.control
save v(clk) v(dq) v(dc) v(a) v(b) v(y1p) v(y1n) v(y2p) v(y2n)
run
set wr_singlescale
set wr_vecnames
wrdata model_int.dat v(clk) v(dq) v(dc) v(a) v(b) v(y1p) v(y1n) v(y2p) v(y2n)
rusage totiter traniter time
.endc

.end
