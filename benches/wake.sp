OLATS wake from power-down, clock stopped low and stopped high
* ----------------------------------------------------------------------------
* wake.sp    whole macro waking from power-down with the clock stopped
* ----------------------------------------------------------------------------

.include ../cells/olats_mod.spice

.param trelease=1u

* ----------------------------------------------------------------------------
* Supplies, clocks and power-down
* ----------------------------------------------------------------------------
* Two macros wake side by side, one with clk held low and one with clk held
* high. The clock enable needs a falling clk edge, so neither clock reaches
* the phases. Both macros must rest in phase 2 with dq = 0 (node a at eight
* units, node b at one unit) and settle to the same values.

VDDL  vddl  0 {vdd}
VDDH  vddh  0 {vdd}
VDDD  vddd  0 {vddd}
VCKL  clkl_s 0 0
VCKH  clkh_s 0 {vddd}
RCKL  clkl_s clkl 200
RCKH  clkh_s clkh 200
VPD   pd_src 0 pwl(0 0 {trelease} 0 {trelease+0.5n} {vddd})
RPD   pd_src pd_n 200

XLOW  vddl vddd 0 clkl pd_n bsl olats_mod
XHIGH vddh vddd 0 clkh pd_n bsh olats_mod
CBSL  bsl 0 5f
CBSH  bsh 0 5f

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* The settled time is the last sample at which vbp, vbpo, ibp, a or b of either
* macro is more than 0.2 mV from its value at the end of the run, counted
* from the release. A bias that never started would look settled, so it is
* flagged with a time far over the limit.

* As in bench top, the voltage tolerance is relaxed to 10 uV and 1 Tohm ties
* every node to ground, without which the operating point fails at ss_cold.
* At ss, 1.32 V and -40 C the two macros also need the operating-point
* iterations and source steps of bench pd.
.options vntol=1e-5 rshunt=1e12 itl1=2000 itl6=200
.control
save v(pd_n) v(vddl) v(vddd) v(xlow.vbp) v(xlow.vbpo) v(xlow.ibp) v(xlow.a) v(xlow.b) v(xlow.p1)
+ v(xhigh.vbp) v(xhigh.vbpo) v(xhigh.ibp) v(xhigh.a) v(xhigh.b) v(xhigh.p1)
tran 2n 12u 0 2n
let last = length(time) - 1
let supply = v(vddl)[last]
let logic = v(vddd)[last]

* clock stopped low
let away = time * 0
foreach net vbp vbpo ibp a b
  let final = v(xlow.$net)[last]
  let away = away | (abs(v(xlow.$net) - final) gt 2e-4)
end
let settle_low_us = (vecmax(away * time) - 1u) * 1e6
if v(xlow.vbp)[last] gt supply - 0.2
  let settle_low_us = 1000
end

* clock stopped high
let away = time * 0
foreach net vbp vbpo ibp a b
  let final = v(xhigh.$net)[last]
  let away = away | (abs(v(xhigh.$net) - final) gt 2e-4)
end
let settle_high_us = (vecmax(away * time) - 1u) * 1e6
if v(xhigh.vbp)[last] gt supply - 0.2
  let settle_high_us = 1000
end

* both clock states
let settle_us = settle_low_us
if settle_high_us gt settle_us
  let settle_us = settle_high_us
end
let state_difference_mv = 1e3 * abs(v(xlow.a)[last] - v(xhigh.a)[last])
let difference_b = 1e3 * abs(v(xlow.b)[last] - v(xhigh.b)[last])
if difference_b gt state_difference_mv
  let state_difference_mv = difference_b
end
let p1_rises = 0
if vecmax(v(xlow.p1)) gt logic / 2
  let p1_rises = p1_rises + 1
end
if vecmax(v(xhigh.p1)) gt logic / 2
  let p1_rises = p1_rises + 1
end
let va_v = v(xlow.a)[last]
let vb_v = v(xlow.b)[last]
let vbp_v = v(xlow.vbp)[last]
echo "settle_low_us = $&settle_low_us"
echo "settle_high_us = $&settle_high_us"
echo "settle_us = $&settle_us"
echo "state_difference_mv = $&state_difference_mv"
echo "p1_rises = $&p1_rises"
echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "vbp_v = $&vbp_v"
.endc

.end
