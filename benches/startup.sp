OLATS bias start-up from the zero-current state
* ----------------------------------------------------------------------------
* startup.sp    bias generator start-up after power-down and supply ramp
* ----------------------------------------------------------------------------

.include ../cells/olats_bias.spice
.include ../cells/olats_fe.spice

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
* vbp carries the 18 units of the front end, vbpo the 30 of the four opamp
* halves, and ibp only its wire. The front end rests in phase 2
* with dq = 0, the state that olats_ctrl holds in power-down, and its high
* control follows the supply. The opamp tails and outputs sit at their mean
* levels in the macro at tt, as fractions of vdd, through about the
* impedance of each node. The loads run from their own supply.

XBIAS vdd 0 pd_n ibp vbp vbpo olats_bias
XFE   vddl 0 pd_n vbp a b ua1_n ua7_n ga ub1_n ub7_n gb olats_fe
XCA   a 0 cap_cmim w=20.4u l=20.4u   $ as in bench fe_tran, the sampling capacitors
XCB   b 0 cap_cmim w=20.4u l=20.4u

VOFF  off_s  0 pwl(0 {vddd*(1-ramp)} {tramp} {vddd} 1 {vddd})
RUB7  off_s  ub7_n 300
RUA1  ua1_n  0 300
RUA7  ua7_n  0 300
RGA   ga     0 300
RUB1  ub1_n  0 300
RGB   gb     0 300

XT1P  tail1p vbpo vddl vddl sg13_lv_pmos w=5u  l=4u   $ tail of olats_ota, 2.5 units
XT1N  tail1n vbpo vddl vddl sg13_lv_pmos w=5u  l=4u
XT2P  tail2p vbpo vddl vddl sg13_lv_pmos w=5u  l=4u
XT2N  tail2n vbpo vddl vddl sg13_lv_pmos w=5u  l=4u
XO1P  out1p  vbpo vddl vddl sg13_lv_pmos w=10u l=4u   $ output source of olats_ota, 5 units
XO1N  out1n  vbpo vddl vddl sg13_lv_pmos w=10u l=4u
XO2P  out2p  vbpo vddl vddl sg13_lv_pmos w=10u l=4u
XO2N  out2n  vbpo vddl vddl sg13_lv_pmos w=10u l=4u

VTAIL tail_s 0 pwl(0 {0.44*vdd*(1-ramp)} {tramp} {0.44*vdd} 1 {0.44*vdd})
VOUT  out_s  0 pwl(0 {0.59*vdd*(1-ramp)} {tramp} {0.59*vdd} 1 {0.59*vdd})
VMP   tail_m tail_s 0
RT1P  tail_m tail1p 7k   $ 1/gm of the two pair devices at the tail
RT1N  tail_s tail1n 7k
RT2P  tail_s tail2p 7k
RT2N  tail_s tail2n 7k
RO1P  out_s  out1p  5k   $ 1/gm of the output inverter, 10 uA
RO1N  out_s  out1n  5k
RO2P  out_s  out2p  5k
RO2N  out_s  out2n  5k

XWP   vbp  0 cparasitic c=6f    $ olats_mod
XWO   vbpo 0 cparasitic c=33f   $ olats_mod 6 fF, first-integrator routing 27 fF by its extraction
XWN   ibp 0 cparasitic c=4f    $ olats_mod

* ----------------------------------------------------------------------------
* Start-up time
* ----------------------------------------------------------------------------
* The start-up time is the last sample at which the current of one opamp
* tail (2.5 units) is more than 1 % from its value at the end of the run. A
* bias that never started would look settled, so a final unit current under
* 0.5 uA is flagged with a time far over the limit.

.control
save i(vmp) i(vsup)

tran 2n 10u 0 2n
let unit = i(vmp) / 2.5
let final_pd = unit[length(time) - 1]
let away = abs(unit - final_pd) gt 0.01 * abs(final_pd)
let time_pd_us = (vecmax(away * time) - 1u) * 1e6
if abs(final_pd) < 0.5u
  let time_pd_us = 1000
end
let unit_ua = final_pd * 1e6
let idd_bias_ua = -i(vsup)[length(time) - 1] * 1e6
echo "time_pd_us = $&time_pd_us"
echo "unit_ua = $&unit_ua"
echo "idd_bias_ua = $&idd_bias_ua"
set time_pd = $&time_pd_us

alterparam ramp=1
reset
tran 2n 10u 0 2n
let unit = i(vmp) / 2.5
let final_ramp = unit[length(time) - 1]
let away = abs(unit - final_ramp) gt 0.01 * abs(final_ramp)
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
