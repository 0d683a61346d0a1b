* OLATS whole modulator: wake and 128 counted cycles
* ----------------------------------------------------------------------------
* top.sp    OLATS modulator on transistors, wake plus 128 cycles
* ----------------------------------------------------------------------------

.include ../cells/olats_mod.spice

.param vdd=1.2 vddd=1.2
.param tclk=976.5625n trelease=1u tstop=135u

* supplies
vdd  vdd  0 {vdd}
vddd vddd 0 {vddd}

* bench clock and power-down, 0.5 ns edges through 200 ohm
vclk  clk_src 0 pulse(0 {vddd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk  clk_src clk 200
vpd   pd_src 0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vddd})
rpd   pd_src pd_n 200

xmod vdd vddd 0 clk pd_n bs olats_mod

* bitstream load, one standard-cell input
cbs bs 0 5f

.tran 0.5n {tstop}
.control
save v(clk) v(bs) v(vdd) v(vddd) i(vdd) i(vddd) v(xmod.a) v(xmod.b)
+ v(xmod.xint1.sump) v(xmod.xint1.sumn) v(xmod.xint2.sump) v(xmod.xint2.sumn)
+ v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
run
set wr_singlescale
set wr_vecnames
wrdata top.dat v(clk) v(bs) v(vdd) v(vddd) i(vdd) i(vddd) v(xmod.a) v(xmod.b)
+ v(xmod.xint1.sump) v(xmod.xint1.sumn) v(xmod.xint2.sump) v(xmod.xint2.sumn)
rusage totiter traniter
.endc
.end
