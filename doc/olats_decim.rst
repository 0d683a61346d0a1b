=====================================
olats_decim: decimator description
=====================================

olats_decim is not built yet. This page holds the rules that its RTL, its
bench and its flow must follow, so that they come with the block. Its open
items are on the pending list under the key olats_decim.

1. Function
===========

A sinc² filter over 1024 cycles of clk (two boxcars of 512) turns the
bitstream bs into result[18:0], and valid marks each result that comes only
from bits of the converting modulator. Ports: clk, rst_n, bs, holdoff[5:0],
result[18:0], valid (OLATS architecture, section 3).

2. Reset and holdoff after each wake
====================================

The holdoff must restart at every wake of the macro, not only at the chip
reset. A decimator that is reset once and then sees pd_n fall and rise again
would count bits from power-down and the wake into its window, and would
mark a wrong temperature as valid.

- The decimator's reset follows pd_n: it is asserted while pd_n is low, and
  its release is synchronised to clk by two flip-flops, so that it leaves
  reset on a clk edge after pd_n rises. The chip reset rst_n is ANDed in
  before the synchroniser.
- The holdoff counts holdoff[5:0] cycles from that synchronised release, and
  valid stays low until the holdoff and the first full window have passed.
- The smallest setting must cover the wake time and the loop's settling.
  The wake_time limit is 5 us, which is 6 cycles at 1.024 MHz, and the top
  bench counts bits from 7 us after pd_n release (8 cycles after it at tt).
  The smallest setting is therefore 6 + 8 = 14 cycles. The decimator's bench
  must check it with pd_n toggled twice under a running clk, with no rst_n
  pulse between the readings.
- The reading time is the wake time, the holdoff and the window one after
  the other (design review, finding R7).
