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
