OLATS comparator with its level shifters, 1 mV decisions
* ----------------------------------------------------------------------------
* cmp.sp    olats_cmp decision time, sign and latch input level
* ----------------------------------------------------------------------------

.include ../cells/olats_cmp.spice

.param period=976.5625n thigh=488.28125n t0=20n hold=3n gap=3n

* ----------------------------------------------------------------------------
* Phases and strobe
* ----------------------------------------------------------------------------
* Both phase edges lag the strobe edges by the shortest hold time, and the
* gap is the shortest the control allows.

VDD   vdd    0 {vdd}
VSTB  stb_s  0 pulse(0 {vdd} {t0} 0.2n 0.2n {thigh-0.2n} {period})
VP1   p1_s   0 pulse(0 {vdd} {t0+hold+gap} 0.2n 0.2n {thigh-gap-0.2n} {period})
VP1N  p1n_s  0 pulse({vdd} 0 {t0+hold+gap} 0.2n 0.2n {thigh-gap-0.2n} {period})
VP2   p2_s   0 pulse({vdd} 0 {t0+hold} 0.2n 0.2n {thigh+gap-0.2n} {period})
VP2N  p2n_s  0 pulse(0 {vdd} {t0+hold} 0.2n 0.2n {thigh+gap-0.2n} {period})
RSTB  stb_s  strobe 300
RP1   p1_s   p1     300
RP1N  p1n_s  p1_n   300
RP2   p2_s   p2     300
RP2N  p2n_s  p2_n   300

* ----------------------------------------------------------------------------
* Second-integrator outputs
* ----------------------------------------------------------------------------
* Cycle k integrates to vdd/2 +- diff/2 in phase 1 and resets in phase 2 to
* 0.88 vdd plus a quarter of the held difference, through the source
* resistance of the opamp output. The strobe at the start of cycle k + 1
* decides cycle k. The 1 mV cases come in both orders, and the two 300 mV
* cycles check that a large decision leaves no memory.

.param diff0=1m diff1=-1m diff2=-1m diff3=1m diff4=0.3 diff5=-1m diff6=-0.3 diff7=1m

VINP  inp_s  0 pwl(0 {0.88*vdd}
+ {t0+0*period+hold+gap} {0.88*vdd} {t0+0*period+hold+gap+100n} {vdd/2+diff0/2}
+ {t0+0*period+thigh+hold+1n} {vdd/2+diff0/2} {t0+0*period+thigh+hold+51n} {0.88*vdd+diff0/8}
+ {t0+1*period+hold+gap} {0.88*vdd+diff0/8} {t0+1*period+hold+gap+100n} {vdd/2+diff1/2}
+ {t0+1*period+thigh+hold+1n} {vdd/2+diff1/2} {t0+1*period+thigh+hold+51n} {0.88*vdd+diff1/8}
+ {t0+2*period+hold+gap} {0.88*vdd+diff1/8} {t0+2*period+hold+gap+100n} {vdd/2+diff2/2}
+ {t0+2*period+thigh+hold+1n} {vdd/2+diff2/2} {t0+2*period+thigh+hold+51n} {0.88*vdd+diff2/8}
+ {t0+3*period+hold+gap} {0.88*vdd+diff2/8} {t0+3*period+hold+gap+100n} {vdd/2+diff3/2}
+ {t0+3*period+thigh+hold+1n} {vdd/2+diff3/2} {t0+3*period+thigh+hold+51n} {0.88*vdd+diff3/8}
+ {t0+4*period+hold+gap} {0.88*vdd+diff3/8} {t0+4*period+hold+gap+100n} {vdd/2+diff4/2}
+ {t0+4*period+thigh+hold+1n} {vdd/2+diff4/2} {t0+4*period+thigh+hold+51n} {0.88*vdd+diff4/8}
+ {t0+5*period+hold+gap} {0.88*vdd+diff4/8} {t0+5*period+hold+gap+100n} {vdd/2+diff5/2}
+ {t0+5*period+thigh+hold+1n} {vdd/2+diff5/2} {t0+5*period+thigh+hold+51n} {0.88*vdd+diff5/8}
+ {t0+6*period+hold+gap} {0.88*vdd+diff5/8} {t0+6*period+hold+gap+100n} {vdd/2+diff6/2}
+ {t0+6*period+thigh+hold+1n} {vdd/2+diff6/2} {t0+6*period+thigh+hold+51n} {0.88*vdd+diff6/8}
+ {t0+7*period+hold+gap} {0.88*vdd+diff6/8} {t0+7*period+hold+gap+100n} {vdd/2+diff7/2}
+ {t0+7*period+thigh+hold+1n} {vdd/2+diff7/2} {t0+7*period+thigh+hold+51n} {0.88*vdd+diff7/8})
VINN  inn_s  0 pwl(0 {0.88*vdd}
+ {t0+0*period+hold+gap} {0.88*vdd} {t0+0*period+hold+gap+100n} {vdd/2-diff0/2}
+ {t0+0*period+thigh+hold+1n} {vdd/2-diff0/2} {t0+0*period+thigh+hold+51n} {0.88*vdd-diff0/8}
+ {t0+1*period+hold+gap} {0.88*vdd-diff0/8} {t0+1*period+hold+gap+100n} {vdd/2-diff1/2}
+ {t0+1*period+thigh+hold+1n} {vdd/2-diff1/2} {t0+1*period+thigh+hold+51n} {0.88*vdd-diff1/8}
+ {t0+2*period+hold+gap} {0.88*vdd-diff1/8} {t0+2*period+hold+gap+100n} {vdd/2-diff2/2}
+ {t0+2*period+thigh+hold+1n} {vdd/2-diff2/2} {t0+2*period+thigh+hold+51n} {0.88*vdd-diff2/8}
+ {t0+3*period+hold+gap} {0.88*vdd-diff2/8} {t0+3*period+hold+gap+100n} {vdd/2-diff3/2}
+ {t0+3*period+thigh+hold+1n} {vdd/2-diff3/2} {t0+3*period+thigh+hold+51n} {0.88*vdd-diff3/8}
+ {t0+4*period+hold+gap} {0.88*vdd-diff3/8} {t0+4*period+hold+gap+100n} {vdd/2-diff4/2}
+ {t0+4*period+thigh+hold+1n} {vdd/2-diff4/2} {t0+4*period+thigh+hold+51n} {0.88*vdd-diff4/8}
+ {t0+5*period+hold+gap} {0.88*vdd-diff4/8} {t0+5*period+hold+gap+100n} {vdd/2-diff5/2}
+ {t0+5*period+thigh+hold+1n} {vdd/2-diff5/2} {t0+5*period+thigh+hold+51n} {0.88*vdd-diff5/8}
+ {t0+6*period+hold+gap} {0.88*vdd-diff5/8} {t0+6*period+hold+gap+100n} {vdd/2-diff6/2}
+ {t0+6*period+thigh+hold+1n} {vdd/2-diff6/2} {t0+6*period+thigh+hold+51n} {0.88*vdd-diff6/8}
+ {t0+7*period+hold+gap} {0.88*vdd-diff6/8} {t0+7*period+hold+gap+100n} {vdd/2-diff7/2}
+ {t0+7*period+thigh+hold+1n} {vdd/2-diff7/2} {t0+7*period+thigh+hold+51n} {0.88*vdd-diff7/8})
RINP  inp_s  inp 2k
RINN  inn_s  inn 2k

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------

XCMP  vdd 0 inp inn strobe p1 p1_n p2 p2_n d d_n olats_cmp
CD    d    0 5f
CDN   d_n  0 2f

BOUT  dout 0 v=max(v(d), v(d_n))

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save vdd strobe p1 d d_n dout inp inn xcmp.lp xcmp.ln i(VDD)
tran 0.1n 8.2u

let supply = vdd[length(vdd) - 1]
let vh = supply / 2
let period = 976.5625n
let t0 = 20n
let hold = 3n
let gap = 3n
compose expect values 1 0 0 1 1 0 0 1

let decide_max = 0
let errors = 0
let vcm_sum = 0
let vcm_count = 0
let k = 0
while k lt 8
  let edge = k + 2
  meas tran tdec trig v(strobe) val=$&vh rise=$&edge targ v(dout) val=$&vh rise=$&edge
  let small = (k ne 4) & (k ne 6)
  if small & (tdec gt decide_max)
    let decide_max = tdec
  end
  let tsample = t0 + (k + 1) * period + hold + gap
  meas tran dsample find v(d) at=$&tsample
  meas tran dnsample find v(d_n) at=$&tsample
  let right = expect[k] * supply
  if (abs(dsample - right) gt 0.1 * supply) | (abs(dnsample - supply + right) gt 0.1 * supply)
    let errors = errors + 1
    echo "wrong decision: cycle $&k d $&dsample d_n $&dnsample V"
  end
  let tlatch = t0 + (k + 1) * period - 1n
  meas tran lps find v(xcmp.lp) at=$&tlatch
  meas tran lns find v(xcmp.ln) at=$&tlatch
  if small
    let vcm_sum = vcm_sum + (lps + lns) / 2
    let vcm_count = vcm_count + 1
  end
  let k = k + 1
end

let tstart = t0 + period
let tstop = tstart + 7 * period
meas tran ivdd avg i(VDD) from=$&tstart to=$&tstop

let decide_ns = decide_max * 1e9
let wrong = errors
let vcm_latch_v = vcm_sum / vcm_count
let idd_cmp_uA = -ivdd * 1e6
echo "decide_ns = $&decide_ns"
echo "wrong = $&wrong"
echo "vcm_latch_v = $&vcm_latch_v"
echo "idd_cmp_uA = $&idd_cmp_uA"
.endc

.end
