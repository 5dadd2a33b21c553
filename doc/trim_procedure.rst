Trim procedure
==============

Each part is trimmed once on the tester, at wafer or final test, by the trim controller rt_trimctl. The
controller drives the trim pins while it searches, and the code it finds is then blown into the fuses that hold
the pins for the life of the part. The search ends at the largest offset-binary count N whose offset is still
positive, so a good part leaves the tester with a residual offset between 0 and one step (0.28 to 0.40 mV at
27 C), widened a little by the comparator's decision noise.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.2 V, with the converter's power stage idle
   * - Temperature
     - 27 C (the residual offset is specified at 27 C and 1.2 V, and the drift from there is specified at the
       code trimmed there)
   * - inp and inn
     - both at 0 V. inn is power ground. inp must see the switch node through the sense switch, held at 0 V with
       the low-side switch on and no inductor current, or forced to 0 V by the tester.
   * - ibias
     - the chip's own PTAT bench current, 2.0 uA at 27 C, settled after power-up
   * - Controller clock clk
     - 1 MHz, 50 % duty cycle, CMOS levels of vdd
   * - Trim pins
     - driven by rt_trimctl's code outputs through the fuse block's bypass, with every fuse still intact

The benches that sign the trim off drive each input through 2 kOhm, and the tester's source impedance should be
no larger.

Handshake
---------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - rst_n
     - in
     - reset, asynchronous when asserted low, released on a clock edge inside the controller
   * - start
     - in
     - a rising edge starts one search. A start held high starts nothing more.
   * - cmp
     - in
     - the comparator's out, synchronised by two flip-flops inside the controller
   * - code[5:0]
     - out
     - two's complement code for trim5..trim0, code 0 after reset
   * - busy
     - out
     - high from the start edge until done rises
   * - done
     - out
     - high at the end of a search, held until the next start edge
   * - saturated
     - out
     - high with done when the search ended at N = 0 or N = 63, held like done

The sequence is as follows:

1. Hold rst_n low for at least two clock cycles with the clock running, then release it. code reads 0 and busy,
   done and saturated read low.
2. Raise start. It may stay high until done is seen. A start that is already high when rst_n is released
   counts as a rising edge and starts a search.
3. Wait for done. The search takes 6 x (8 + 3) cycles for its six bits plus the synchronisers, about 69 us at
   1 MHz. busy is high throughout. Edges of start while busy are ignored.
4. Read code[5:0] and saturated while done is high. They hold until the next rising edge of start, so the clock
   may keep running and start may stay high.

For each bit, from N[5] down, the controller sets the bit, drives code = {~N[5], N[4:0]}, waits eight cycles for
the comparator to settle, and samples its synchronised output on three consecutive cycles. The bit is kept when
at least two samples are low, which means that the offset is still positive with the bit set. Eight cycles at
1 MHz settle the comparator far below a step, and the majority of three reduces the effect of decision noise on
bits whose offset lies within the noise of zero.

Saturated parts
---------------

saturated means that the search ended at one end of the code range (code -32 or +31). The part's untrimmed offset
may then lie beyond the trim range of at least 6 mV either way, and its residual offset is unknown. Such a part
is rejected and its fuses are left intact. The untrimmed offset has a sigma near 1.6 mV at 27 C and the range at
typical is about 9.8 mV either way, so a saturated part lies about 6 sigma out. It points to a defect or to a
wrong test condition (inputs not at 0 V, ibias missing) rather than to ordinary mismatch, and the conditions
should be checked before a lot is rejected.

Fusing
------

The six bits of code are blown into the fuses as read, code[5] into the fuse of trim5 and code[0] into that of
trim0, a blown fuse giving a 1. The controller takes no part in fusing. After fusing, the trim pins are released
from the bypass so that the fuses drive them.

Check after fusing
------------------

With the fuses driving the pins and the controller idle, the offset is checked at two input levels. Each check
reads out at least 15 times, 10 us apart, and takes the majority:

.. list-table::
   :header-rows: 1

   * - inp - inn
     - out must read
   * - -0.5 mV
     - low
   * - +0.5 mV
     - high

A part that fails either check is rejected. The two levels are the specification's residual bound. Because the
residual lies between 0 and one step, a part passes with a margin of at least 0.1 mV on the high side and
0.5 mV on the low side, against an input-referred noise near 0.1 mV rms.
