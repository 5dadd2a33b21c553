Crossing runs
=============

Each block's shortest bench was run once at the crossings of the specification's supply, temperature and
process ranges, outside CI, by ``make crossings`` on 2026-12-23. The delay, codes and clamp benches ran on the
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
     - 10.7 to 11.0
     - 0.448 to 0.462
     - 14.20
     - -0.09
     - 0.263
     - 0.636
     - 4.31
     - 136
   * - ``ss_hot`` (ss, 125 C, 1.05 V)
     - 12.2 to 12.4
     - 0.437 to 0.453
     - 13.94
     - -0.06
     - 0.275
     - 0.596
     - 5.23
     - 139
   * - ``ff_hot --at vdd=1.05``
     - 9.5 to 10.5
     - 0.467 to 0.480
     - 14.78
     - -0.16
     - 0.250
     - 0.679
     - 3.44
     - 134
   * - ``ss_cold`` (ss, -40 C, 1.05 V)
     - 9.5 to 13.9
     - 0.229 to 0.235
     - 7.23
     - -0.01
     - 0.228
     - 0.545
     - 13.85
     - 92
   * - ``ff_hot --at temp=-40``
     - 6.4 to 9.6
     - 0.236 to 0.238
     - 7.33
     - -0.02
     - 0.211
     - 0.896
     - 10.41
     - 78
   * - ``ff_hot_wcs``
     - 11.2 to 11.8
     - 0.464 to 0.470
     - 14.45
     - -0.19
     - 0.255
     - 0.963
     - 3.14
     - 127
   * - ``ss_cold_bcs``
     - 8.1 to 11.5
     - 0.238 to 0.245
     - 7.56
     - -0.02
     - 0.234
     - 0.535
     - 14.16
     - 101

The columns are the delay bench's two edges, the codes bench's 63 steps and the smaller of its two ranges,
gm1's change when the folding nodes are lowered by about 50 mV (gm1 bench), the diode-side folding node, the
stage-2 trip level and the DAC reference diode's VGS in thermal voltages (op bench), and the smaller of the
clamp bench's two margins.

Every crossing meets the delay limit of 30 ns and the plan's 24 ns, the step window of 0.20 to 0.55 mV, the
range of 6 mV and the clamp rows. The step is positive at every code. gm1 moves by less than 0.2 % with the
folding nodes lowered, against the plan's 5 %, so the input pair has headroom at ff, 125 C, 1.05 V. At
ss_hot the stage-2 trip sits 0.321 V above the folding node, against the plan's 0.30 V.

The DAC reference misses the plan's 4 UT at ff and 125 C: 3.44 UT at 1.05 V, 3.45 UT at ff_hot and 3.14 UT
with wcs passives, where the unit current runs 12 % above idac/64. The step still meets its window there
(design notes, item 1). No crossing missed a row, so none was added to signoff/rintrim.toml.
