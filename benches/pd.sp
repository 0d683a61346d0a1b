OLATS analog supply current in power-down, three clock states
* ----------------------------------------------------------------------------
* pd.sp    macro supply current with pd_n held low
* ----------------------------------------------------------------------------

.include ../cells/olats_mod.spice

.param tclk=976.5625n tstop=14u
.param tr1=0.5u tf1={0.5u+tclk/2} tr2={0.5u+tclk} tf2={0.5u+1.5*tclk}

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
* Each macro has its own analog supply, whose current is its figure. Every
* clock has 0.5 ns edges through 200 ohm, and pd_n is held low through 300
* ohm. Two clocks run two cycles and then stop, one high and one low, and the
* third keeps running.

VDDL  vddl  0 {vdd}
VDDH  vddh  0 {vdd}
VDDR  vddr  0 {vdd}
VDDD  vddd  0 {vddd}
VPD   pd_src 0 0
RPD   pd_src pd_n 300

VCKL  clkl_s 0 pwl(0 0 {tr1} 0 {tr1+0.5n} {vddd} {tf1} {vddd} {tf1+0.5n} 0
+                  {tr2} 0 {tr2+0.5n} {vddd} {tf2} {vddd} {tf2+0.5n} 0)
VCKH  clkh_s 0 pwl(0 0 {tr1} 0 {tr1+0.5n} {vddd} {tf1} {vddd} {tf1+0.5n} 0
+                  {tr2} 0 {tr2+0.5n} {vddd})
VCKR  clkr_s 0 pulse(0 {vddd} {tr1} 0.5n 0.5n {tclk/2-0.5n} {tclk})
RCKL  clkl_s clkl 200
RCKH  clkh_s clkh 200
RCKR  clkr_s clkr 200

* ----------------------------------------------------------------------------
* Macros
* ----------------------------------------------------------------------------

XLOW  vddl vddd 0 clkl pd_n bsl olats_mod
XHIGH vddh vddd 0 clkh pd_n bsh olats_mod
XRUN  vddr vddd 0 clkr pd_n bsr olats_mod
CBSL  bsl 0 5f
CBSH  bsh 0 5f
CBSR  bsr 0 5f

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
* Each current is averaged over the last 10 us from its time integral, which
* starts two microseconds after the last clock edge of the stopped clocks.

* As in bench top, the voltage tolerance is relaxed to 10 uV and 1 Tohm ties
* every node to ground, without which the operating point fails at ss_cold.
* Three macros also need more operating-point iterations and source steps
* at ss, 1.32 V and -40 C, where the extracted first integrator needs 2000.
.options vntol=1e-5 rshunt=1e12 itl1=2000 itl6=200
.control
save i(vddl) i(vddh) i(vddr)
tran 10n 14u 0 10n
let i_from = floor(mean(time lt 4u) * length(time) + 0.5)
let i_last = length(time) - 1
let span = time[i_last] - time[i_from]
let charge_low = integ(i(vddl))
let charge_high = integ(i(vddh))
let charge_run = integ(i(vddr))
let idd_stopped_low_ua = -1e6 * (charge_low[i_last] - charge_low[i_from]) / span
let idd_stopped_high_ua = -1e6 * (charge_high[i_last] - charge_high[i_from]) / span
let idd_running_ua = -1e6 * (charge_run[i_last] - charge_run[i_from]) / span
let idd_analog_ua = idd_stopped_low_ua
if idd_stopped_high_ua gt idd_analog_ua
  let idd_analog_ua = idd_stopped_high_ua
end
if idd_running_ua gt idd_analog_ua
  let idd_analog_ua = idd_running_ua
end
echo "idd_stopped_low_ua = $&idd_stopped_low_ua"
echo "idd_stopped_high_ua = $&idd_stopped_high_ua"
echo "idd_running_ua = $&idd_running_ua"
echo "idd_analog_ua = $&idd_analog_ua"
.endc

.end
