OLATS front end, emitter-node noise at one and eight units
* ----------------------------------------------------------------------------
* noise_fe.sp    Emitter-node noise of the front end and bias
* ----------------------------------------------------------------------------
* A template: olats.noise_bench fills in the header and the netlist. Every
* spectrum is written to its own file, frequency and onoise_spectrum.

.include "@HEADER@"
.include "@NETLIST@"

* ----------------------------------------------------------------------------
* Supply, power-down and unit controls
* ----------------------------------------------------------------------------
* A control low turns its units on. The ground switches stay off.

VDD   vdd   0 dc {vdd} ac 1
VPD   pd_n  0 {vdd}
VUA1  ua1_n 0 0
VUA7  ua7_n 0 0
VUB1  ub1_n 0 0
VUB7  ub7_n 0 0
VGA   ga    0 0
VGB   gb    0 0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias vdd 0 pd_n ibp vbp vbpo olats_bias
xfe   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe

* Next stage: C_V and C_DELTA of olats_int1 on each node, eight units of
* 6.3 um, with their bottom plates grounded as in phase 1
xca1  a 0 cap_cmim w=6.3u l=6.3u
xca2  a 0 cap_cmim w=6.3u l=6.3u
xca3  a 0 cap_cmim w=6.3u l=6.3u
xca4  a 0 cap_cmim w=6.3u l=6.3u
xca5  a 0 cap_cmim w=6.3u l=6.3u
xca6  a 0 cap_cmim w=6.3u l=6.3u
xca7  a 0 cap_cmim w=6.3u l=6.3u
xca8  a 0 cap_cmim w=6.3u l=6.3u
xcb1  b 0 cap_cmim w=6.3u l=6.3u
xcb2  b 0 cap_cmim w=6.3u l=6.3u
xcb3  b 0 cap_cmim w=6.3u l=6.3u
xcb4  b 0 cap_cmim w=6.3u l=6.3u
xcb5  b 0 cap_cmim w=6.3u l=6.3u
xcb6  b 0 cap_cmim w=6.3u l=6.3u
xcb7  b 0 cap_cmim w=6.3u l=6.3u
xcb8  b 0 cap_cmim w=6.3u l=6.3u
xwa   a 0 cparasitic c=4f
xwb   b 0 cparasitic c=4f

* Probes, no load: the difference of the nodes and their sum
BDIF  dif 0 v=v(a)-v(b)
BSUM  sum 0 v=v(a)+v(b)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* eight_eight  both on eight units, for the bias noise that A and B share
*              in a decision-1 cycle
* one_eight    A on one unit, B on eight (phase 1, d = 0)
* eight_one    A on eight units, B on one (phase 2, d = 0)

.control
set wr_singlescale
set wr_vecnames

* eight_eight, every unit on
op
set supply = "$&v(vdd)"
echo "value eight_eight_a = $&v(a)"
echo "value eight_eight_b = $&v(b)"
noise v(sum) vdd dec 20 1 10g
setplot noise1
wrdata fe_eight_eight_sum.dat onoise_spectrum
destroy all

* one_eight
alter vua7 dc = $supply
op
echo "value one_eight_a = $&v(a)"
echo "value one_eight_b = $&v(b)"
noise v(a) vdd dec 20 1 10g
setplot noise1
wrdata fe_one_eight_a.dat onoise_spectrum
destroy all
noise v(b) vdd dec 20 1 10g
setplot noise1
wrdata fe_one_eight_b.dat onoise_spectrum
destroy all
noise v(dif) vdd dec 20 1 10g
setplot noise1
wrdata fe_one_eight_dif.dat onoise_spectrum
destroy all

* eight_one
alter vua7 dc = 0
alter vub7 dc = $supply
op
echo "value eight_one_a = $&v(a)"
echo "value eight_one_b = $&v(b)"
noise v(a) vdd dec 20 1 10g
setplot noise1
wrdata fe_eight_one_a.dat onoise_spectrum
destroy all
noise v(b) vdd dec 20 1 10g
setplot noise1
wrdata fe_eight_one_b.dat onoise_spectrum
destroy all
noise v(dif) vdd dec 20 1 10g
setplot noise1
wrdata fe_eight_one_dif.dat onoise_spectrum
destroy all
rusage time
.endc

.end
