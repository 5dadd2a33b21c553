Model records
=============

Records too long for CI come from the model. ``make model-records`` runs the model bench at tt and 1.2 V at
-40 C, 27 C and 125 C on the extracted core, takes the model's parameters from each run, and draws fixed-seed
populations from the PDK's mismatch coefficients. The figures below come from that target on 2026-12-23, on
commit 4d49303 with the load mirror at 3 um by 0.6 um. They are model figures, not transistor figures.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Temperature
     - i0
     - gm1
     - Step
     - Systematic Vos(0)
     - Decision noise
   * - -40 C
     - 20.19 nA
     - 172.3 uS
     - 0.234 mV
     - -0.063 mV
     - 39 uV rms
   * - 27 C
     - 27.21 nA
     - 171.9 uS
     - 0.317 mV
     - -0.081 mV
     - 50 uV rms
   * - 125 C
     - 38.12 nA
     - 166.8 uS
     - 0.457 mV
     - -0.201 mV
     - 80 uV rms

Linearity over 300 parts at 27 C
--------------------------------

Every part's 63 steps were taken from its own segment currents. No part is non-monotonic. The smallest step is
0.113 mV and the largest 0.517 mV. The worst differential nonlinearity is 0.64 LSB, and its sigma at the major
carry (counts 31 to 32) is 0.24 LSB, against the plan's 0.26.

Drift over 100,000 parts trimmed at 27 C
----------------------------------------

Each part is trimmed at 27 C by the controller's search with decision noise, 99.978 % of them to 0.5 mV or less,
and its offset at the same code is then taken at both ends of the temperature range.

.. list-table::
   :header-rows: 1

   * - End
     - Mean
     - Sigma
     - Worst of 100,000
     - Worst of the first 30
     - Within 3.0 mV
     - Within 1.5 mV
   * - -40 C
     - -0.04 mV
     - 0.35 mV
     - 1.58 mV
     - 0.88 mV
     - 100 %
     - 99.999 %
   * - 125 C
     - -0.01 mV
     - 0.59 mV
     - 2.80 mV
     - 1.41 mV
     - 100 %
     - 98.75 %

The model keeps threshold mismatch fixed with temperature and scales the trim correction with i0 / gm1. It does
not hold the temperature dependence of the mismatch itself, so the transistors' drift bench, which reads 1.65 mV
on CI's 30 samples, remains the binding figure. With the earlier 1 um by 0.6 um mirror the same target gave a
mean of +0.59 mV at 125 C and a worst of 3.29 mV of 100,000, of which 0.008 % exceeded 3.0 mV.
