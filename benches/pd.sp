OLATS analog supply current in power-down
* ----------------------------------------------------------------------------
* pd.sp    analog supply current with pd_n held low
* ----------------------------------------------------------------------------

.include ../cells/olats_bias.spice
.include ../cells/olats_fe.spice

.param tstop=25u

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
* Every analog block takes its supply from VDD alone, so that source's current
* is the figure. The controls are held in the phase-1 state with dq = 0, as
* the register leaves them when power-down stops the clock in phase 1.

VDD   vdd    0 {vdd}
VPD   pd_src 0 pwl(0 0 {tstop} 0)
RPD   pd_src pd_n 300

VUA1  ua1_s 0 0
VUA7  ua7_s 0 {vddd}
VGA   ga_s  0 0
VUB1  ub1_s 0 0
VUB7  ub7_s 0 0
VGB   gb_s  0 0
RUA1  ua1_s ua1_n 300
RUA7  ua7_s ua7_n 300
RGA   ga_s  ga    300
RUB1  ub1_s ub1_n 300
RUB7  ub7_s ub7_n 300
RGB   gb_s  gb    300

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

XBIAS vdd 0 pd_n ibp vbp olats_bias
XFE   vdd 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe
XCA   a 0 cap_cmim w=20.4u l=20.4u
XCB   b 0 cap_cmim w=20.4u l=20.4u
XWA   a 0 cparasitic c=10f
XWB   b 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------

* The current is averaged over the last 20 us from its time integral.

.control
save i(vdd)
tran 10n 25u 0 10n
let charge = integ(i(vdd))
let i_from = floor(mean(time lt 5u) * length(time) + 0.5)
let i_last = length(time) - 1
let idd_analog_ua = -1e6 * (charge[i_last] - charge[i_from]) / (time[i_last] - time[i_from])
echo "idd_analog_ua = $&idd_analog_ua"
.endc

.end
