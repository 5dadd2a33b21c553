Design notes
============

Each entry is a failure met while designing, with its cause and its fix. Open items are also in
signoff/pending where a row depends on them. The figures in items 2, 4 and 5 come from block benches run once on
the schematic outside the repository, and those decks are not kept. Every other figure names the signoff sim
run that made it.

1. DAC reference below 4 UT at ff, 125 C (open)
-----------------------------------------------

The rt_trimdac block bench (fold nodes held at 0.25 V, idac 2.63 uA) gave a reference VGS of 117 mV, which is
3.4 UT, and i0 9.4 % above idac/64. The reference diode's VDS equals its VGS and lies below the unit's
saturation voltage (158 mV there), while the units see about 0.25 V. A narrower unit (w = 0.4 um) reached
4.2 UT but left i0 5 % high and pushed the unit mismatch above 3.5 %. A cascode that holds the reference drain
at the fold-node level does not fit under a 0.2 V gate. The step at ff_hot is therefore about 9 % high. The
codes bench at ff_hot shows whether it still meets the step_corners window.

2. Bias currents 28 % high from the fold unit's Early voltage
-------------------------------------------------------------

With a plain NU sink pulling the vbp diode current, the sink ran at 0.8 V of drain against 0.24 V on the
reference diode. The NU's Early voltage is only about 1.9 V, so idac came out at 2.31 uA and the tail at
22.2 uA. The reference is now an NCU diode stacked on the NU diode, and that node cascodes every NU sink in
rt_bias, so all of them see the reference's VDS. idac is cascoded by a PCU from vbpc. The ibias pin sits at
0.58 V at tt and at most 0.72 V at ss, -40 C.

3. Pre clamp window wider than planned (fixed, see item 8)
----------------------------------------------------------

One clamp device changes its current by a decade in 73 to 97 mV, so keeping it under 1 nA at 50 mV from the
stage-2 trip and near the full tail current at the clamp level needs about 0.3 V between the two. pre therefore
settles about 0.35 V from the trip instead of 0.15 V. The leakage limit was kept, because it sets offset. The
delay for 10 mV of overdrive is 19 to 21 ns at tt on the whole macro (schematic, signoff sim delay at tt),
inside the 30 ns limit and outside the 15 ns stretch row. A clamp with local gain would narrow the window.

4. Stage-2 trip lower than planned (superseded by item 8)
---------------------------------------------------------

The stage-2 trip sits about 0.57 V below vdd rather than 0.5 V. At s2o near 0.6 V the NU load carries 2.35 uA
instead of 2 uA, again from its low Early voltage. The clamp replica in rt_preamp copies S2P and NU, so its trip
follows within 7 mV at tt and 27 mV at ff, 125 C. No fix was needed for the first cut.

5. Steering switch drop
-----------------------

0.5 um switches dropped 2.4 mV with the 32-unit segment and left 1.2 % of a step at code 0. 1 um switches drop
1.1 mV and leave 0.5 %.

6. Trip search run time
-----------------------

Every dc sweep in ngspice starts from a new operating point, and for the whole macro that needs dynamic gmin
stepping (about 0.28 s, against 1 ms a sweep point). Narrowing sweeps cost over 0.6 s a trip point. The codes
bench now predicts each trip point from the two before it and finds it with one 81-point sweep at 1 uV.

7. Shared ngspice start-up
--------------------------

The shared ngspice library reads no .spiceinit, so the first command benches failed to find the PSP models.
The session wrapper replays the start-up file that signoff writes, or loads the PDK's OSDI files itself.

8. Delay at ss, 125 C, 1.05 V
-----------------------------

At the ss_hot corner the first cut's rising delay was 38.9 ns. The stage-2 trip sat at 0.435 V and the one-device
clamps held pre 0.35 V away from it, so the output-side folding node fell to 0.10 V and pre slewed back about
0.3 V on 1.5 uA. The folding cascode was already out of saturation at the trip itself (0.145 V from drain to
source against a saturation voltage of 0.162 V). Even ideal clamps 0.15 V either side of that trip gave 22 ns.
Three changes fixed it:

- The stage-2 input device and its replica are now 2 um by 0.4 um (W/L of 5 on 0.8 um^2 of gate), which lifts
  the trip to 0.596 V at ss_hot.
- The vbnc replica devices in rt_bias are 0.25 um wide instead of 0.15 um, which lowers the folding level to
  0.275 V at ss_hot. A shorter length raised it, so width was the usable knob.
- Each clamp is a flipped follower. A small sense device with a 0.2 uA bias drives a shunt, and its gate comes
  from a 30-fold copy on a trip replica, so the clamp sets in about n UT ln 30 from the trip and reaches 20 uA
  within 0.08 to 0.15 V. A 10 fF MIM capacitor from each shunt's gate to pre damps the loop, which rang with
  the shunt's overlap capacitance alone (pre returned to within 7 mV of the trip at ss_cold). Shunts of 0.3 um
  length leaked 94 to 115 nA at the trip at ff, 125 C, and 0.13 um cuts that to 10 to 21 nA.

The delay is now 6.4 to 13.9 ns over the four corners and the crossings with the extracted core (signoff sim
delay at each corner and crossing run), and the clamp rows show that the clamp loop settles (clamp bench).

9. Drift larger after the stage-2 change
----------------------------------------

The worst drift of 30 samples rose from 2.01 mV to 2.58 mV (signoff sim drift at tt on the extracted core, with
the first-cut stage 2 and with the new one). At 125 C the load cascodes under pre had 0.135 V (output side) and
0.180 V (diode side) from drain to source against a saturation voltage near 0.21 V, while the load devices had
0.32 V, and the systematic offset moved by +0.61 mV from 27 C to 125 C at tt. Three changes were tried against
the drift stretch row of 1.5 mV, each with the drift bench on CI's 30 samples and the codes, delay, clamp,
supply, op and gm1 checks at every corner with nominal devices.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst drift of 30
     - Other checks
     - Result
   * - vbpc replica at 0.15 um by 0.18 um, to move drain voltage from the loads to their cascodes
     - 2.44 mV
     - all held
     - not kept. Only about 0.415 V lies between vdd and pre at 125 C, against about 0.45 V of saturation
       voltages for the two devices, so both can never be saturated.
   * - load mirror at 4 um by 0.8 um (m = 7, 22.4 um^2), the stage-2 input's W/L
     - 1.06 mV
     - worst delay 15.09 ns (binding 30 ns, stretch 15 ns)
     - not kept. The larger gate slows the mirror pole, and the delay stretch row is lost.
   * - load mirror at 3 um by 0.6 um (m = 7, 12.6 um^2), the same W/L
     - 1.89 mV
     - worst delay 14.19 ns, every other check held
     - kept

With the stage-2 input's W/L the mirror node sits at the stage-2 trip at every temperature, and the systematic
offset now moves by less than 0.13 mV from 27 C to either end. What remains is the mismatch share. The trim
correction follows the PTAT step while threshold mismatch does not, so a sample's drift at 125 C grows by about
0.13 mV per code away from code 0. The worst of CI's samples (sample 16, at code -14) gives 1.89 mV. The second
attempt moved the input pair by 3.6 um, which reorders the extracted devices and so gives other mismatch draws,
and its 1.06 mV is not a like-for-like figure. On the draws of --seed 1000 the two sizes gave 1.17 mV and
1.11 mV. The stretch row needs every sample of 30 within about 11 codes of code 0, which depends on the whole
untrimmed spread rather than on the mirror alone. The figures above come from signoff sim runs of each attempt.
The CI run of the kept design (commit 4d49303) gives 1.65 mV at sample 21, because the bench fixture had been
split into files in between (design notes, item 17). That moved the trim buffers behind the macro in the
netlist, and sample 16 now trims to code 4 instead of -14, so the draws reach other devices. The row stays open
with 1.65 mV.

10. Wire loads in the drawn cells
---------------------------------

The kit's cparasitic elements in rt_preamp and rt_trimdac made the LVS match fail, because netgen sees them as
ideal capacitors that no layout can hold. They were removed from both cells once the core was drawn, and the
extracted netlist carries the real wiring. The folding nodes carry 118 fF each in the extraction (39 fF in the
preamplifier, 78 fF in the DAC with its shields) against the 40 fF first estimated.

11. Slow trip searches on the extracted core
--------------------------------------------

Every operating point of the whole macro needs dynamic gmin stepping. On the extracted core, with about 400
devices in place of 40, that takes about 1 s instead of 0.28 s, and the 64 trip searches of the codes bench
took 264 s a run. A dc sweep of the code count from the previous point falls back to gmin stepping at every
code as well. The codes bench now holds pre at the stage-2 trip level with a servo of gain 1000 around the
macro in the bench and reads the input at all 64 counts in one sweep, which takes 105 s and agrees with the
trip searches within 0.1 uV at every code at tt. Each run checks the servo against a trip search at code 0.

On one sample of the 300-sample record (schematic core, seed 300, sample 118) one point of the servo sweep
failed every stepping method, and ngspice's transient fallback then ran with the loop closed until the run was
stopped. Inside the servo the transient fallback is now switched off (optran), so such a point aborts the
sweep, and the bench finds every code by trip search instead and prints searched_codes = 64. On that sample's
own netlist the fixed bench completed in 113 s, run by hand outside signoff.

12. Drawing the core
--------------------

The kit's nmos PCell divides w among its fingers, so two 0.75 um units on one source are drawn as w = 1.5 um
with two fingers. A dummy inside the unit array cannot reach vss with its gate, because the idac gate line
takes the gap between its rows, so empty positions are left open and the ring around the array holds the
dummies. Rows of PMOS built from several PCell instances left 0.02 um gaps in pSD, which one pSD rectangle over
each row closes. Folding-node capacitances first differed by 4 fF (preamplifier) and 39 fF of coupling between
the two (DAC), and reordered buses, a vss shield between the two and mirrored side tracks bring them within
0.5 fF and 0.3 fF.

13. Residual above 0.5 mV on one sample of 300 (open)
-----------------------------------------------------

The 300-sample record at tt (schematic core, seeds CI does not use) trims 299 samples to 0.5 mV or less and one
to 0.560 mV, at code -1. The step from code -1 to code 0 is the major carry, where the 32-unit segment replaces
the 31 units of the lower segments, and on that sample it is larger than 0.56 mV, about 1.8 nominal steps. With
7.5 um^2 units the current of one unit varies by about 3.6 % (1 sigma), so the difference between the two groups
has a sigma of about 0.29 of a unit, and a carry step of 1.8 nominal steps is close to a 3-sigma event. CI's 30 samples
trim to 0.307 mV at worst on the extracted core. Larger units, or a major-carry segment split so that the two
groups share their centroid more closely, would shrink this tail. Neither is done yet.

14. Noise integral of ngspice
-----------------------------

The noise bench first printed ngspice's inoise_total. On a 10 kOhm resistor behind a 10 nF capacitor, whose
input-referred density is the resistor's own white noise, inoise_total gives 43.1 uV over 10 kHz to 10 MHz
against the exact 40.7 uV, because it does not integrate the input-referred spectrum where the gain rolls off
inside the band. On the macro at tt it read 96.0 uV against 92.6 uV. The deck now writes the input-referred
spectrum and bench/noise_post.py integrates it. The resistor case is kept in tests/cases.

15. Block simulations inside the model bench
--------------------------------------------

The model bench first opened a second ngspice session for its block simulations after the macro's trip points.
The shared library then started afresh and no longer knew the PDK's compiled device models. Every block
simulation now runs in the macro's own session, after its trip points, with each block loaded as a new circuit.

16. Port order of the co-simulated controller
---------------------------------------------

The wrapper that ngspice's vlnggen generates orders the ports of a Verilator model by their C++ type, not as
declared, so rt_trimctl's eight ports would reach d_cosim in an order that differs from the deck's. The
controller is wrapped in a module with one input vector and one output vector, whose bit order the deck follows.
d_cosim prints one warning of an output scheduled with zero delay at the first time step, because code5 starts
high before reset reaches the controller. It has no effect on the search.

17. CI time of the codes sweep
------------------------------

A clean-clone CI run took 29.4 minutes, against the 30 minutes that CI may take, and the 34 codes runs used more
than half of its CPU time. Every point of the servo sweep over whole counts failed Newton's method and fell back
to gmin stepping, about 1.5 s a point on the extracted core. A count step switches steering switches and the
code inverters inside the core from rail to rail in one step, and the PSP model through OSDI gives Newton's
method no voltage limiting to cross that. The buffers on the trim pins did the same with any fraction of a
count, because of their gain. The codes and model benches now drive the trim pins from the code sources through
1 Ohm and sweep the count in sixteenths, with each bit moving linearly between whole counts. At whole counts the
pins sit at the rails, as the buffers' outputs do, and the offsets agree with the earlier sweep within 0.003 uV
at every code at tt (signoff sim codes at tt, nominal devices). A codes run now takes 36 s instead of 105 s. The
trim search also takes one operating point per count instead of one per vote, since an operating point has no
noise and all three votes are equal, which brings a trim run from 31 s to 18 s.

18. A trip search point that fails every stepping method
--------------------------------------------------------

After the load mirror change, one trim run of CI's samples at ss_cold (sample 3) stopped in the last narrowing
sweep of its trip search, at a step of 0.3 uV. One point within a few microvolts of the trip failed gmin
stepping, source stepping and the transient operating point, while the sweeps before it had converged. A sweep
that fails is now tried again half a step over, which passed on that sample (residual 0.052 mV). If that fails
too and the previous sweep already resolves the trip to 5 uV, its level is kept and the reason is written to
trip_notes.log in the run's folder.

19. No slot for the centring unit
---------------------------------

The unit array was full (64 reference units, 63 segment units and the balance unit in 16 rows of 8). The centring
unit takes the slot beside the balance unit, and the reference diode keeps 63 units, so i0 is idac / 63 and the
step rose by 1.6 % (0.3183 to 0.3240 mV at tt, extracted, from 0.3136 to 0.3190 mV). With centre low the unit's
switch is left open rather than steered to a dump. The open switch leaks 2.7 nA from foldn at ff_hot, which makes
the centring shift 0.473 of a step there instead of 0.5 (about 13 uV), and a dump would have needed a second
switch, an inverter and a vdd wire among the folding buses. Stacking Via1 and Via2 on the unit's stub left a
Metal2 island below the minimum area, so a 0.4 um square of Metal2 was added at the stack.

20. Long NMOS devices conduct with no gate drive at ff and 125 C
----------------------------------------------------------------

With en low and every gate on vbn at 0 V, the first off state drew 1.63 uA from vdd at ff_hot (1.84 % of the
running current). An 8 um by 4 um NMOS passes about 0.6 uA at zero gate drive there. The paths are now cut rather
than left to vbn: an en switch in series with the vbpc sink, and ready_b switches in the sources of the stage-2
input and its trip replica. A cascode in the vbpc sink was tried first and moved vbpc, which also biases the idac
cascode, so the step changed by 1.3 %. The off current is now 0.55 uA at ff_hot (0.61 %). The 1 um long off
switches that hold the bias nodes leaked into vbn and the ibias pin, and were shortened to 0.13 um.

21. Bias-good detector read good with no bench current
------------------------------------------------------

The detector's copy of the reference current alone passed about 0.6 uA at ff_hot with no bench current, against a
fixed source near 0.8 uA. The copy is now cascoded from ibias, which falls to 0 V without current. With a 10 um
long fixed source the threshold reached 0.96 uA at ff, -40 C, 1.32 V, a factor of only 1.46 below the lowest bench
current in range, so the source is 15 um long (0.16 to 0.36 uA at the four corners, 0.64 uA at that crossing).

22. Stage-2 supply switch moved the offset
------------------------------------------

A 2 um switch in the stage-2 input's source dropped about 3 mV and moved the stage-2 trip, which shifted the
offset by 10.7 uV. 8 um switches shift it by 3.0 uV at every code (codes at tt, nominal devices, schematic).
Holding the clamp replica's gate at vss while off made the low replica conduct backwards from the trip node, so
the replica is cut from vdd instead.

23. Votes before the macro is ready
-----------------------------------

While ready is low, out is forced high and reads as a decision, so a tester clock above about 2 MHz let the
controller vote on a macro that was still waking. rt_trimctl now waits until ready has been high for 10 cycles,
5 us at 2 MHz, the fastest clock it allows. A run that loses ready ends at once: a search with N = 0 and
saturated, a check with check_fail. The search testbench's timing after reset grew by the wake time.

24. Check window
----------------

A fixed window of 8 counts passes every good part of the model's population from -40 C to 125 C, but its least
margin is 1.24 steps and it misses most errors near code 0. The drift grows with the code, because the PTAT step
moves against the fixed mismatch that it cancels, so the window is W = 3 + floor(3 \|c\| / 8) counts (least margin
1.46 steps, model check study at tt). In the model a noiseless check took one vote in place of three, which its
tests caught. On transistors, the drift bench's 30 samples (tt, schematic) drift at most 3.10 steps at -40 C, at
code -9 where W is 6.

25. Ready before the macro had settled
--------------------------------------

The detector watched vbn alone, so ready rose 0.08 to 0.36 us after en while vbnc and pre were still far from
their running levels, and with the input 10 mV above the trip out fell to 0 V for 100 to 500 ns after every wake.
The benches of the modes held the input below the trip, where the false low reads as the right decision, so no
row saw it. ready now rises a wake delay after the undelayed bias-good level: one pu (about 0.2 uA) charges a
cap_cmim of 18 um by 18 um (0.49 pF), so the delay follows the bench current. The trip and clamp replicas run
from the undelayed level and settle during the delay. With a 20 um by 20 um capacitor ready came 0.14 us after
vdd reached 1.05 V on the 10 us power-up ramp at ss_cold, which failed the power-up row, so the capacitor was
cut to 324 um^2. At ff_hot the delay (1.14 us) is then still twice the slowest settling of vbnc (0.51 us).

26. Supply term fed from vbp
----------------------------

The supply term compares an hv NMOS with its gate on vdd against a mirrored 0.2 uA. Fed from the vbp branch, the
mirror lost its current at low supply, so the term read the supply as good exactly when it was not. The mirror is
now fed from vbn through a tenth of an nu, and a minimum PMOS holds its diode off while the bench current is
missing. The threshold is 0.76 to 0.80 V over corners and crossings, below the 0.85 V first aimed at, because a
higher one delayed ready past 1.05 V on the ss_cold power-up ramp.

27. Hysteresis at ff and 125 C
------------------------------

A second fixed source of a quarter of the first, switched in while the detector reads no bias, gives the
hysteresis. At 60 um long it gave 12.4 % at ff_hot, under the 15 % floor, so it is 50 um long (17 to 28 % over
corners and crossings).

28. No operating point without bench current at -40 C
-----------------------------------------------------

With no bench current at ss and -40 C, the devices that the missing current leaves floating drive the models to
NaN, and ngspice's fall-back to a transient operating point passed or failed on small netlist details (a 10 fF
wire load, an inverter's length). The bias_good bench failed there at every start point tried. A conductance of
1 pS from every node to ground (rshunt=1e12 in the simulator options) lets gmin stepping converge. It carries
0.3 pA at a folding node against a unit current of 18 nA at ss_cold, and every figure of CI was taken again with
it.

29. Co-simulation across several transients
-------------------------------------------

d_cosim sends an output only when it changes, while the bridges restart at 0 in each transient, so an output that
stayed high across two transients was lost (the trim pins read 0 V). Every transient of the co-simulated check
therefore ends with reset low and the fuses at a state that drives every output low. A pulse source as the clock
put about 20 time points on each edge, so the clock is now a gated XSPICE digital oscillator that reaches only the
controller, which cut the search from 38 s to 12 s.

30. Trip search run time, again
-------------------------------

The 20 uV sweep over plus or minus 40 mV cost about 16 s of every deck that includes the trip search. A 1 mV sweep
now centres a 20 uV sweep over plus or minus 1.2 mV, which centres the 0.2 uV one, and the trip agrees to 0.01 uV
at the four corners. The operating point that starts each sweep costs about 2 s, as much as 100 points, so a
fourth sweep would not pay.

31. Supply dip at ss and -40 C
------------------------------

In a dip of vdd to 0.6 V with 100 ns edges at ss_cold, the comparator upsets about 30 ns before the supply term
pulls the bias-good level down, and out fell to 83 % of vdd for some 20 ns once the bias-good net carried its
estimated 10 fF of wire. The same dip gave 96 % with 1 fF. A bias-good driver of twice the minimum width, 0.6 um,
brings out's lowest level back to 96 % with the 10 fF kept (wake bench, ss_cold, schematic). A driver of 1 um on
both sides made the same transient stop with a time step too small at the ibias pin, so it was not kept.

32. CI time: gmin stepping at the start of every analysis
---------------------------------------------------------

A clean-clone .ci/run of fd952e5 used 9,549 CPU-seconds against a budget of 8,000, and the codes, trim and drift
runs took about 5,800 of them. Every analysis of the whole macro started from an operating point that needed
dynamic gmin stepping, about 700 Newton iterations (760 and 2 s in one operating point at tt): Newton's method
converged directly only with nodesets on the internal nodes of both rt_bias and the core, and a trim run made 11
such analyses. Each command bench now takes one operating point after loading its circuit, loads it again with a
nodeset at every node, and replays its settings (count, centring unit, temperature, servo); the operating point
that starts each later analysis then takes 5 to 30 iterations. The header's seed starts the mismatch draw again
at each load, so the sample is the same: a short test shows it on a seeded resistor, and every trim code of CI's
samples came out the same. The drift bench settles again at each new temperature.

The codes bench found the stage-2 level by a servo sweep of pre over its range (14 s); it now reads pre at the
trip point of code 0. Its dc sweep of the count in sixteenths fell back to gmin stepping wherever a count switched
a segment, which at ss_cold was every count, 377 s a run. With the servo closed the circuit is settled once, and
the 64 counts are 64 operating points from those nodesets, about 6 s at every corner. Nodesets taken with the
input at 0 V did not serve there: for a sample whose untrimmed offset of -3.6 mV held pre on a clamp, every one of
the 64 operating points took gmin stepping again. Where a trip search has a close guess, after the trim and for the
centring unit's shift, its first sweep spans 0.3 mV either side instead of 3 mV. The trip search of the decks keeps
its three sweeps, and its last one spans 10 uV either side of the 20 uV sweep's crossing, which lies within 3.2 uV
of the final trip at the four corners (scratch deck at the four corners, run once).

Two faults now run shorter benches. The wake capacitor fault fails a new row on the wake delay itself (en rising
to ready, at least 1 us, twice the slowest settling of vbnc) in the enable bench, instead of the wake bench; it
gives 0.20 to 0.62 us there against 1.26 to 2.60 us intact. The segment fault fails the typical step row at tt,
instead of the step at every corner, which included the 377 s codes run at ss_cold. The detector fault stays on
the bias-good bench, the row that reads the threshold it moves.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU before (s)
     - CPU after (s)
     - Largest change in any of its figures
   * - codes (34 runs)
     - 2,321
     - 452
     - 0.026 uV in a trip (tt sample 28, whose first sweep now widens to 12 mV); steps 0.004 uV; codes the same
   * - trim (60 runs)
     - 1,990
     - 589
     - 0.001 uV in a residual; every code the same
   * - drift (30 runs)
     - 1,526
     - 473
     - 0.0001 uV; every code the same
   * - zcd
     - 59
     - 29
     - none in the trip; 0.00003 uV in the lag
   * - model
     - 48
     - 23
     - 0.006 uV in the model's error at one code
   * - delay, clamp, input_limits, noise (trip search included)
     - 144, 129, 296, 69
     - 102, 116, 270, 51
     - none at the printed digits; the trip moved by 0.0002 uV at most
   * - enable, bias_loss, power_up, wake (trip search included)
     - 132, 132, 125, 341
     - 92, 92, 100, 260
     - 1.1 ns in a time of the modes benches and 0.03 % of vdd in the wake bench's supply row, both at ss_cold
   * - supply, bias_good, bias_ripple, cosim, cosim_check, logic, flow (unchanged)
     - 9, 148, 118, 161, 195, 20, 247
     - 8, 108, 95, 140, 169, 18, 213
     - none
   * - rt_core.toml, whole run
     - 229
     - 218
     - none
   * - faults, wall time inside the CI run
     - 452 s
     - 107 s
     - the same 8 faults caught
   * - .ci/run, whole
     - 9,549 (34 minutes)
     - 3,908 (10.6 minutes)
     - 42 rows met, the new wake-delay row among them

Before: ``signoff sim signoff/rintrim.toml BENCH -j 8``, one bench at a time on 8 cores, on a clean clone of
b407b23; after: the same on a clean clone of b6c41c4. Both ran on 2026-12-23. The benches that did not change came
out 5 to 27 % lower in the second run, so differences of that size are the machine's, not the change's; at times
the first run shared the machine with scratch runs. The faults and the whole .ci/run come from the clean-clone CI
runs of fd952e5 (with the crossings running beside it) and of b6c41c4 (on an idle machine). The figures were
compared run by run, every printed figure of every corner and sample.

33. Delay on a slow input ramp
------------------------------

In a DCM buck the switch node rises through zero at 50 mV/us (1 A/us through 50 mOhm), and the comparator's delay
there, not its offset, set most of the reverse current when the low side opened. The plain-ramp deck (bench
ramp.sp, the input ramped from 50 mV below the trip) gave 42.7, 42.1, 51.3 and 42.1 ns at 50 mV/us at tt, ss_cold,
ss_hot and ff_hot (``signoff sim`` of that deck on the cells of f141c15, nominal devices). pre rested on the
exponential clamp 0.09 to 0.13 V from the stage-2 trip, the preamplifier's current grew only as gm1 times the
ramp, and pre needed a further 25 to 35 mV past the trip before s2o slewed. Of the 42.7 ns at tt, 31 ns were pre
reaching the trip and 12 ns were stage 2.

The attempts below were run by hand with ngspice on copies of that run's deck at tt and ss_hot, with rt_stage2
changed and the extracted core unchanged. Those variants are not kept.

- Attempt 1, each lever of the plan alone. pre's estimated wire from 20 fF to 5 fF: 38.8 and 47.2 ns. No damping
  capacitors: 42.7 and 48.8 ns, and the clamp margin at ss_hot fell to 1.2 mV. The stage-2 input at a quarter of
  its gate area: 38.9 and 47.6 ns. The clamp replicas at a ratio of 10 in place of 30 (the clamp 0.076 V from the
  trip at tt): 34.3 and 42.2 ns. Twice the stage-2 current: 44.6 and 52.8 ns, since the larger input device loads
  pre. No lever alone came near 30 ns, and the stage's own 12 ns remained in each.
- Attempt 2, a resistive load on pre. A resistor from pre to the trip replica makes pre linear near the trip, so
  it follows the ramp with a lag of about its time constant instead of waiting to leave the clamp. 100 kOhm gave
  29.1 and 32.4 ns, and 29.1 and 30.4 ns with twice the stage-2 current. Stage 2 then took 20 ns or more, because
  s2o integrated a current that grew with pre's slow rise.
- Attempt 3, kept. The resistor (70 kOhm of rppd) with stage 2 as a current comparison: the input device's
  current is mirrored twice onto s2o against twice a copy of the replica current, so s2o has little capacitance
  and a large transconductance from pre. The deck gives 19.1, 24.8, 23.5 and 17.2 ns at 50 mV/us at the four
  corners, and the 10 mV step 7.7 to 11.9 ns (``signoff sim`` of ramp and delay on ee5abf9, nominal devices).

Four faults were met on the way to attempt 3, each found by a bench and fixed before the commit:

- With the resistor returned to the trip node, its current moved the clamp gates, and the high clamp sat 190 to
  215 mV from the trip at ss_hot. The 10 mV step's falling delay there rose to 15.9 ns. The resistor now returns
  to a replica of its own (level), and the same delay is 11.0 ns.
- The systematic trip moved by 0.32 mV from 27 C to 125 C at tt, because the mirror output worked at a larger vds
  than its diode. An inverter on s2o with a weak PMOS switches near the mirror node's level, and the move is now
  0.06 mV.
- The input branch has no current limit, so with out low it draws several uA more than at the trip. A PMOS limit
  in the input and replica branches cut the supply by 5 uA but moved the trip by 0.39 mV at 125 C, so it was not
  kept. The supply at tt is 75.2 uA with out low, against 80.
- The new reference sink leaked about 1 uA with en low at ff_hot (off current 1.44 % of the running current).
  Item 38 gives how it is cut.

The plan expected the three levers together to give about 3.5 times. With the resistive load in place, pre's
capacitance (about 100 fF at tt by an ac run of its impedance, a fifth of it the damping capacitors) is the
largest term left.

34. Decision noise after the resistive load
-------------------------------------------

With 70 kOhm on pre, the chain is flat to about 17 MHz near the trip, where the old pre node integrated. The
model's decision noise, the input-referred noise from one over the search time to past pre's pole, rose from 50
to 150 uV rms at tt (131 and 171 uV rms at -40 C and 125 C; ``make model-records`` on e4464cb). This is the price
of the faster ramp response, and it is about half a step. The check window was run again on those parameters
(``python3 model/check.py build/model_records/sim``): the chosen window W = 3 + floor(3 \|c\| / 8) still fails
no good part at -40, 27 or 125 C, and the model's trim yield within 0.5 mV at tt stays above 99.9 %. The
model's share of parts above 0.4 mV after the centred trim rose from 0.006 % to 0.21 %, and the carry repairs
would now change it little (0.18 and 0.19 %, model bench in the clean-clone run of e4464cb).

35. A change of the trip advance near a crossing
------------------------------------------------

The advance bench steps the count from 31 to 32 and back with the six trim pins 1 ns apart in the order that
passes through count 0 or 63, with the input 1 mV beside both trips. out gives a full false edge in three of the
four cases at tt, ss_hot and ff_hot and in two at ss_cold, and it still does with no skew at all (runs by hand
on a scratch configuration at tt with skews of 0.3, 0.1 and 0 ns). Each DAC segment's two steering switches
are driven one from the pin and one through an inverter, so a segment is briefly off on both sides, and the kick
when it reconnects reaches pre, which the new stage 2 follows quickly. This was read from the netlist and not
confirmed inside the DAC. With the input 5 mV away the change was clean at tt but not at ff_hot. A
make-before-break drive of the steering switches would change the drawn core, so it was not made. The datasheet
instead requires k to change only while the low side is off and out to be ignored for the settling time, which
the advance bench bounds (34 to 60 ns for pre to settle within 1 mV).

36. Application bench
---------------------

A second transient in one ngspice session left the power stage's low side off, because the XSPICE controller's
digital nodes keep the event times of the run before. The bench therefore loads the circuit again, with its
nodesets, before every transient, and finds all its trip points before the first one. ngspice's show command
crashed the shared library and is not used. A first cut took about 160 CPU-seconds a corner, spent in the
transistor models at the switching edges rather than on the ramps; a 10 ns largest time step, which moves the
current at the opening by less than 0.05 mA, brings it to 110 to 121 s.

With one advance at every corner the window is narrow: at 1 A/us the current at the opening lies inside
plus or minus 20 mA at tt for k of 1 to 6, at ss_hot for 1 to 5, at ss_cold for 3 to 10 and at ff_hot for 0 to
3 (``signoff sim`` with every k on e4464cb), so only k = 3 fits all four, with 2.3 mA to spare at ss_cold. On
48838b6, whose trim landed one count higher at three corners, the same k left 1.3 mA to spare at ff_hot, so the
margin is set by where the trim falls within its step. The step is PTAT while the delay on the ramp is
longest at ss_cold, so a count moves the opening by 4.8 mA at ss_cold and 9.6 mA at ff_hot.

37. Model of the delay on a ramp
--------------------------------

A fixed delay from s2o to out, measured on a step, left the model 20 % short at 12.5 mV/us: the inverter on
s2o, with its weak PMOS, is a slow amplifier at its threshold, and takes 1.1 ns on a step but 4.0 ns at
12.5 mV/us. The model now takes that delay against s2o's slope from short block transients. s2o's capacitance
is 22.8 fF at the inverter's threshold, from its Miller effect, and 13.9 fF lower down, so the model takes it
against the level from five impedance points. The fastest of the held-s2o drives first ended 60 mV past the
threshold, which overstated the delay at 200 mV/us; they now run on to vdd. At ss_cold and 200 mV/us the model
still reads 24 % above the deck (21.6 against 17.4 ns): the transistor pre reaches the trip about 3.3 ns sooner
than the model's, whose clamp curve is dc and whose gm1 is linear. Every other corner and slope agrees within
7 %.

38. Supply dips with the new second stage
-----------------------------------------

The first cut of the leak fix, an NMOS switch in the reference sink driven by bias good, passed the off-current
row at ff_hot, and the wake bench was then run only at tt and ff_hot. The clean-clone run of e0bb76b found the
wake rows at ss_cold. In a dip to 0.6 V or 0.5 V bias good falls 10 to 20 ns before ready, pre collapses and the
input device pulls s2o low, and with the sink cut the reference mirror no longer held s2o up, so out fell to 31 %
and 10 % of vdd before ready forced it high. A switch driven by en instead, or PMOS switches on both mirror
sources driven by an inverted en, or a preset of s2o, each left out below 90 % at ss_cold, either in the dips or
on the supply ramp from 0.46 V, because every such switch is weak at 0.5 V at ss_cold (runs by hand with
``signoff sim wake`` at ss_cold). What holds is the reverse: the PMOS switch cuts the reference diode alone from
vdd while bias good is low, so the sink pulls the mirror gate to 0 V and the output device holds s2o at vdd, the
state of an input above the trip. An always-on PMOS of twice the width gives the output device the same drop. With
en low that path then leaked 0.45 uA into the mirror output device at ff_hot, whose gate the input device's own
leakage lifted to 70 mV, so a minimum NMOS grounds the mirror gate while ready is low. The off current is 0.73 %
at ff_hot, and the supply row of the wake bench reads 98.0 % at ss_cold (``signoff sim`` on e4464cb).

The same runs showed that the wake and rippled-ramp benches stopped with a time step too small at the ibias pin
at a corner that moved from one netlist to the next (ss_cold, ff_hot or tt). A truncation-error tolerance of 1 in
place of ngspice's 7, set in those two decks, lets every corner finish, while a 50 fF pin capacitance did not.
They also started each transient from an operating point at the sources' dc values, with en high and the full
bench current, so the first wake followed only 0.2 us of off state; the dc values are now set to the levels at
0 s. That changed no figure at the printed digits. The power-up bench started its vdd ramp from a running
operating point in the same way and now starts from 0 V.

39. Supply current with the input far above the trip
----------------------------------------------------

With out high and the input well above the trip, the vdd current at tt reached 79.9 uA at code 0 and 81.6 uA at
code +31 against 80 uA (supply bench at counts 0, 32 and 63, ``signoff sim supply`` on e6ad104). The supply bench
had read the current only 30 mV either side of the untrimmed trip, where the pair is still partly steered. Once
the pair leaves foldp, the cascoded mirror sources the whole folding current on both sides while foldn takes the
whole tail, so about one tail current of surplus reached pre and the high clamp sank it to vss. The tail was drawn
twice. Positive codes add units to foldp, so the surplus grew with the code. With out low the low clamp sources
the shortfall instead and the total hardly moves.

The high shunt now returns its current to foldp. That current replaces the pair's share on the mirror side, so
the mirror settles at its balance current and the shunt carries half the tail plus the code's difference. The
supply row reads 76.4 uA, at out low with inp at -0.3 V and code +31, and out high draws 63.6 to 63.9 uA. The
shunt's source then sits on foldp at 0.23 to 0.26 V, so it needs more gate drive than highdrive, which cannot
rise above pre, easily gives. Three sizes were run by hand with ``signoff sim`` of the clamp, delay, input-limits,
ramp and supply benches at the four corners (schematic core, the kept circuit is on 0fc66d2):

- The shunt of 2 um by 0.13 um returned to foldp. At ss_cold it needed 0.57 V of gate, pre's high clamp sat at
  0.80 V against 0.64 V, the 10 mV step's falling delay rose from 10.0 to 13.5 ns and the input-limits delay from
  vdd to 29.3 ns. The clamp margin fell to 21 mV at tt, where pre rang back towards the trip after the catch.
- The shunt of 8 um or 4 um by 0.5 um, whose lower threshold holds pre's clamp at 0.64 V at ss_cold, with the
  10 fF damping capacitor. The larger gate slows highdrive, so pre overshot and then fell to within 12 mV
  (8 um) and 1.1 mV (4 um) of the trip. Twice the sense bias to discharge highdrive faster left 4.9 mV.
- Kept: 8 um by 0.5 um with 20 fF of damping. The clamp margin is 89 mV at tt and 82 mV at ss_cold, and the
  shunt leaks 0.5 nA at ff and 125 C (14 nA before, into vss), since its source sits above its gate. 15 fF with a
  6 um shunt gave 46 mV.

The damping capacitor loads pre while the clamps are off, and pre's capacitance rose from 106 to 121 fF at tt.
In the clean-clone run of 0fc66d2 the delay on the 50 mV/us ramp is 0.9 to 1.5 ns longer than on e4464cb (26.1
ns at ss_cold), the current at the low side's opening at 1 A/us with k = 3 is -19.1 mA at ss_cold against -17.7
mA, and the decision noise at tt fell from 150 to 143 uV rms. Every row holds at each corner, and the drift
stretch row reads 2.17 mV against 2.15 mV.
