=====================================
olats_decim: sinc² decimator
=====================================

olats_decim turns the modulator bitstream bs into one reading every 1024
cycles of clk. It weighs the bits of each window as two cascaded boxcars of
512 cycles would, and puts the weighted sum on result[18:0]. An all-ones
window reads 2**18, so the bit density is result / 2**18. The block is
synthesisable SystemVerilog (rtl/olats_decim.sv) and runs from the digital
supply vddd. The Python function olats.decimation.sinc2 computes the same
results bit for bit.

1. Ports
========

The ports are given in the table below.

============  =========  ==================================================
Port          Direction  Function
============  =========  ==================================================
clk           in         1.024 MHz bench clock, rising edge active
pd_n          in         Power-down, active low, shared with olats_mod
bs            in         Bitstream from olats_ctrl, sampled on the rising
                         clk edge
holdoff[5:0]  in         Cycles skipped after each wake; settings below 14
                         are taken as 14
result[18:0]  out        Last reading, unsigned, 0 to 2**18
valid         out        High for one clk cycle when result takes a new
                         reading
============  =========  ==================================================

There is no separate reset port. The block is reset whenever pd_n is low.

2. Function
===========

Bit n of a window (n = 0 to 1023) is weighted by min(n, 1024 − n), the
impulse response of two cascaded 512-cycle boxcars. The weights rise from 0
to 512 in the middle of the window and fall back to 1 at its end, and they
sum to 2**18. Bit 0 carries no weight, because two boxcars of 512 span only
1023 bits. An alternating stream reads exactly 2**17.

The hardware forms the weight from a 10-bit bit counter (the count itself in
the first half of the window, its negative modulo 1024 in the second) and
adds it to a 19-bit accumulator for every one. At the last bit of the
window the sum is loaded into result, valid is asserted and the accumulator
is cleared.

Conversions repeat while pd_n stays high. The windows follow one another
without gap or overlap, so a new result and a one-cycle valid pulse appear
every 1024 cycles. result holds each reading until the next one. A macro
that wakes for each reading takes the first result and may then lower pd_n.

3. Reset and holdoff
====================

The holdoff restarts at every wake of the macro. Otherwise a second reading
after pd_n falls and rises again would count bits from power-down and from
the wake of the analog blocks into its window (design review, case S3).

- While pd_n is low, the block is held in reset. result and valid go to 0
  at once when pd_n falls, without waiting for a clk edge, and a pulse
  shorter than one clk cycle still clears them.
- The reset is released by two flip-flops clocked by clk, so it ends on the
  second rising clk edge after pd_n rises.
- The holdoff counts H = max(holdoff, 14) clk cycles from that release. The
  bits sampled during the holdoff are dropped, and the first window starts
  with the next bit.
- valid stays low until the holdoff and the first full window have passed.

The smallest holdoff covers the wake time of the analog blocks and the
settling of the loop. The wake_time limit is 5 µs, which is 6 cycles at
1.024 MHz, and the top bench counts bits from 7 µs after the pd_n release,
8 cycles later at tt. The smallest setting is therefore 14 cycles (design
review, case P2). The compare that ends the holdoff is "at least", so a
setting lowered during the count still ends it. holdoff should nevertheless
be held steady from the pd_n rise to the first result.

4. Timing
=========

The events of one reading are given in the table below, counted in rising
clk edges after pd_n rises.

===============================================  ===================
Event                                            Rising clk edge
===============================================  ===================
Reset released                                   2
First bit of the first window sampled            H + 3
First result, valid high for one cycle           H + 1026
Each later result                                1024 edges later
===============================================  ===================

From the pd_n rise to the first result takes between H + 1025 and
H + 1026 clk periods, depending on where in the cycle pd_n rises. With the
smallest holdoff this is 1.0146 ms to 1.0156 ms at 1.024 MHz. The
conversion itself is the 1024-cycle window, 1.000 ms. The wake of the analog
blocks falls within the holdoff (design review, case R7).

bs is sampled on the rising clk edge. olats_ctrl changes it at least 3 ns
after that edge (the shortest t_hold), so the bit taken on an edge is the
decision of the cycle before.

5. Implementation
=================

The block goes through the stock OpenROAD flow for ihp-sg13g2 with the
sg13g2_stdcell library (flow/config.mk, flow/constraint.sdc). Yosys reads
the SystemVerilog with read_slang. The flow repairs and times two corners
at once, the kit's slow Liberty (1.08 V, 125 °C) and fast Liberty (1.32 V,
−40 °C), which are the only corners that the kit provides for these cells.
The clock period is 976.5625 ns, with a 5 % derate (early 0.95, late 1.05)
on every cell and net delay. bs and holdoff arrive 3 ns to 97.7 ns after
the clock edge, the outputs are needed 195.3 ns before the next edge, and
pd_n is a false path because only the synchroniser's clears see it.

The table below gives the results of `signoff sim signoff/olats.toml flow
--corner tt` (routed layout, parasitics extracted by OpenRCX). The slack of
each check is the worst over its path groups, recovery and removal
included.

==================================  ==================================
Figure                              Value
==================================  ==================================
Die, core                           180 by 180 µm, 140 by 140 µm
Cells without fill                  522 (58 flip-flops)
Cell area                           8049 µm² (42 % of the core)
Routing violations (DRC, antenna)   0, 0
Slew, capacitance, fanout           0 violations
Setup slack, slow and fast          780.40 ns, 780.89 ns
Hold slack, slow and fast           0.289 ns, 0.122 ns
CPU time of the flow                123 s on 2 cores (97 s elapsed)
==================================  ==================================

The worst hold path at both corners runs between the two synchroniser
flip-flops. OpenSTA puts the power at 7.4 µW at the slow corner and 11.0 µW
at the fast one, with its default switching activity rather than a
simulated one, and the clock tree takes 45 % of it.

6. Verification
===============

The cocotb bench tests/logic/decim_bench.py runs the RTL in Icarus Verilog
and compares valid and result on every clk edge with the expected
outputs. These come from olats.decimation.sinc2 and the timing rules of
sections 3 and 4. Every edge of every case also fails on an unknown (X or Z)
output. bs changes 5 ns after each rising edge, as from olats_ctrl, and
pd_n changes at the falling edge. The cases are given in the table below.

=========================  ==================================================
Case                       Stimulus
=========================  ==================================================
reset_outputs_known        pd_n low from time 0, outputs 0 before the first
                           clk edge and in power-down, then one reading
constant_streams           All zeros, all ones and both alternating phases,
                           two windows each (0, 2**18, 2**17)
step_response              A step from 0 to 1 at bits 1, 300, 512, 700 and
                           1023 of the window
random_streams             Seeded random streams of density 0.27, 0.35, 0.43,
                           0.5 and 0.9, three windows each
valid_pulse_and_hold       Three windows; valid one cycle every 1024, result
                           steady in between
holdoff_settings           Settings 0 and 13 (taken as 14), 14, 15 and 63
power_down_mid_conversion  pd_n low for 10 cycles inside the first window and
                           for 5 cycles inside a later one
second_reading_after_wake  Two readings with pd_n low for 40 cycles between
                           them and clk running, no other reset
short_power_down_pulse     A 200 ns low pulse on pd_n inside a window
=========================  ==================================================

`python3 -m olats.logic_bench` builds and runs the bench and prints the
number of cases and of failed cases. A skipped case counts as failed, and a
missing or unreadable results file is an error. `signoff sim
signoff/olats.toml logic --corner tt` gave 9 cases and 0 failures in 8 s of
CPU. The planted fault tests/faults/decim_weight_inverted.patch takes the
bitwise inverse of the bit counter in place of its negative, so every bit
in the second half of the window weighs one less. Applied to a copy of the
tree, it made all 9 cases fail.
