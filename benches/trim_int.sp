OLATS first integrator with its front end, charge per cycle
* ----------------------------------------------------------------------------
* trim_int.sp    first-integrator charge per cycle at one temperature
* ----------------------------------------------------------------------------
* A template: olats.trim_bench fills in the header, the netlist, the
* temperature, the decisions and the stop time. xbias and xfe must stay the
* first instances, in the same order as in trim_sweep.sp, so that both decks
* draw the same mismatch sample for the front end.

.include "@HEADER@"
.include "@NETLIST@"
.temp @TEMP@

.param tclk=976.5625n trelease=50n

* ----------------------------------------------------------------------------
* Supplies, clock, power-down and decision
* ----------------------------------------------------------------------------
* clk has 0.3 ns edges through 200 ohm, as in bench top. pd_n is released
* once and stays high. d stands for the comparator and moves 1 ns after each
* rising clk edge, well before the register takes it at the rising p1 edge.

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
* The second integrator is replaced by its input capacitors C_S2, which hold
* y1p and y1n to ground in phase 2 and to its summing nodes, near ground, in
* phase 1. The real olats_int2 moved the charge per cycle by about 100 ppm at
* tt and 27 C and took a quarter of the CPU time.

xbias vdd 0 pd_n ibp vbp vbpo olats_bias
xfe   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe
xint1 vdd 0 a b y1p y1n y1p y1n vbpo p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v c1 c1_n
+     olats_int1
xctrl vddd 0 clk pd_n d p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n strobe
+     ua1_n ua7_n ga ub1_n ub7_n gb bs c1 c1_n olats_ctrl

* next stage and the loads of the control outputs that it drove
xcs2p  y1p    0 cap_cmim w=11.5u l=11.5u
xcs2n  y1n    0 cap_cmim w=11.5u l=11.5u
cdq    dq     0 5f
cdqn   dq_n   0 5f
cr2n   r2_n   0 5f
cstb   strobe 0 10f
cbs    bs     0 5f

* wire load between blocks, as in olats_mod
xwa    a      0 cparasitic c=4f
xwb    b      0 cparasitic c=4f
xwy1p  y1p    0 cparasitic c=3f
xwy1n  y1n    0 cparasitic c=3f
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
* next tolerance that olats.trim_bench fills in below.

.options vntol=1e-5 rshunt=1e12 @OPTIONS@
.tran 10n @TSTOP@
.control
save v(clk) v(dq) v(a) v(b) v(y1p) v(y1n)
run
set wr_singlescale
set wr_vecnames
wrdata trim_int.dat v(clk) v(dq) v(a) v(b) v(y1p) v(y1n)
rusage totiter traniter time
.endc

.end
