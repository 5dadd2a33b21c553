Design notes
============

Each entry is a failure met while designing the first cut, with its cause and its fix. Open items are also
in signoff/pending where a row depends on them. The figures in items 1, 2, 4 and 5 come from block benches
run once on the schematic outside the repository, and those decks are not kept. The figures in items 3 and 6
come from signoff sim runs of the project's own benches on the schematic at tt.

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

3. Pre clamp window wider than planned (open)
---------------------------------------------

One clamp device changes its current by a decade in 73 to 97 mV, so keeping it under 1 nA at 50 mV from the
stage-2 trip and near the full tail current at the clamp level needs about 0.3 V between the two. pre therefore
settles about 0.35 V from the trip instead of 0.15 V. The leakage limit was kept, because it sets offset. The
delay for 10 mV of overdrive is 19 to 21 ns at tt on the whole macro (schematic, signoff sim delay at tt),
inside the 30 ns limit and outside the 15 ns stretch row. A clamp with local gain would narrow the window.

4. Stage-2 trip lower than planned
----------------------------------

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
