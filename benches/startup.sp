OLATS bias start-up from the zero-current state
* ----------------------------------------------------------------------------
* startup.sp    bias generator start-up after power-down and supply ramp
* ----------------------------------------------------------------------------

.include ../cells/olats_bias.spice

.param trelease=1u tramp=1u ramp=0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Run 1 releases pd_n with the supply up. Run 2 (ramp=1) ramps the supply from
* zero in 1 us with pd_n following it, which leaves no power-down reset to
* start from.

VSUP  vdd    0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd} 1 {vdd})
VLOAD vddl   0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd} 1 {vdd})
VPD   pd_src 0 pwl(0 0 {trelease*(1-ramp)+tramp*ramp} {vddd*ramp} {trelease+0.2n} {vddd} 1 {vddd})
RPD   pd_src pd_n 300

* ----------------------------------------------------------------------------
* Bias and loads
* ----------------------------------------------------------------------------
* The wide loads stand in for the gates of the rest of the macro (40 units on
* vbp, 20 on ibp) and run from their own supply.

XBIAS vdd 0 pd_n ibp vbp olats_bias

VMP   unit_p 0 0.6
XUP   unit_p vbp vddl vddl sg13_lv_pmos w=2u l=4u
VMN   vddl unit_n 0.6
XUN   unit_n ibp 0 0 sg13_lv_nmos w=1u l=4u

VGP   load_p 0 0.6
XLP   load_p vbp vddl vddl sg13_lv_pmos w=80u l=4u ng=8
VGN   vddl load_n 0.6
XLN   load_n ibp 0 0 sg13_lv_nmos w=20u l=4u ng=4
XWP   vbp 0 cparasitic c=40f
XWN   ibp 0 cparasitic c=40f

* ----------------------------------------------------------------------------
* Start-up time
* ----------------------------------------------------------------------------
* The start-up time is the last sample at which the unit PMOS current is more
* than 1 % from its value at the end of the run. A bias that never started
* would look settled, so a final unit current under 0.5 uA is flagged with a
* time far over the limit.

.control
save i(vmp) i(vmn) i(vsup)

tran 2n 10u 0 2n
let final_pd = i(vmp)[length(time) - 1]
let away = abs(i(vmp) - final_pd) gt 0.01 * abs(final_pd)
let time_pd_us = (vecmax(away * time) - 1u) * 1e6
if abs(final_pd) < 0.5u
  let time_pd_us = 1000
end
let unit_ua = final_pd * 1e6
let unit_n_ua = i(vmn)[length(time) - 1] * 1e6
let idd_bias_ua = -i(vsup)[length(time) - 1] * 1e6
echo "time_pd_us = $&time_pd_us"
echo "unit_ua = $&unit_ua"
echo "unit_n_ua = $&unit_n_ua"
echo "idd_bias_ua = $&idd_bias_ua"
set time_pd = $&time_pd_us

alterparam ramp=1
reset
tran 2n 10u 0 2n
let final_ramp = i(vmp)[length(time) - 1]
let away = abs(i(vmp) - final_ramp) gt 0.01 * abs(final_ramp)
let time_ramp_us = vecmax(away * time) * 1e6
if abs(final_ramp) < 0.5u
  let time_ramp_us = 1000
end

echo "time_ramp_us = $&time_ramp_us"
let time_us = time_ramp_us
if $time_pd > time_ramp_us
  let time_us = $time_pd
end
echo "time_us = $&time_us"
.endc

.end
