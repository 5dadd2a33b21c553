Trim procedure
==============

Each part is trimmed once on the tester, at wafer or final test, by the trim controller rt_trimctl. The
controller drives the trim pins while it searches, and the code it finds is then blown into the fuses that hold
the pins for the life of the part. During the search the controller holds centre high, which switches the
centring unit onto foldn and raises the offset by half a step. The search ends at the largest offset-binary
count N whose centred offset is still positive, so once centre falls a good part is left with a residual
between minus half a step and its local step less half a step (about plus or minus 0.16 mV at 27 C), widened a
little by the comparator's decision noise.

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
     - 1 MHz, 50 % duty cycle, CMOS levels of vdd (2 MHz at most)
   * - en
     - high
   * - Trim pins
     - driven by rt_trimctl's code outputs through the fuse block's bypass, with every fuse still intact
   * - advance[3:0]
     - held at 0, so that code after reset is the fuses alone and the verify step compares them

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
   * - check
     - in
     - a rising edge starts one check of the fuse code
   * - ready
     - in
     - the macro's ready, synchronised by two flip-flops
   * - fuse[5:0], fuse_parity
     - in
     - the fuses, with the parity fuse making the seven bits' parity odd
   * - cmp
     - in
     - the comparator's out, synchronised by two flip-flops inside the controller
   * - code[5:0]
     - out
     - two's complement code for trim5..trim0. It equals fuse after reset, through logic alone, until a search
       runs, and holds a search's result until the next reset.
   * - centre
     - out
     - to the macro's centre pin, high from the end of the wait for ready until done
   * - busy
     - out
     - high from the start or check edge until done rises
   * - done
     - out
     - high at the end of a search or check, held until the next edge
   * - saturated
     - out
     - high with done when the search ended at N = 0 or N = 63, lost ready, or timed out waiting for it, held
       like done
   * - check_fail
     - out
     - high with done when either decision of a check disagreed, the check lost ready, or it timed out waiting
       for it
   * - fuse_error
     - out
     - high while the seven fuse bits have even parity, with no clock needed. A part whose fuses are all intact
       therefore shows fuse_error.

The sequence is as follows:

1. Hold rst_n low for at least two clock cycles with the clock running, then release it. code reads 0 and busy,
   done and saturated read low.
2. Raise start. It may stay high until done is seen. A start that is already high when rst_n is released
   counts as a rising edge and starts a search.
3. Wait for done. The controller first waits until ready has been high for 10 cycles, then takes 6 x (8 + 3)
   cycles for its six bits plus the synchronisers, about 80 us at 1 MHz. busy is high throughout. Edges of
   start while busy are ignored. While the controller waits for ready, centre stays low and the trim pins carry
   the fuses. The wait is bounded at 64 cycles from the start edge (64 us at 1 MHz, 32 us at 2 MHz, above the
   macro's longest wake), so ready must rise within 52 cycles of it. A search that times out ends with done and
   saturated at N = 0.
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

The six bits of code are blown into the fuses as read, code[5] into fuse[5] and code[0] into fuse[0], a blown
fuse giving a 1. fuse_parity is blown when the six bits hold an even number of ones, so that the seven bits have
odd parity. A part trimmed to code 0 therefore blows its parity fuse alone. An untrimmed part, whose fuses are
all intact, reads code 0 with fuse_error high, so it cannot pass for a part trimmed to code 0. The controller
takes no part in fusing.

Verify
------

After fusing, rst_n is pulled low and released. code now follows the fuses through logic alone. The part
passes when code equals the search's result and fuse_error reads 0. This needs no decision of the comparator,
because a decision at the fuse code itself lies within a step of the trip and decision noise would fail some
good parts.

Field check
-----------

In the application a rising edge of check, taken while the converter holds the low side on with no inductor
current (both inputs at 0 V), rechecks the stored code on the comparator. With centre high the controller takes
a majority of three decisions at count F - W, where out must be low, and at F + W + 1, where out must be high. F
is the fuse's count and W = 3 + floor(3 \|c\| / 8) counts for the fuse code c. A side outside 0 to 63 is skipped.
check_fail rises with done when either decision disagrees, and code returns to the fuses, so a check never
leaves a search's result on the pins. The check takes 24 cycles after the wake time. It waits for ready as the
search does, with the fuses on the pins and centre low, and a check that times out ends with check_fail. The window follows the drift, so good parts pass from -40 C to 125 C in the
model (Check window from the model). The check finds a missing bias, an output stuck either way and large DAC or input
faults, while single fuse-bit errors are found by fuse_error at any temperature.

A fuse count within W of count 0 or 63 is checked on one side only: counts 0 to 10 (codes -32 to -22) by the
decision at F + W + 1 alone, and counts 53 to 63 (codes 21 to 31) by the decision at F - W alone. An out stuck
on the tested side passes there. One of the model's 99,991 good parts is trimmed to such a count (the good
parts' counts span 16 to 54), so this costs coverage only on parts far out in the offset distribution.

start must be held low in the field. A start edge after the fuses are blown replaces the fuses' code with a
search on whatever the inputs carry, and with the converter switching that search has no meaning.

Trip advance
------------

In the application the converter's controller drives advance[3:0] with a count k that is added to the fuses'
count on the trim pins, stopping at count 63. Each count lowers the trip by one step, so the low side opens k
steps earlier, which offsets the comparator's delay on the ramp and the control delay. The tester holds advance
at 0, and the controller leaves k out while a search or a check runs, so neither the search, the verify step nor
a field check sees it.

k is chosen for the converter's slope, that is its output voltage over its inductance, and its low-side
resistance. The current left when the low side opens is about -(delay + control delay) times the slope, plus k
steps over the resistance. With 50 mOhm, 1 A/us and 5 ns of control delay, k = 3 keeps the opening within plus
or minus 20 mA at every corner on nominal devices (application bench), and within that window for 81 to 100 %
of the model's trimmed parts from -40 C to 125 C. The datasheet gives the best k against slope. A slope four
times steeper needs 7 to 15 counts depending on the corner, with no one k for all four, and one four times
shallower needs 0 to 2. Parts whose fuse count
plus k passes 63 get less advance than asked; with k = 15 those are fuse counts 49 and above.

advance is sampled on clk, so a change of k reaches all six pins on one clock edge. It must change only while
the low side is off, and out must be ignored for 100 ns afterwards. A change across the major carry can give a
false out edge with the input near the trip, even with all pins switching together (datasheet, Application).
