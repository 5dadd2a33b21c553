Design review
=============

The plan was reviewed before any circuit was designed, by hand arithmetic with the PDK's process figures and
published sEKV parameters. A second reading of the plan against the specification added S1 and S2. The first
cut was then read again with its own benches run outside CI, on a fresh mismatch draw and at the crossings of
the supply and temperature ranges, which added T1 to T9. Every fix below is part of the design. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - blocker
     - A 1 mV/us ramp in the zcd and cosim benches lags the trip by 0.3 to 0.5 mV, because past the trip only
       gm1 times the growing overdrive charges pre. Added to a residual of one step this exceeds 0.5 mV at tt
       and 0.6 mV at the extremes.
     - The ramp is 5 mV/ms from -1 mV to +1 mV and back. The trip is the mean of the rising and falling
       levels, and the lag is reported for both the slow ramp and a 1 mV/us ramp. The co-simulation clock
       stops after done.
     - zcd bench (function_typ, zcd.lag_mv, zcd.fast_lag_mv); cosim bench (function_corners, cosim.lag_mv)
   * - R2
     - blocker
     - At ss, -40 C, 1.05 V with the pair steered away from the output side, pre and the output-side folding
       node fall into triode. Recharging 150 to 225 fF from 1.7 uA takes 31 to 37 ns.
     - pre is clamped about 0.15 V on either side of the stage-2 trip by two devices biased from a stage-2
       replica. They are off within 50 mV of the trip.
     - delay bench at every corner
   * - R3
     - major
     - A load mirror sized for 0.3 mV of offset puts 0.8 pF on its gate, a 7 ns pole and 27 to 34 ns of delay.
     - The mirror takes about 1 mV of the untrimmed offset sigma with 4.2 um^2 devices (PMU m=7), and the
       trim removes it. It later grew to 12.6 um^2 at the stage-2 input's W/L, to cut the drift (design notes,
       item 9), and the delay row holds that size.
     - delay, drift and offset_untrimmed rows
   * - R4
     - major
     - A second stage at the mirror's current density loads pre with 200 to 330 fF, giving 80 to 150 ns.
     - The stage-2 PMOS is 1 um by 1 um at one fold-unit current (2 uA).
     - delay bench
   * - R5
     - major
     - With an lv input pair at ff, 125 C, 1.05 V the pair saturates only with the folding node below about
       0.17 V, while the DAC units and switches need more.
     - The pair is sg13_hv_pmos with its well on the common source, so the folding node sits near 0.25 V.
       The tightest headroom moves to the tail at ss, -40 C, 1.05 V.
     - step_corners at ff_hot; the crossing runs before corners close, not run yet
   * - R6
     - major
     - DAC units in deep weak inversion leave the reference diode's VGS at 1 to 3 UT at ff_hot, so each unit
       carries more than idac/64 and the step reaches 0.51 to 0.77 mV.
     - Units and reference run at an inversion coefficient of about 0.5 with 7.5 um^2 each. The block bench
       still shows 3.4 UT at ff, 125 C and i0 9 % high, so this case is open (design notes, item 1).
     - step_corners at ff_hot
   * - R7
     - major
     - A search that sets bits of the two's-complement code starts at c = -32, not mid-scale, and about half
       of the samples end far from the best code.
     - The search runs on the offset-binary count N and drives {~N[5], N[4:0]}. The logic bench checks
       both signs of Vos(0) and parts beyond the range.
     - tests of the search mapping; trim and zcd benches; logic bench (sweep and beyond cases)
   * - R8
     - major
     - A correct circuit prints negative drift, negative model errors and a negative range towards code +31,
       which a lone maximum or a minimum of 6 mV would fail.
     - Every figure under a one-sided limit is a magnitude. Steps are Vos(c) - Vos(c + 1). Signed values are
       printed under other names without limits.
     - tests of the measurement code with signed values in both orders
   * - R9
     - minor
     - Noise taken at out is linear only within a fraction of a microvolt of the trip, and the two 2 kOhm
       bench resistors add 26 uV rms.
     - .noise takes pre as the output and refers it to the input source. The bench resistors are noiseless.
     - noise bench; a test of the method on a resistor's known noise
   * - R10
     - minor
     - A planted tail of 10 instead of 9 units moves the step only from 0.34 to 0.32 mV, inside the window.
     - Once the core was drawn, the model-moving fault became the DAC reference mirror in rt_bias at twice its
       device count (T7), which doubles i0 and gives a step near 0.63 mV.
     - faults check (dac_reference_doubled, caught by step_typ)
   * - R11
     - none
     - The analog configuration of the core was thought to need a locked limits file.
     - No change. The lock check accepts an analog configuration whose limits are its own.
     - none needed
   * - S1
     - major
     - The start and done handshake of the trim controller is undefined. A tester that holds start high until
       done, and a controller that restarts whenever start is high, fuse a mid-search code.
     - A search starts only on a rising edge of start. done, code and saturated hold until the next rising
       edge. The logic bench keeps start high and the clock running well past done.
     - logic bench (held_start case)
   * - S2
     - major
     - Residual and delay are binding on extracted transistors, but a bench that includes the schematic core
       would print them as met without any layout parasitics.
     - Once rt_core is drawn, its layout key goes into the models configuration, so the trim bench at tt and
       the delay bench at every corner simulate the core extracted in the same run. Until then the two rows
       stand on the schematic and are listed as open.
     - residual_27c and delay rows; pending list
   * - T1
     - blocker
     - At 1.05 V and 125 C the first cut's rising delay was 38.9 ns at ss, 33.1 ns at tt and 28.1 ns at ff. The
       stage-2 trip sat at 0.47 V, the low clamp held pre 0.35 V below it and the output-side folding node fell
       with it, so pre slewed back 0.36 V on about 1.5 uA.
     - A fourth corner, ss_hot. The clamps move into rt_stage2 and gain local gain, so they set in about 0.1 V
       from the trip. The stage-2 input device is wider and shorter, which lifts its trip.
     - delay row at all four corners on the extracted core; crossing runs of the delay bench
   * - T2
     - major
     - The trim and codes benches stopped on gmin-stepping and singular-matrix warnings of analyses that then
       converged, so 4 of 120 runs on other draws and at ss_hot failed with full data.
     - A bench fails only on an analysis that ends unconverged, aborts or writes no data.
     - tests of the rule on real ngspice logs in tests/cases; the 300-sample record
   * - T3
     - major
     - At ff, 125 C, 1.05 V the input pair had 0.136 V from source to drain, and the plan's check of gm1 with
       the folding node 50 mV lower had not been run.
     - The gm1 bench lowers the folding nodes by about 50 mV through a shift in vbnc and prints the change.
     - gm1 bench at the crossings
   * - T4
     - minor
     - The decks included the standard cells by an absolute install path.
     - The standard cells come in through $PDK_ROOT in the configuration's spice include.
     - CI on a clean clone
   * - T5
     - note
     - The drift stretch row reads 1.52 mV on CI's seeds. The PTAT step over-corrects the threshold share of
       the offset at 125 C.
     - None needed for the 3.0 mV limit.
     - drift and drift_stretch rows
   * - T6
     - major
     - The co-simulation was planned at three corners, while the main function must hold at every CI corner.
     - The co-simulation runs at all four corners.
     - function_corners row (cosim bench at all four corners)
   * - T7
     - major
     - Once the core is drawn, a fault that edits only a cell file leaves the drawn units as they were and
       breaks the LVS match that extraction needs.
     - The segment fault edits the layout script and the schematic together, and its build redraws the core.
       The model-moving fault is in rt_bias, which is not drawn: the DAC reference mirror at m = 18.
     - faults check (segment_unit_count, layout_segment_wire, dac_reference_doubled)
   * - T8
     - minor
     - At ss_hot the output-side folding node sat near 0.28 V, so the stage-2 trip at 0.47 V left pre too
       little room below it for a clamp.
     - The trip is raised by the wider stage-2 device, and the folding level comes down through wider
       devices in the vbnc replica.
     - op bench at ss_hot; delay row at ss_hot
   * - T9
     - minor
     - A reset during a search with start held high leaves no rising edge at release, and the tester waits
       for done forever.
     - The registered copy of start resets to 0.
     - logic bench (reset_search case)

Third round
-----------

The design that met every locked row with the core extracted was read again with its own benches run outside
CI: two mismatch draws with seeds that CI does not use, ten further crossings, and bad inputs and mode changes.
The findings below led to the centred trim, the power-up check and the enable with its safe state.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - U1
     - major
     - With no bench current out stays low at tt and ss_cold, and when the bias is lost while running out keeps
       its last level for 500 us or more. In a DCM buck, out low holds the low side on while reverse current
       builds.
     - en, and a bias-good detector in rt_bias (a cascoded copy of the bench current against a fixed PMOS
       source). While either is low, ready is low and out is forced high by the output gate of rt_stage2.
     - rows off_out_high, off_ready_low, nocurrent_out_high, nocurrent_ready_low, off_time, loss_time,
       wake_enable, wake_bias and bias_threshold at every corner; the detector fault
   * - U2
     - major
     - The search leaves 0 to 1 step, and the major carry's step varies with a sigma near a third of a step.
       One draw of 30 gave 0.388 mV behind a carry step of 0.476 mV.
     - The centring unit raises Vos by half a step during the search, so the residual lies in (-s/2, s_F - s/2].
       The model gave 6 parts in 100,000 above 0.4 mV with the binary segments, so the carry was not repaired
       (design notes, item 19). Since the resistive load on pre the share is 0.16 %, set by decision noise, which
       neither repair changes much (design notes, item 34).
     - rows residual_27c and residual_centred; residual_centred_cold (printed); the model bench's residual tail
   * - U3
     - major
     - An analog verify at the fuse code with no window flips about 8 % of good parts, because the boundary codes
       lie within a step of the trip.
     - The verify step is digital: the code is blown with a parity fuse, the controller is reset, and code and
       fuse_error are compared.
     - logic bench (fuse_parity case); trim procedure
   * - U4
     - major
     - A field window wide enough for the worst drift lets every error in fuse bits 0 to 3 pass.
     - The parity fuse catches every single-bit error at any temperature with no clock. The analog check's window
       grows with the code, W = 3 + floor(3 \|c\| / 8).
     - logic bench (fuse_parity, check_window); the model's check window table
   * - U5
     - major
     - With en low, the bench current late or a fast clock, a check or search votes on out while it is forced
       high, so a good part fails the check and a search ends at N = 0.
     - rt_trimctl waits for ready to be high for 10 cycles (5 us at 2 MHz, its fastest clock). A run that loses
       ready ends with saturated (search) or check_fail (check).
     - logic bench (ready_low, ready_loss); cosim bench with ready from the macro
   * - U6
     - minor
     - The centring unit shifts the trip by half the nominal step, not half the local step, so the bound is
       max(s/2, s_F - s/2).
     - None needed beyond the bound. The model's tail includes it.
     - the model bench's residual figures
   * - U7
     - major
     - Once rt_bias and rt_stage2 drop their estimated loads, pre's top-level wire reaches only the whole macro's
       extraction.
     - The whole macro's configuration runs the delay, clamp and enable rows on its extraction.
     - not built yet; listed in signoff/pending (whole_macro)
   * - U8
     - minor
     - With en low the ibias pin still takes the bench current, which a vdd-only row does not count.
     - The ibias pin is held near 0 V while off, and the pin current is printed beside the off current. The
       datasheet tells the integrator to gate the bench source with en.
     - enable bench (off_current row, ibias pin figures); datasheet

The plan's part on reverse current in the application was then read by one more reviewer, by hand arithmetic,
before the faster ramp response and the trip advance were built. Its findings, and what was built for each:

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - V1
     - major
     - The estimate sqrt(2 C dV / (gm1 slope)) misses the measured law: the delay fell only 2.0 to 2.3 times over
       a 16-fold slope, because the clamp softens below its knee and pre crosses the stage-2 trip slowly.
     - The clamp is no longer in the path near the trip: a resistor on pre makes it linear there, and stage 2
       compares mirrored currents on a light node. The model writes the delay from block simulations of pre's
       impedance, the core's lag and the stage-2 currents, and is compared with the plain-ramp deck.
     - ramp bench (ramp_delay row at every corner); the model bench's ramp figures (datasheet, Model)
   * - V2
     - major
     - The plan's three levers (clamp distance, pre's capacitance, gm1) are each limited by a row and together
       reach about 28 to 36 ns against 30 ns.
     - Each lever was run alone and none reached 30 ns; the structural change was built (design notes, item 33).
       The clamp, supply and step rows stay met.
     - ramp_delay, clamp_margin, clamp_ripple, supply and step_typ rows
   * - V3
     - major
     - Trimming each corner at its own temperature hides the drift, while the product trims once at 27 C.
     - The application bench trims at 27 C with the corner's process and supply, then runs at the corner's
       temperature. The model gives the share of 100,000 parts inside plus or minus 20 mA, drift included.
     - app bench (app_reverse and app_early rows at every corner, nominal devices); model records
   * - V4
     - major
     - A change of k across the major carry toggles all six pins, and skewed edges pass through count 0 or 63.
     - advance is registered, so k reaches the pins from one clock edge. A transistor transient runs the 31-to-32
       change with the pins 1 ns apart in the worst order. It gives a false out edge with the input 1 mV from
       the trip, also with no skew at all, so k may change only while the low side is off, and out is not used
       for the settling time after a change.
     - logic bench (advance_timing case); advance bench (advance_settle row); datasheet
   * - V5
     - minor
     - With k = 15 a part at a high fuse count gets less advance than asked, and the verify step fails unless
       advance is 0.
     - The sum stops at count 63 and the datasheet says which counts clip. The tester holds advance at 0, and
       the search and the check leave k out.
     - logic bench (advance_clip, advance_search, advance_check, reset_fuses cases); trim procedure

Fourth round
------------

The modes were run again outside CI at the four corners, with the input 10 mV above the trip during each wake
event, with the bench current cut to 35 % while ready stays high, on a mismatch draw with a seed that CI does not
use, and on a DCM buck power stage. The controller and the new cells were read and each suspicion was
confirmed by simulation. The plan's repair was then emulated in simulation before it was built (W9 to W13).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - W1
     - major
     - With the input 10 mV above the trip, out fell to 0 V for 143 to 216 ns after en rose, for 105 to 172 ns
       after a 10 ns return of the bench current and for 216 to 511 ns after a 20 us return (schematic, every
       corner). ready rose 0.08 to 0.36 us after en, while vbnc was still far below its running level and pre
       had floated low. In a DCM buck the low side stays on while reverse current builds.
     - ready rises a wake delay after en, the bias and the supply are good: a bias-derived current charges a
       cap_cmim capacitor. The replicas run from the undelayed bias-good level, so they settle during the
       delay (W9), and a supply term restarts the wake (W11).
     - rows wake_enable_above, wake_bias_above, wake_supply_above and wake_ready_delay at every corner; the wake
       capacitor fault, which fails wake_ready_delay
   * - W2
     - major
     - The enable, bias-loss and power-up benches held the input below the trip, where a false low reads as the
       right decision, and the wake time took the last half-supply fall of out, which is the ready time.
     - Benches with the input above the trip take the lowest out from each event onwards. The first correct
       decision is the time after which out stays below 10 % of vdd.
     - rows wake_enable and wake_bias (first correct decision) and the wake rows with the input above the trip
   * - W3
     - major
     - An intact fuse reads 0, so with even parity an unblown part read code 0 with no fuse_error, and the field
       check at code 0 (W = 3) passed any part within about 1.1 mV, half of untrimmed parts.
     - Odd parity over the seven fuse bits, so the all-intact state raises fuse_error. A part trimmed to code 0
       blows its parity fuse.
     - logic bench (fuse_parity and fuses_intact cases); planted fault logic_even_parity
   * - W4
     - moderate
     - With fuse count 40 and ready held low, a check edge left busy and centre high and the pins at F - W after
       100,000 cycles, with done low. A ready that returned while the converter switched left the trip W + 0.5
       steps off.
     - The wait for ready is bounded. While waiting the pins carry the fuses and centre is low, and the first
       count is applied only after the wake time. A search that times out ends with saturated and done, a check
       with check_fail and done.
     - logic bench (bounded wait cases)
   * - W5
     - moderate
     - The detector had no hysteresis, so noise near the threshold gave a burst of wakes, each repeating W1. Just
       above the threshold the trip moved only 0.02 to 0.09 mV but the 10 mV delay was 36 to 95 ns.
     - Hysteresis on the bench-current threshold. The datasheet states that ready certifies bias, not the delay
       row, and gives the delay against the bench current.
     - rows bias_hysteresis and ready_edges; datasheet
   * - W6
     - minor
     - A check within W of count 0 or 63 tests one side only, so an out stuck on that side passes. A start edge
       in the field replaces the fuses' code with a search on the switching input. The datasheet said that a
       search's result holds until reset, but a check returns code to the fuses.
     - The datasheet lists the one-sided counts with the model's coverage, tells the integrator to hold start
       low in the field, and describes the check as returning code to the fuses.
     - datasheet; trim procedure; the check window table
   * - W7
     - minor
     - The README's results table held an older run (residual 0.323 mV against 0.151 mV).
     - Refreshed from one clean-clone run.
     - README
   * - W8
     - major
     - CI took 21.8 minutes and 7,675 CPU-seconds on 8 cores, about 64 minutes on 2 cores. The trip search that
       seven decks include took 26.5 s of each run.
     - The trip search now narrows in three sweeps and gives the same trip to 0.01 uV at the four corners in
       about half the time. The command benches then start every analysis from nodesets taken at their first
       operating point, the codes bench reads its 64 counts as servo operating points, and two faults run shorter
       benches; a clean-clone .ci/run of b6c41c4 used 3,908 CPU-seconds in 10.6 minutes (design notes, item 32).
     - CPU time of .ci/run, printed at its end
   * - W9
     - blocker
     - With ready held low after en, a trip replica switched by ready stayed near 0 V, so the high clamp held pre
       below the trip it has once running, and out fell for 20 to 36 ns at release.
     - The trip and clamp replicas are switched by en and the undelayed detector. Only the stage-2 input switch
       and the output gate wait for ready.
     - rows wake_enable_above and wake_bias_above at every corner
   * - W10
     - major
     - A preset of pre to vdd while ready is low also acts with en low, where the high clamp's sense device then
       draws 7 to 34 uA, and pre released from vdd undershoots the trip at ss_cold.
     - No preset. pre settles during the delay.
     - off_current row; wake rows
   * - W11
     - blocker
     - A dip of vdd to 0.6 V for 2 us with the bench current on sent out low for 1.4 to 1.9 us at tt and
       ss_cold, and a dip to 0.5 V did so at every corner, while ready stayed high. During a 10 us ramp from 0,
       out was low between 0.46 and 0.68 V of supply.
     - A supply term in the detector with a threshold near 0.85 V, so that any dip restarts the wake.
     - row wake_supply_above (power-up ramp and dips to 0.6 V and 0.5 V) at every corner; power_up_decision
   * - W12
     - major
     - The delay follows the bench current, so it is longest at ss_cold and shortest at ff_hot, while the
       settling it covers spreads much less. Each bound is easiest at one end.
     - The delay is at least twice the local settling at ff_hot, and the detector, the delay and the first
       decision stay within 5 us at ss_cold.
     - wake rows at every corner; datasheet
   * - W13
     - minor
     - Noise sized to the bench source's 100 MOhm is tiny against the hysteresis, so a bench without ripple
       would show one ready edge even with no hysteresis.
     - The hysteresis is a row from DC sweeps both ways, and the slow ramp carries a 1 MHz ripple of 20 % of
       the threshold.
     - rows bias_hysteresis and ready_edges
   * - W14
     - minor
     - With out high and the input far above the trip, the high clamp sank a tail current to vss: 81.6 uA at code +31.
     - The high clamp returns to foldp, holding the mirror at its balance current.
     - row supply_range
