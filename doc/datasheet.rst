rintrim datasheet
=================

rintrim is a zero-current-detect comparator for IHP SG13G2, delivered as a hard macro. It compares the switch
node of a DCM buck converter's low-side switch (inp) with power ground (inn) and raises out when the inductor
current crosses zero. Its offset is trimmed in production to 0.5 mV or less by a 6-bit code on static pins driven
by fuses. The trim moves binary-weighted NMOS folding-current units from one side of a PMOS-input folded cascode
to the other, so it adds no supply current. A successive-approximation controller, rt_trimctl, finds the code on
the tester.

Block diagram
-------------

::

               ibias (PTAT, 2 uA at 27 C)
                   |
              +---------+ vbp vbpc vbnc vbn idac
              | rt_bias |------------------------------+
              +---------+                              |
                          rt_core (drawn)              |
      inp --+-------------------------------------+    |
      inn --|-> rt_preamp (hv PMOS pair, folded -> pre --> rt_stage2 (pre clamps, -> out
            |   cascode, PMOS mirror)             |    |   resistive load, current
            |        foldp   foldn                |    |   mirror comparison, inverters)
            |   rt_trimdac (fixed folding sources,|<---+
            |   64 units, steering switches)      |
            +-------------------------------------+
                  trim5..trim0 (from fuses, or from rt_trimctl on the tester)

The input pair is an sg13_hv_pmos pair in its own n-well, with a cascoded PMOS mirror as its load. Each folding
node sinks a fixed current plus DAC units of current i0, and the code steers units between foldp and foldn. The
difference current 2 c i0 shifts the offset by 2 c i0 / gm1. The units and the tail both follow the PTAT bench
current, so the step grows with temperature with i0 while gm1 stays nearly constant. pre carries a 70 kOhm resistor to a replica
of the second stage's switching level, so near the trip pre follows the input linearly with a gain of about 15
and a time constant of about 11 ns. A slow input ramp therefore crosses with a delay close to the sum of the
stages' time constants. The second stage mirrors the current of a PMOS input device onto its output node, where
it is compared with a copy of the replica current, and two inverters and a NAND with ready follow. Further from
the trip, pre is held within about 0.1 V of the stage-2 trip by two clamps with local gain, so the folding nodes
never collapse during a large overdrive. The high clamp returns its current to foldp, which brings the mirror back
to its balance current, so the supply current with the input far above the trip stays near its value at the trip.
The supply current at tt is 76.4 uA at most over inputs from -0.3 V to vdd and codes -32, 0 and +31, with out low,
inp at -0.3 V and code +31 (supply_range row, clean-clone run of 0fc66d2, extracted core).

The macro contains no feedback amplifier and no self-biased block. Its bias comes from the bench current, so no
stability or start-up row applies. The pre clamps form a local loop, and its settling after the largest
overdrive is shown by the clamp rows below.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.05 V to 1.32 V
   * - vss
     - supply
     - ground, shared with inn's reference
   * - inp
     - input
     - switch node through the sense switch, -0.3 V to vdd, trip at 0 V common mode
   * - inn
     - input
     - power ground
   * - ibias
     - input
     - 2.0 uA at 27 C flowing into the pin, proportional to absolute temperature, plus or minus 10 % over
       process. The pin sits at 0.41 V to 0.72 V.
   * - trim5 .. trim0
     - input
     - static CMOS levels, the code c in two's complement (trim5 is the sign). Raising c by one lowers the
       offset by one step. Code 0 is untrimmed.
   * - en
     - input
     - static CMOS level. High runs the comparator, low turns it off with out high and ready low.
   * - centre
     - input
     - CMOS level from rt_trimctl, high only during a search or a check. Held low in operation.
   * - out
     - output
     - CMOS, high when inp - inn is above the offset, and high while ready is low. It drives one sg13g2_buf_1
       and 10 fF of wire.
   * - ready
     - output
     - CMOS, high a wake delay after en is high, the bench current is above the detector's threshold and vdd
       is above the supply threshold, and low at once when any of them fails. It drives one sg13g2_buf_1.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.05 V to 1.32 V
   * - Temperature
     - -40 C to 125 C
   * - Bench current ibias
     - 2.0 uA at 27 C, PTAT, plus or minus 10 %
   * - Input common mode
     - 0 V (the trip point), inputs within -0.3 V and vdd
   * - Source impedance of each input
     - 2 kOhm or less
   * - Load on out
     - one sg13g2_buf_1 and 10 fF

Characteristics
---------------

Every figure below is simulated by ``signoff run`` over the four corners of the sign-off. "extracted core" means
that rt_core, which holds every device whose mismatch or parasitics reach the offset, is simulated from its
capacitance extracted from the drawn layout, while rt_bias, rt_stage2 and the standard cells of the bench are
schematics. signoff's own tables label these runs as on the schematic.
Rows with 30 samples are fixed-seed mismatch runs at tt. The co-simulation row trims the whole macro by rt_trimctl
itself, in Verilator through d_cosim, and then measures the trip on the same slow ramp as the function row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - ibias at 27 C
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - 2.0 uA
     - typical
   * - ss_cold
     - ss
     - 1.05 V
     - -40 C
     - 1.8 uA
     - wcs
   * - ss_hot
     - ss
     - 1.05 V
     - 125 C
     - 1.8 uA
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 125 C
     - 2.2 uA
     - bcs

.. include:: results.rst

The delay from inp held at vdd grows toward code +31 at ss_cold, to 24.4 ns at code +31 against 6.3 ns at code 0,
and stays within 3.6 ns at code +31 at tt, ss_hot and ff_hot (the input-limits deck of the clean-clone run of
0fc66d2, run again by hand at count 63, extracted core and nominal devices).

Curves
------

.. figure:: figures/trip_vs_code.png

   Trip point against code at the four corners, nominal devices, extracted core (codes bench).

.. figure:: figures/step_samples.png

   Step at every code for 30 mismatch samples at tt, extracted core (codes bench). The widest spread is at the
   major carry between codes -1 and 0.

.. figure:: figures/delay_vs_temperature.png

   Delay for a 100 mV step with 10 mV of overdrive against temperature, tt process, at 1.05 V and 1.32 V,
   extracted core (delay bench run with ``--at temp --at vdd``).

.. figure:: figures/model_residual.png

   Residual offset after trim of the model's population at tt, with and without decision noise.

Modes
-----

Centred trim
~~~~~~~~~~~~

rt_trimdac holds one more unit, the centring unit, in the unit array beside the balance unit. While centre is
high its switch sinks one unit from foldn, which raises the offset by i0 / gm1, half a step. rt_trimctl holds
centre high during the search and low after it, so the search ends at the last code whose offset is above minus
half a step, and the residual in operation is centred on zero. With centre low the unit's switch is open. Its
leakage at ff and 125 C makes the shift 0.473 of a step there, against 0.499 at tt. The reference diode has 63
units, so i0 is idac / 63.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Centring shift at code 0, tt, ss_cold, ss_hot, ff_hot
     - 0.161, 0.119, 0.228 and 0.228 mV (0.499, 0.500, 0.499 and 0.473 step)
   * - Worst residual of 30 samples, tt and ss_cold
     - 0.216 mV and 0.195 mV
   * - Model, share of 100,000 parts above 0.4 mV
     - 0.160 % (3.71 % without centring)
   * - Model, 99.99th percentile of the residual
     - 0.490 mV (0.625 mV without centring)

The centring shifts come from ``signoff sim`` runs of the codes bench (nominal devices) on the extracted core
with rt_bias and rt_stage2 schematic, made while the modes were built. The worst residuals and the model's
figures come from the clean-clone run of 0fc66d2. The model's tail is now set by the decision noise, 143 uV rms
at tt since the second stage gained its resistive load, rather than by the major carry: thermometer-coded upper
segments would bring the share above 0.4 mV only to 0.139 % and units of twice the area to 0.128 %. The binary
segments therefore stay. The transistor benches decide without noise.

Enable and the safe state
~~~~~~~~~~~~~~~~~~~~~~~~~

en low pulls the ibias pin to vss, which stops every mirror from the pin, and holds vbn and vbnc at vss and vbp
and vbpc at vdd. ready falls, and the output gate of rt_stage2 drives out high. In a DCM buck, out high opens
the low side, so no reverse current builds while the comparator is off. A bias-good detector in rt_bias compares
a cascoded copy of the bench current with a fixed PMOS source, with no loop and no self-bias, and a supply term
compares an hv NMOS whose gate is on vdd with a mirrored 0.2 uA. The bias-good level is high while en is high,
the bench current is above the detector's threshold and vdd is above the supply threshold. The safe state
therefore also holds when the bench current is missing or the supply dips. Nothing of the detector, the wake
delay or the output gate touches pre or the folding nodes. The trip at every code moved by at most 0.08 uV when
the wake delay, the supply term and the hysteresis were added (codes bench at tt, nominal devices, extracted
core, before and after the change).

With en low the bench current still flows into the ibias pin and on to vss, so the integrator should gate the
bench source with en.

Wake
~~~~

ready rises a wake delay after the bias-good level, and falls with it at once. One PMOS unit of about 0.2 uA
charges a cap_cmim of 18 um by 18 um (324 um^2, 0.49 pF) to an inverter's threshold, and a switch empties the
capacitor whenever the bias-good level falls. The delay follows the bench current, so it is longest at ss_cold
and shortest at ff_hot. While ready is low, only the stage-2 input switch and the output gate wait. The trip and
clamp replicas of rt_stage2 run from the bias-good level, so pre is held at its running level and every bias
settles during the delay, and out is correct from the moment ready rises. pre is not preset.

The bench-current threshold has hysteresis. A second fixed source of about a quarter of the first is switched in
while the detector reads no bias, so the rising threshold lies 17 to 28 % above the falling one. A slow bench
current with ripple near the threshold therefore gives one clean ready edge. The supply threshold lies at 0.76 to
0.80 V over corners and crossings, between the 0.7 V at which every corner still decides correctly and the
1.05 V bottom of the supply range, so any dip below it restarts the wake.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Detector threshold, rising (uA into ibias)
     - 0.458
     - 0.348
     - 0.200
     - 0.439
   * - Detector threshold, falling (uA)
     - 0.366
     - 0.272
     - 0.162
     - 0.375
   * - Hysteresis (%)
     - 25.1
     - 27.7
     - 23.5
     - 17.1
   * - Ready edges on the rippled ramp
     - 1
     - 1
     - 1
     - 1
   * - Supply threshold (V)
     - 0.776
     - 0.787
     - 0.790
     - 0.773
   * - Wake delay, bias good to ready (us)
     - 1.58
     - 2.18
     - 1.41
     - 1.14
   * - vbnc settled to 10 mV after en (us)
     - 0.44
     - 0.62
     - 0.55
     - 0.51
   * - en rising to ready, row wake_ready_delay at least 1 us (us)
     - 1.85
     - 2.60
     - 1.57
     - 1.26
   * - en rising to the first correct decision (us)
     - 1.85
     - 2.61
     - 1.58
     - 1.26
   * - Bench current returned to the first correct decision (us)
     - 1.80
     - 2.39
     - 1.57
     - 1.27
   * - Lowest out after en rises or pulses low, input above the trip (% of vdd)
     - 99.6
     - 99.7
     - 99.7
     - 99.6
   * - Lowest out after the bench current returns (% of vdd)
     - 99.99
     - 99.99
     - 99.99
     - 99.99
   * - Lowest out on the power-up ramp and in dips to 0.6 V and 0.5 V (% of vdd)
     - 99.6
     - 95.7
     - 99.6
     - 99.8
   * - en falling to out high (ns)
     - 0.55
     - 0.99
     - 0.97
     - 0.39
   * - Bench current removed to out high (us)
     - 0.33
     - 0.36
     - 0.46
     - 0.25
   * - vdd current with en low, of the running current (%)
     - 0.011
     - 0.0012
     - 0.059
     - 0.63

The rows of this table that have a limit come from ``signoff run signoff/rintrim.toml`` in ``.ci/run`` on a clean
clone of commit b6c41c4 (schematic rt_bias and rt_stage2, extracted core, nominal devices). The supply threshold,
the wake delay and the settling come from DC sweeps and scratch decks run by hand at each corner while the wake
was designed.

Above, the wake delay is the time from the bias-good level to ready, and the settling is that of vbnc to within
10 mV of its running level after en rises (scratch decks run by hand at each corner with nominal devices). The
delay is at least twice that settling at ff_hot, the corner where it is shortest against the settling. The
lowest out is taken with the input 10 mV above the trip, where out must stay high, from each event to 8 us after
it. On the 10 us power-up ramp it is taken from vdd = 0.46 V, because below that no device of the output gate
conducts at ss_cold and out lags the ramp (out is above 90 % of vdd from 0.447 V there). The first correct
decision is the time after which out stays below 10 % of vdd with the input 10 mV below the trip. The dips have
100 ns edges and last 2 us.

ready certifies that bias and supply are present, not that the delay row holds. Just above the threshold the
comparator decides correctly and its trip moves by less than 0.1 mV, but it is slower, as the table below
gives (delay bench, nominal devices, schematic, the bench current at 27 C scaled with the corner's
temperature). The bench current must therefore be within its range for the delay row.

.. list-table::
   :header-rows: 1

   * - Bench current, share of the corner's nominal
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
   * - 30 % (0.60, 0.42 and 0.88 uA)
     - 19.8 to 28.0
     - no operating point
     - 20.0 to 23.7
   * - 40 % (0.80, 0.56 and 1.17 uA)
     - 15.9 to 21.9
     - 19.2 to 30.7
     - 16.9 to 19.4
   * - 60 %
     - 12.0 to 15.7
     - 14.1 to 21.6
     - 13.5 to 14.7
   * - 80 %
     - 9.9 to 12.6
     - 11.4 to 17.0
     - 11.6 to 12.3
   * - 100 % (2.00, 1.40 and 2.92 uA)
     - 8.6 to 10.7
     - 9.9 to 14.2
     - 10.4 to 10.7

The delays are for a 10 mV overdrive, both edges, from ``signoff sim signoff/rintrim.toml delay --at iptat=...``
at each corner, on the extracted core with rt_bias and rt_stage2 schematic. The 30 % point at tt and the 40 %
point at ss_cold were run with the simulator option of design notes, item 28, the rest before it. At 30 % of the
ss_cold current, just above the rising threshold, ngspice found no operating point.

Power-up self-test
~~~~~~~~~~~~~~~~~~

The fuses feed rt_trimctl's fuse[5:0] and fuse_parity, and the parity over the seven bits is odd. After reset
the code on the trim pins equals the fuses through logic alone, and fuse_error shows a parity failure, both with
no clock, so every single fuse-bit error is found at any temperature. A part whose fuses are all intact reads
code 0 with fuse_error high, so it cannot pass for a part trimmed to code 0, which blows its parity fuse. A rising edge of check rechecks the code on the comparator, with both inputs at 0 V,
by two majority-of-three decisions with centre high at the window's edges F - W and F + W + 1, where W = 3 +
floor(3 \|c\| / 8) counts. The window follows the drift, which grows with the code. When done rises, code returns
to the fuses, so a check never leaves anything but the fuses on the trim pins. Every run waits for ready to be
high for 10 cycles, 5 us at 2 MHz, the controller's fastest clock, with the fuses on the pins and centre low. The
wait is bounded at 64 cycles from the start or check edge (32 us at 2 MHz, above the macro's longest wake of
2.6 us). A search that times out ends with saturated and done, and a check with check_fail and done, so a
missing bias fails the check.

In the model's population of 100,000 parts trimmed at 27 C, of which 99,991 land within 0.5 mV, no good part
fails the check at -40, 27 or 125 C, with a least margin of 0.50 steps. The check finds a missing bias, an
output stuck either way and an open 32-unit segment every time, an offset moved by 6 steps in 74 to 93 % of
parts and an open 16-unit segment in 30 to 37 %. It hardly finds an open segment of 4 units or fewer or a
doubled DAC reference, which move the trip by less than the window. A fixed window of 8 counts also fails no
good part, but finds an offset moved by 6 steps in only 0 to 9 % of parts. The table Check window from the model gives every window considered. On transistors,
the worst of the drift bench's 30 samples drifts 1.22 mV at -40 C at code 15, about 5 steps of 0.23 to 0.24 mV,
where W is 8 (clean-clone run of 0fc66d2). The check has run
in the logic bench and the model, and on transistors in the co-simulation (table below).

A fuse count within W of count 0 or 63 is checked on one side only: counts 0 to 10 (codes -32 to -22) by the
decision at F + W + 1 alone, and counts 53 to 63 (codes 21 to 31) by the decision at F - W alone. An out stuck
on the tested side passes at those counts. One of the model's 99,991 good parts lies there (the good parts'
counts span 16 to 54), so the loss of coverage concerns only parts far out in the offset distribution.

start must be held low in the field. A start edge after the fuses are blown replaces the fuses' code with a
search on whatever the inputs carry.

.. list-table::
   :header-rows: 1

   * - Co-simulated check
     - tt
     - ss_cold
     - ff_hot
   * - Code found by the search, its window W, trip at that code
     - 0, 3, -0.086 mV
     - 0, 3, -0.091 mV
     - -1, 3, +0.198 mV
   * - That code blown with its parity, after reset
     - passes
     - passes
     - passes
   * - Code W + 2 counts above, its W, trip there
     - 7, 5, -2.34 mV, fails
     - 7, 5, -1.75 mV, fails
     - 5, 4, -2.69 mV, fails
   * - Code W + 2 counts below, its W, trip there
     - -7, 5, +2.16 mV, fails
     - -7, 5, +1.56 mV, fails
     - -9, 6, +4.06 mV, fails

The co-simulation runs rt_trimctl in Verilator through d_cosim against the whole macro with nominal devices, with
ready taken from the macro's own pin (rows check_cosim_pass, check_cosim_above and check_cosim_below, the clean-clone
run of b6c41c4). The trip at each code is read from a 1 mV/us ramp after the check.


Application
-----------

In a DCM buck converter what counts is the inductor current when the low side opens. The application bench runs
the macro in a behavioural power stage with 3.3 V in, 1.0 V out, a 50 mOhm low-side switch with its body diode,
a 1 A peak, 2 ns of dead time and 5 ns from out rising to the low side opening. The sense switch passes the
switch node to inp only while the low side is on, and the controller ignores out for 50 ns after the low side
turns on. The macro is trimmed by the controller's search at 27 C with the corner's process and supply and then
runs at the corner's temperature, so the drift from 27 C is inside the figures. The bench runs on nominal
devices.

.. figure:: figures/application.png

   Current when the low side opens against the inductor current's slope at the four corners, with the trip
   advance k = 3 and with k = 0 (application bench). Negative is reverse current.

The delay on the ramp, from inp crossing the trip to out crossing half the supply, is 18 to 26 ns at 1 A/us (50
mV/us at the input), against 42 to 52 ns before the second stage gained its resistive load. With the delay and the
control delay, 17 to 33 mA of reverse current remains at 1 A/us with k = 0. The trip advance k moves the trip k
steps below 0 V, so the low side opens earlier. The step is PTAT while the delay is longest at ss_cold, so a count
is worth 4.6 mA at ss_cold and 9.6 mA at ff_hot, and k = 3 is the one advance that keeps every corner within plus
or minus 20 mA at 1 A/us.

.. list-table::
   :header-rows: 1

   * - Current when the low side opens, k = 0 / k = 3
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0.25 A/us
     - -6.3 / +13.0 mA
     - -10.8 / +3.3 mA
     - -8.3 / +19.0 mA
     - +0.1 / +29.0 mA
   * - 1 A/us
     - -25.3 / -6.2 mA
     - -33.1 / -19.1 mA
     - -30.4 / -3.4 mA
     - -17.5 / +11.3 mA
   * - 4 A/us
     - -88.8 / -70.1 mA
     - -95.8 / -82.6 mA
     - -106.5 / -80.3 mA
     - -81.9 / -53.6 mA

These come from the clean-clone run of 0fc66d2. The trim at 27 C ends at code 2 at tt and ff_hot and at code 1
at ss_cold and ss_hot.

The advance that keeps the opening within plus or minus 20 mA depends on the slope and the corner. The table
gives, for each, the values of k that do so on nominal devices (application bench with every k from 0 to 15,
``signoff sim`` at each corner on e4464cb, before the high clamp returned its current to foldp, which moved the
current at 1 A/us by 1.3 to 1.5 mA towards reverse at tt, ss_cold and ss_hot and by 0.5 mA the other way at
ff_hot).

.. list-table::
   :header-rows: 1

   * - Slope
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Every corner
   * - 0.25 A/us
     - 0 to 4
     - 0 to 6
     - 0 to 3
     - 0 to 2
     - 0 to 2
   * - 1 A/us
     - 1 to 6
     - 3 to 10
     - 1 to 5
     - 0 to 3
     - 3
   * - 4 A/us
     - 11 to 15
     - 15
     - 10 to 13
     - 7 to 10
     - none

On e4464cb no single k served every corner at 4 A/us, and at ss_cold only k = 15 did, with -19.9 mA. The nominal parts'
fuse counts are 33 and 34, so none of these clip.

For a population, the model draws 100,000 parts, trims each at 27 C with the centred search and its decision
noise, and takes each part's offset at -40 C, 27 C and 125 C at its fuse count plus k, with the model's delay on
the ramp at tt. With k = 3 at 1 A/us, 86.3 %, 100 % and 80.7 % of the parts open within plus or minus 20 mA at
-40 C, 27 C and 125 C. At 125 C the 0.1 and 99.9 percentiles are -29.7 and +47.2 mA, set by the drift of
mismatch after the trim at 27 C (model records, made on e4464cb).

advance is sampled on clk, and k reaches all six trim pins on one clock edge. It may change only while the low
side is off, and out must be ignored for 100 ns after a change. The advance bench steps the count from 31 to 32
and back with the pins 1 ns apart in the worst order: pre settles within 1 mV in 31 to 65 ns (advance bench), but with the input
1 mV beside the trip out gives a false edge, and it still does with no skew, because each DAC segment is briefly
off on both sides while it is steered. A part whose fuse count plus k passes 63 is held at count 63 with no flag;
with k = 15 those are fuse counts 49 and above, and with k = 3 counts 61 and above.

Trim controller
---------------

rt_trimctl is synthesisable SystemVerilog. It searches on the offset-binary count N = c + 32 from bit 5 down.
For each bit it sets the bit, drives code = {~N[5], N[4:0]}, waits eight cycles and samples the comparator three
times on consecutive cycles, through two synchronising flip-flops. The bit is kept when at least two samples are
low. A search takes 68 cycles from the first clock edge that samples start to the edge on which done rises. The
handshake and its use on the tester are given in the Trim procedure.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - clock, 1 MHz on the tester
   * - rst_n
     - input
     - reset, asserted low asynchronously, released on a clock edge
   * - start
     - input
     - a rising edge starts a search, including a start that is high when reset is released
   * - check
     - input
     - a rising edge starts a check of the fuse code
   * - ready
     - input
     - the macro's ready, synchronised inside
   * - fuse[5:0], fuse_parity
     - input
     - the fuse code and its parity fuse (odd parity over the seven bits)
   * - advance[3:0]
     - input
     - the trip advance k, sampled on clk; it may change only while the low side is off, and the tester holds it at 0
   * - cmp
     - input
     - comparator output, synchronised inside
   * - code[5:0]
     - output
     - two's complement code of the count base + k, stopping at count 63 with no flag. The base is the fuse
       count, through logic alone from reset, or a search's result until the next reset or check. k is left out
       while busy is high, so a search and a check decide at the counts that they set.
   * - centre
     - output
     - high from a start or check edge until done
   * - busy
     - output
     - high from the start or check edge until done rises
   * - done
     - output
     - high at the end of a search or check until the next edge
   * - saturated
     - output
     - high with done when the search ended at N = 0 or 63, or lost ready
   * - check_fail
     - output
     - high with done when a check's decision disagreed, or the check lost ready
   * - fuse_error
     - output
     - high while the seven fuse bits have even parity, so a part with every fuse intact reads as an error, with
       no clock

The controller goes through the PDK's stock OpenROAD flow with a 10 ns clock, and is timed on the routed layout
with its extracted parasitics at the slow and fast Liberty corners, each alone, with a 5 % derate. The flow's
own LVS step fails as installed and is not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 630
   * - Routing violations
     - 0
   * - Setup slack, slow and fast
     - 5.34 ns and 6.83 ns
   * - Hold slack, slow and fast
     - 0.621 ns and 0.194 ns

These come from the flow bench in the clean-clone run of 0fc66d2, on the controller with the self-test and the
trip advance. The advance's adder sits between the count and the code pins, so the pins can glitch for a
fraction of a nanosecond after the clock edge that changes k. check and ready are asynchronous inputs and the fuses are static, so none of them is timed. The slow Liberty of the PDK is at
1.08 V and 125 C, which is close to but above the macro's 1.05 V minimum.

Model
-----

The model in model/ gives the offset against code, temperature and noise as its equations. Its parameters come
from block simulations that the model bench runs at the corner it is given: the stage-2 trip level from
rt_stage2, and from rt_core with pre held at that level by a source, the systematic offset Vos(0), gm1 as the
short-circuit current at pre against the input, and i0 as half the change of that current per count between
counts 0 and 63. The decision noise is the input-referred noise at pre from one over the search time (14.7 kHz) up to
well past pre's pole, from .noise.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
   * - Step
     - 2 i0 / gm1
   * - Offset at code c
     - Vos(0) - (units on foldp less their code-0 share) x 2 i0 / gm1, each segment weighted by its own current
   * - Mismatch of Vos(0)
     - Gaussian, from the PDK's mismatch coefficients through each device's gm ratio to gm1 (input pair, folding
       sources, load mirror)
   * - Drift
     - threshold mismatch fixed with temperature, trim correction scaled with i0 / gm1
   * - Decision noise
     - Gaussian, independent for every vote

The model bench compares the model with the whole macro's trip points at all 64 codes, and trims a fixed-seed
population of 100,000 parts by the controller's search, with its majority vote and the decision noise.

The delay on a ramp is modelled from the second stage's equations. The input drives gm1 through the core's own
first-order lag. pre is a node of capacitance C_pre loaded by rt_stage2's resistor and clamps, taken as their dc
current against pre, and by the core's output conductance. s2o is a node whose capacitance varies with its level,
charged by the mirrored input current less the reference, as tabulated from dc sweeps of the stage with s2o
held, so its soft rails are in the table. out follows s2o through the inverter with a delay that depends on
s2o's slope. Every parameter comes from block simulations in the model bench at the corner it runs, and the
equations are integrated by scipy for a ramp from 50 mV below the trip, as in the ramp bench. The plain sum of
the three time constants is printed beside it.

The model's delay and the plain-ramp deck's, in ns, the model first, with the model's linear sum of time
constants (model bench and ramp bench, nominal devices; tt from the clean-clone run of 0fc66d2, the other corners
from ``signoff sim model`` on 29c47ea, whose circuits are those of 0fc66d2):

.. list-table::
   :header-rows: 1

   * - Corner
     - 200 mV/us
     - 50 mV/us
     - 12.5 mV/us
     - Linear sum
   * - tt
     - 18.0 / 17.0 (+6 %)
     - 20.2 / 20.3 (0 %)
     - 22.3 / 22.5 (-1 %)
     - 19.2
   * - ss_cold
     - 22.9 / 18.4 (+25 %)
     - 28.1 / 26.1 (+8 %)
     - 34.8 / 32.5 (+7 %)
     - 24.5
   * - ss_hot
     - 21.9 / 21.4 (+2 %)
     - 25.0 / 25.0 (0 %)
     - 28.1 / 28.4 (-1 %)
     - 21.6
   * - ff_hot
     - 16.2 / 16.7 (-3 %)
     - 17.6 / 18.1 (-3 %)
     - 18.8 / 19.2 (-2 %)
     - 16.6

The model agrees within 8 % except at ss_cold and 200 mV/us, where the deck is 4.6 ns faster. On e4464cb the
transistors' pre reached the trip there about 3 ns sooner than the model's, whose clamp curve is a dc one and
whose gm1 is linear. The delay on a ramp is now
nearly independent of the slope, about 1.3 times from 200 to 12.5 mV/us at tt, because the chain is linear near the
trip. At tt the model bench reads pre's gain as 15.2, its capacitance as 121 fF and its time constant as 10.7 ns,
with 2.3 ns in the core and 6.2 ns on s2o. Records
too long for CI come from the model (``make model-records``) and are kept in the model records document.
