* OLATS whole modulator: wake and 128 counted cycles
* ----------------------------------------------------------------------------
* top.sp    OLATS modulator on transistors, wake plus 128 cycles
* ----------------------------------------------------------------------------

* A template: olats.top_bench fills in the header, the netlist of the listed
* cells, the macro and the tolerances.

.include "@HEADER@"
.include "@NETLIST@"
.include "@MACRO@"

.param tclk=976.5625n trelease=1u tstop=135u

* supplies
vdd  vdd  0 {vdd}
vddd vddd 0 {vddd}

* bench clock, 0.3 ns edges through 200 ohm, and power-down
vclk  clk_src 0 pulse(0 {vddd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk  clk_src clk 200
vpd   pd_src 0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vddd})
rpd   pd_src pd_n 200

xmod vdd vddd 0 clk pd_n bs olats_mod

* bitstream load, one standard-cell input
cbs bs 0 5f

* The print step caps the time step between clock edges. With reltol alone
* the operating point fails at ss_cold, so the voltage tolerance is relaxed to
* 10 uV, as in bench ctrl. 1 Tohm from every node to ground (rshunt) draws
* under 1 pA from a diode. The transient can stop with 'timestep too small' at
* a grounded npn13G2, and where it stops moves with any change of the deck
* (design notes, section 5). olats.top_bench then repeats the run with the
* next tolerance that it fills in below.
.options vntol=1e-5 rshunt=1e12 @OPTIONS@
.tran 10n {tstop}
.control
save v(clk) v(pd_n) v(bs) v(vdd) v(vddd) i(vdd) i(vddd) v(xmod.a) v(xmod.b) v(xmod.p1) v(xmod.p2)
+ v(xmod.xint1.sump) v(xmod.xint1.sumn) v(xmod.xint2.sump) v(xmod.xint2.sumn)
+ v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
run
set wr_singlescale
set wr_vecnames
wrdata top.dat v(clk) v(pd_n) v(bs) v(vdd) v(vddd) i(vdd) i(vddd) v(xmod.a) v(xmod.b) v(xmod.p1) v(xmod.p2)
+ v(xmod.xint1.sump) v(xmod.xint1.sumn) v(xmod.xint2.sump) v(xmod.xint2.sumn)
+ v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
rusage totiter traniter time
.endc
.end
