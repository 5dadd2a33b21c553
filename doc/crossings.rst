Crossing runs
=============

Each block's shortest bench was run once at the crossings of the specification's supply, temperature and
process ranges, outside CI, on 2026-12-23, after the load mirror change (design notes, item 9), with the seven
crossings of ``make crossings`` run side by side. The delay, codes and clamp benches ran on the
extracted core, with nominal devices. The op and gm1 benches read device currents by instance name, so they ran
on the schematic. Every figure below comes from that run, and each crossing is the ``--corner`` argument of
``signoff sim bench/crossings.toml BENCH`` given in the first column. bench/crossings.toml adds the two
passive crossings to the locked corners (ff devices with wcs passives and 1.8 uA, ss devices with bcs passives
and 2.2 uA, because the bench current follows the generator's rppd).

The second stage was redesigned after these runs, with a resistive load on pre and a current-mirror output, and
its high clamp now returns its current to foldp (design notes, items 33, 38 and 39). The crossings were not run
again on it, so the figures below are those of the earlier second stage. The locked corners hold on the new one
in the clean-clone run of 0fc66d2.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay (ns)
     - Step (mV)
     - Smaller range (mV)
     - gm1 change (%)
     - Folding node (V)
     - Stage-2 trip (V)
     - DAC reference (UT)
     - Clamp margin (mV)
   * - ``tt --at temp=125 --at vdd=1.05``
     - 11.2 to 11.4
     - 0.448 to 0.462
     - 14.23
     - -0.11
     - 0.269
     - 0.636
     - 4.31
     - 135
   * - ``ss_hot`` (ss, 125 C, 1.05 V)
     - 12.5 to 12.8
     - 0.438 to 0.453
     - 13.96
     - -0.07
     - 0.281
     - 0.596
     - 5.23
     - 139
   * - ``ff_hot --at vdd=1.05``
     - 10.0 to 10.8
     - 0.468 to 0.480
     - 14.81
     - -0.20
     - 0.255
     - 0.679
     - 3.44
     - 133
   * - ``ss_cold`` (ss, -40 C, 1.05 V)
     - 9.8 to 14.2
     - 0.229 to 0.235
     - 7.24
     - -0.01
     - 0.230
     - 0.545
     - 13.85
     - 92
   * - ``ff_hot --at temp=-40``
     - 6.7 to 9.9
     - 0.236 to 0.238
     - 7.33
     - -0.02
     - 0.212
     - 0.896
     - 10.41
     - 78
   * - ``ff_hot_wcs``
     - 11.6 to 12.4
     - 0.465 to 0.470
     - 14.48
     - -0.23
     - 0.259
     - 0.963
     - 3.14
     - 126
   * - ``ss_cold_bcs``
     - 8.4 to 11.7
     - 0.239 to 0.246
     - 7.56
     - -0.02
     - 0.236
     - 0.535
     - 14.16
     - 101

The columns are the delay bench's two edges, the codes bench's 63 steps and the smaller of its two ranges,
gm1's change when the folding nodes are lowered by about 50 mV (gm1 bench), the diode-side folding node, the
stage-2 trip level and the DAC reference diode's VGS in thermal voltages (op bench), and the smaller of the
clamp bench's two margins.

Every crossing meets the delay limit of 30 ns and the plan's 24 ns, the step window of 0.20 to 0.55 mV, the
range of 6 mV and the clamp rows. The step is positive at every code. gm1 moves by 0.23 % or less with the
folding nodes lowered, against the plan's 5 %, so the input pair has headroom at ff, 125 C, 1.05 V. At
ss_hot the stage-2 trip sits 0.315 V above the folding node, against the plan's 0.30 V.

The DAC reference misses the plan's 4 UT at ff and 125 C: 3.44 UT at 1.05 V, 3.45 UT at ff_hot and 3.14 UT
with wcs passives, where the unit current runs 12 % above idac/64. The step still meets its window there
(design notes, item 1). No crossing missed a row, so none was added to signoff/rintrim.toml.

Modes and wake at the further crossings
---------------------------------------

The crossings below were run once on commit fd952e5, after the wake delay, the supply term and the detector's
hysteresis were added, with ``make crossings CROSSING_JOBS=3`` limited to these ten crossings, nominal devices
and the extracted core. The supply current is the vdd current with out low and high, and the lowest out is the
least of the wake bench's events with the input 10 mV above the trip. A cell that reads failed is a
bench whose transient stopped with a time step too small at the ibias pin, and it is listed in signoff/pending.
At tt, -40 C, 1.32 V the clamp bench's trip search returned -18.8 mV against a 20 uV sweep centred on -0.05 mV,
so its lower clamp margin of 11.3 mV there is not a reading. The supply current exceeds 80 uA at ss, 125 C with
bcs passives and 2.2 uA and at fs and sf at 125 C, where the specification's supply row, which holds at typical
only, does not apply. The trim step at ss_cold with 2.2 uA lies outside the tt window but inside the 0.20 to 0.55 mV of every
corner.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay (ns)
     - Step (mV)
     - Smaller range (mV)
     - Clamp margin (mV)
     - Supply (uA)
     - Off current (%)
     - Threshold, rising (uA)
     - Threshold, falling (uA)
     - Hysteresis (%)
     - ready edges
     - Lowest out above the trip (%)
     - First decision after en (us)
   * - ``fs_cold``
     - 8.27 to 11.9
     - 0.241 to 0.246
     - 7.57 to 7.82
     - 88.4 to 107
     - 44.9 to 47.9
     - 0.0022
     - 0.388
     - 0.304
     - 27.5
     - failed
     - 99
     - 2.04
   * - ``fs_hot``
     - 11.2
     - 0.467 to 0.48
     - 14.8 to 15.3
     - 138 to 141
     - 80.3 to 82
     - 0.17
     - 0.213
     - 0.166
     - 28.7
     - 1
     - 99.6
     - 1.23
   * - ``sf_cold``
     - 8.36 to 11.1
     - 0.232 to 0.238
     - 7.33 to 7.56
     - 87.6 to 101
     - 44.7 to 47.8
     - 0.0022
     - 0.446
     - 0.356
     - 25.3
     - 1
     - 95.5
     - 2.26
   * - ``sf_hot``
     - 11.1 to 11.8
     - 0.446 to 0.461
     - 14.2 to 14.7
     - 135 to 140
     - 79.8 to 81.4
     - 0.23
     - 0.255
     - 0.207
     - 23
     - 1
     - 99.7
     - 1.38
   * - ``ff_hot --at temp=-40 --at vdd=1.05``
     - 7.29 to 9.68
     - 0.24 to 0.244
     - 7.52 to 7.77
     - 86.7 to 99.7
     - 50 to 53.4
     - 0.0045
     - 0.486
     - 0.39
     - 24.5
     - failed
     - 99.6
     - 1.77
   * - ``tt --at temp=-40 --at vdd=1.32``
     - failed
     - 0.236 to 0.239
     - 7.36 to 7.6
     - 11.3 to 174
     - 46 to 49.1
     - 0.0041
     - 0.757
     - 0.605
     - 25.1
     - failed
     - failed
     - 2.53
   * - ``ss_hot_bcs``
     - 11 to 11.1
     - 0.458 to 0.477
     - 14.7 to 15.2
     - 136 to 147
     - 86.5 to 88.4
     - 0.048
     - 0.204
     - 0.158
     - 29.4
     - 1
     - 99.6
     - 1.15
   * - ``ff_hot_wcs``
     - 11.7 to 12.4
     - 0.471 to 0.477
     - 14.7 to 15.1
     - 126 to 140
     - 75 to 76.3
     - 0.76
     - 0.44
     - 0.373
     - 17.9
     - 1
     - 99.7
     - 1.77
   * - ``ss_cold_high``
     - 8.8 to 12.1
     - 0.242 to 0.249
     - 7.68 to 7.93
     - 101 to 114
     - 48.4 to 51.5
     - 0.00098
     - 0.348
     - 0.272
     - 27.5
     - 1
     - 97.2
     - 2.16
   * - ``ff_hot_low``
     - 11.5 to 12.1
     - 0.471 to 0.477
     - 14.7 to 15.1
     - 124 to 137
     - 75 to 76.3
     - 0.76
     - 0.44
     - 0.373
     - 17.9
     - 1
     - 99.6
     - 1.5

Codes bench after the servo operating points
--------------------------------------------

After the codes bench came to read its 64 counts as servo operating points from nodesets (design notes, item 32),
it was run once more at all 16 crossings on commit 9407a2e (``signoff sim bench/crossings.toml codes --samples 0``,
8 at a time; 299 CPU-seconds in all; nominal devices, extracted core, schematic rt_bias and rt_stage2). No crossing
fell back to trip searches, the servo agreed with the trip search at code 0 within 0.006 uV everywhere, and the ten
crossings of the table above gave its steps and ranges again to the digits printed there. The other benches of that
table were not run again.
