OLATS control, phases, register and front-end decode
* ----------------------------------------------------------------------------
* ctrl.sp    olats_ctrl timing, decode table and supply current
* ----------------------------------------------------------------------------

.include ../cells/olats_ctrl.spice

* With reltol=1e-4 alone the operating point of the standard cells fails at
* ss_cold and ff_hot, so the voltage tolerance is relaxed to 10 uV.
.options vntol=1e-5

.param period=976.5625n thigh=488.28125n tdelay=100n
.param trelease=300n tstop=10.9u

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
* The decision follows the comparator. It is valid from 1 ns after the
* rising clk edge until the falling edge and low otherwise. The pattern has
* every pair of successive bits in it.

VDDD  vddd   0 {vddd}
VCLK  clk_s  0 pulse(0 {vddd} {tdelay} 0.2n 0.2n {thigh-0.2n} {period})
RCLK  clk_s  clk 500

VPD   pd_s   0 pwl(0 0 {trelease} 0 {trelease+0.2n} {vddd})
RPD   pd_s   pd_n 500

VD    d_s    0 pwl(0 0
+ {tdelay+1*period+1n} 0 {tdelay+1*period+1.2n} {vddd} {tdelay+1*period+thigh} {vddd} {tdelay+1*period+thigh+0.2n} 0
+ {tdelay+3*period+1n} 0 {tdelay+3*period+1.2n} {vddd} {tdelay+3*period+thigh} {vddd} {tdelay+3*period+thigh+0.2n} 0
+ {tdelay+4*period+1n} 0 {tdelay+4*period+1.2n} {vddd} {tdelay+4*period+thigh} {vddd} {tdelay+4*period+thigh+0.2n} 0
+ {tdelay+7*period+1n} 0 {tdelay+7*period+1.2n} {vddd} {tdelay+7*period+thigh} {vddd} {tdelay+7*period+thigh+0.2n} 0
+ {tdelay+9*period+1n} 0 {tdelay+9*period+1.2n} {vddd} {tdelay+9*period+thigh} {vddd} {tdelay+9*period+thigh+0.2n} 0
+ {tdelay+10*period+1n} 0 {tdelay+10*period+1.2n} {vddd} {tdelay+10*period+thigh} {vddd} {tdelay+10*period+thigh+0.2n} 0)
RD    d_s    d 500

* ----------------------------------------------------------------------------
* Control block and loads
* ----------------------------------------------------------------------------
* The loads stand for the switch gates and wiring of the whole macro.

XCTRL vddd 0 clk pd_n d p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n strobe
+     ua1_n ua7_n ga ub1_n ub7_n gb bs c1 c1_n olats_ctrl

CP1   p1     0 100f
CP2   p2     0 100f
CP1N  p1_n   0 50f
CP2N  p2_n   0 50f
CR1N  r1_n   0 30f
CR2N  r2_n   0 30f
CS1D  s1d    0 20f
CS1V  s1v    0 20f
CG1D  g1d    0 20f
CG1V  g1v    0 20f
CC1   c1     0 20f
CC1N  c1_n   0 20f
CDQ   dq     0 10f
CDQN  dq_n   0 10f
CSTB  strobe 0 10f
CUA1  ua1_n  0 10f
CUA7  ua7_n  0 30f
CGA   ga     0 10f
CUB1  ub1_n  0 10f
CUB7  ub7_n  0 30f
CGB   gb     0 10f
CBS   bs     0 10f

BOVL  overlap 0 v=min(v(p1), v(p2))

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Cycle k starts at clk rise k. pd_n is released while clk is high, and the
* clock enable is set at the falling edge that follows, so cycle 1 is the
* first whole cycle. It takes bit 1 at its p1 edge, and cycles 1 to 10 are
* checked.

.control
save vddd clk strobe d pd_n p1 p1_n p2 p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n
+ ua1_n ua7_n ga ub1_n ub7_n gb bs c1 c1_n overlap i(VDDD)
tran 0.5n 10.9u

let supply = vddd[length(vddd) - 1]
let vh = supply / 2
let period = 976.5625n
let thigh = 488.28125n
let tdelay = 100n
compose bits values 0 1 0 1 1 0 0 1 0 1 1

* hold time and non-overlap gap
* Cycle k starts at clk rise k. The operating point may leave a phase
* half-way, so every edge is counted from shortly before its cycle.
let hold_min = 1
let hold_max = 0
let gap_min = 1
let gap_max = 0
let k = 2
while k le 11
  let tk = tdelay + (k - 1) * period - 10n
  meas tran hr trig v(clk) val=$&vh rise=1 td=$&tk targ v(p2) val=$&vh fall=1 td=$&tk
  meas tran hf trig v(clk) val=$&vh fall=1 td=$&tk targ v(p1) val=$&vh fall=1 td=$&tk
  meas tran gr trig v(p2) val=$&vh fall=1 td=$&tk targ v(p1) val=$&vh rise=1 td=$&tk
  meas tran gf trig v(p1) val=$&vh fall=1 td=$&tk targ v(p2) val=$&vh rise=1 td=$&tk
  foreach x hr hf
    if $x lt hold_min
      let hold_min = $x
    end
    if $x gt hold_max
      let hold_max = $x
    end
  end
  foreach x gr gf
    if $x lt gap_min
      let gap_min = $x
    end
    if $x gt gap_max
      let gap_max = $x
    end
  end
  let k = k + 1
end
meas tran overlap_max max v(overlap)

* decode delay, from p1 rise to the last front-end edge
* Edges are found on the sample grid, which is finer than 50 ps near an edge,
* so that no measurement can fail on a net that does not move.
let n = length(time)
let tnext = time[1,n-1]
let moved = tnext * 0
foreach sig ua1_n ua7_n ga ub1_n ub7_n gb dq
  let high = v($sig) gt vh
  let moved = moved | (high[1,n-1] ne high[0,n-2])
end
let decode_max = 0
let k = 2
while k le 11
  let tk = tdelay + (k - 1) * period - 10n
  meas tran tp when v(p1)=$&vh rise=1 td=$&tk
  let window = (tnext gt tp) & (tnext lt tp + 20n)
  let tlast = vecmax(moved * window * tnext)
  if tlast - tp gt decode_max
    let decode_max = tlast - tp
  end
  let k = k + 1
end

* front-end glitch: a pulse on a unit or ground control in the 20 ns after
* the rising p1 edge, either way up. Such a pulse would apply the old
* decision to the new phase, or the new one to the old phase.
let glitch_max = 0
foreach sig ua1_n ga ub1_n gb ua7_n ub7_n
  let high = v($sig) gt vh
  let up = high[1,n-1] gt high[0,n-2]
  let dn = high[1,n-1] lt high[0,n-2]
  let k = 2
  while k le 11
    let tk = tdelay + (k - 1) * period - 10n
    meas tran tp when v(p1)=$&vh rise=1 td=$&tk
    let window = (tnext gt tp) & (tnext lt tp + 20n)
    let tup = vecmin(tnext + (1 - up * window))
    let tdn = vecmin(tnext + (1 - dn * window))
    let lup = vecmax(up * window * tnext)
    let ldn = vecmax(dn * window * tnext)
    if (tup lt tp + 20n) & (ldn gt tup) & (ldn - tup gt glitch_max)
      let glitch_max = ldn - tup
    end
    if (tdn lt tp + 20n) & (lup gt tdn) & (lup - tdn gt glitch_max)
      let glitch_max = lup - tdn
    end
    let k = k + 1
  end
end

* compensation window
* c1 rises one RC delay after the rising p1 edge and falls when phase 2
* ends, just before the next rising p1 edge. Break before make: at the c1
* rise the ground switch of the selected plate (g1v for dq = 1, g1d for
* dq = 0) and c1_n fall before s1v or s1d and c1 rise, and at the c1 fall
* the order is reversed. Each edge is counted from its mid-supply crossing.
* A measurement that fails leaves its sentinel of -1 s, which counts as lost.
let delay_min = 1
let delay_max = 0
let margin_min = 1
let bbm_min = 1
let lost = 0
let k = 2
while k le 11
  let tk = tdelay + (k - 1) * period - 10n
  let tp1r = -1
  let tp1f = -1
  let tc1r = -1
  let tc1f = -1
  let tc1nf = -1
  let tc1nr = -1
  let tsr = -1
  let tsf = -1
  let tgf = -1
  let tgr = -1
  meas tran tc1f when v(c1)=$&vh fall=1 td=$&tk
  meas tran tc1nr when v(c1_n)=$&vh rise=1 td=$&tk
  meas tran tp1r when v(p1)=$&vh rise=1 td=$&tk
  meas tran tp1f when v(p1)=$&vh fall=1 td=$&tk
  meas tran tc1r when v(c1)=$&vh rise=1 td=$&tk
  meas tran tc1nf when v(c1_n)=$&vh fall=1 td=$&tk
  * the plate selected in this cycle (k - 1), and the one of the cycle before
  let bit = bits[k - 1]
  let before = bits[k - 2]
  if bit gt 0.5
    meas tran tsr when v(s1v)=$&vh rise=1 td=$&tk
    meas tran tgf when v(g1v)=$&vh fall=1 td=$&tk
  else
    meas tran tsr when v(s1d)=$&vh rise=1 td=$&tk
    meas tran tgf when v(g1d)=$&vh fall=1 td=$&tk
  end
  if before gt 0.5
    meas tran tsf when v(s1v)=$&vh fall=1 td=$&tk
    meas tran tgr when v(g1v)=$&vh rise=1 td=$&tk
  else
    meas tran tsf when v(s1d)=$&vh fall=1 td=$&tk
    meas tran tgr when v(g1d)=$&vh rise=1 td=$&tk
  end
  foreach x tp1r tp1f tc1r tc1f tc1nf tc1nr tsr tsf tgf tgr
    if $x lt 0
      let lost = lost + 1
    end
  end

  * c1 must fall before this cycle's phase 1 and rise inside it, and every
  * switch edge must come with the c1 edge that it belongs to
  if (tc1f gt tp1r) | (tc1r lt tp1r) | (tc1r gt tp1f)
    let lost = lost + 1
  end
  foreach x tc1nf tsr tgf
    if abs($x - tc1r) gt 10n
      let lost = lost + 1
    end
  end
  foreach x tc1nr tsf tgr
    if abs($x - tc1f) gt 10n
      let lost = lost + 1
    end
  end
  let delay = tc1r - tp1r
  let margin = tp1f - tc1r
  if delay lt delay_min
    let delay_min = delay
  end
  if delay gt delay_max
    let delay_max = delay
  end
  if margin lt margin_min
    let margin_min = margin
  end
  foreach x tc1r-tc1nf tsr-tgf tc1nr-tc1f tgr-tsf
    let bbm = $x
    if bbm lt bbm_min
      let bbm_min = bbm
    end
  end
  let k = k + 1
end
if lost gt 0
  echo "compensation window: $&lost edges lost or out of order"
  let delay_min = -1n
  let delay_max = -1n
  let margin_min = -1n
  let bbm_min = -1n
end

* decode table, early and late in phase 1 and mid phase 2 of every cycle
* Each net reads a + b * bit at each point. Early phase 1 (60 ns in) lies
* before c1 rises and late phase 1 (60 ns before its end) after it.
*                  p1 p2 p1_n p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n ua1_n ua7_n ga ub1_n ub7_n gb bs strobe c1 c1_n
* b is stored plus one, because compose reads '1 -1' as a subtraction.
compose a0 values  1  0  0    1    0    1    0   0   1   1   0  1    0     1     0  0     0     0  0  1      0  1
compose b0 values  1  1  1    1    1    1    1   1   1   1   2  0    2     1     2  1     1     1  2  1      1  1
compose a1 values  1  0  0    1    0    1    1   0   0   1   0  1    0     1     0  0     0     0  0  1      1  0
compose b1 values  1  1  1    1    1    1    0   2   2   0   2  0    2     1     2  1     1     1  2  1      1  1
compose a2 values  0  1  1    0    1    0    1   0   0   1   0  1    0     0     0  0     1     0  0  0      1  0
compose b2 values  1  1  1    1    1    1    0   2   2   0   2  0    1     1     1  2     1     2  2  1      1  1
let errors = 0
let k = 1
while k le 10
  let bit = bits[k]
  let t0 = tdelay + k * period + 60n
  let t1 = tdelay + k * period + thigh - 60n
  let t2 = tdelay + k * period + thigh * 3 / 2
  let j = 0
  foreach sig p1 p2 p1_n p2_n r1_n r2_n s1d s1v g1d g1v dq dq_n ua1_n ua7_n ga ub1_n ub7_n gb bs strobe c1 c1_n
    let v0 = -1
    let v1 = -1
    let v2 = -1
    meas tran v0 find v($sig) at=$&t0
    meas tran v1 find v($sig) at=$&t1
    meas tran v2 find v($sig) at=$&t2
    let e0 = a0[j] + (b0[j] - 1) * bit
    let e1 = a1[j] + (b1[j] - 1) * bit
    let e2 = a2[j] + (b2[j] - 1) * bit
    let miss0 = abs(v0 - supply * e0) gt 0.1 * supply
    let miss1 = abs(v1 - supply * e1) gt 0.1 * supply
    let miss2 = abs(v2 - supply * e2) gt 0.1 * supply
    if miss0 | miss1 | miss2
      let errors = errors + 1
      echo "decode error: cycle $&k net $sig reads $&v0, $&v1 and $&v2 V"
    end
    let j = j + 1
  end
  let k = k + 1
end

* register held in reset and phases stopped before the release
meas tran dq_pd find v(dq) at=250n
if dq_pd gt vh
  let errors = errors + 1
  echo "decode error: dq not reset while pd_n is low"
end
meas tran p1_pd max v(p1) from=0 to=290n
meas tran strobe_pd max v(strobe) from=0 to=290n
if (p1_pd gt vh) | (strobe_pd gt vh)
  let errors = errors + 1
  echo "decode error: clk reaches the phases or the strobe while pd_n is low"
end

* supply current over eight whole cycles
let tstart = tdelay + 2 * period
let tstop = tstart + 8 * period
meas tran ivddd avg i(VDDD) from=$&tstart to=$&tstop

let t_hold_ns = hold_min * 1e9
let t_hold_max_ns = hold_max * 1e9
let gap_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let overlap_v = overlap_max
let decode_ns = decode_max * 1e9
let fe_glitch_ns = glitch_max * 1e9
let decode_errors = errors
let idd_uA = -ivddd * 1e6
let c1_delay_ns = delay_max * 1e9
let c1_delay_min_ns = delay_min * 1e9
let c1_margin_ns = margin_min * 1e9
let c1_bbm_ns = bbm_min * 1e9
echo "t_hold_ns = $&t_hold_ns"
echo "t_hold_max_ns = $&t_hold_max_ns"
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "overlap_v = $&overlap_v"
echo "decode_ns = $&decode_ns"
echo "fe_glitch_ns = $&fe_glitch_ns"
echo "decode_errors = $&decode_errors"
echo "idd_uA = $&idd_uA"
echo "c1_delay_ns = $&c1_delay_ns"
echo "c1_delay_min_ns = $&c1_delay_min_ns"
echo "c1_margin_ns = $&c1_margin_ns"
echo "c1_bbm_ns = $&c1_bbm_ns"
.endc

.end
