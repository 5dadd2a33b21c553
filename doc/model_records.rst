Model records
=============

Records too long for CI come from the model. ``make model-records`` runs the model bench at tt and 1.2 V at
-40 C, 27 C and 125 C on the extracted core, takes the model's parameters from each run, and draws fixed-seed
populations from the PDK's mismatch coefficients. The figures below come from that target on 2026-12-24, on
commit e4464cb, with the second stage's resistive load on pre. They are model figures, not transistor figures.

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
     - 20.50 nA
     - 172.3 uS
     - 0.238 mV
     - 0.538 mV
     - 131 uV rms
   * - 27 C
     - 27.62 nA
     - 171.9 uS
     - 0.321 mV
     - 0.605 mV
     - 150 uV rms
   * - 125 C
     - 38.66 nA
     - 166.7 uS
     - 0.464 mV
     - 0.610 mV
     - 171 uV rms

The systematic offset includes the second stage's, divided by pre's gain of about 15. The decision noise tripled
against the design before the resistive load, since the chain is now flat to about 17 MHz (design notes, item
34).

Linearity over 300 parts at 27 C
--------------------------------

Every part's 63 steps were taken from its own segment currents. No part is non-monotonic. The smallest step is
0.115 mV and the largest 0.525 mV. The worst differential nonlinearity is 0.64 LSB, and its sigma at the major
carry (counts 31 to 32) is 0.24 LSB, against the plan's 0.26.

Drift over 100,000 parts trimmed at 27 C
----------------------------------------

Each part is trimmed at 27 C by the controller's search without the centring unit and with decision noise, 99.407 % of
them to 0.5 mV or less,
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
     - +0.05 mV
     - 0.35 mV
     - 1.69 mV
     - 0.81 mV
     - 100 %
     - 99.998 %
   * - 125 C
     - -0.19 mV
     - 0.59 mV
     - 3.00 mV
     - 1.27 mV
     - 100 %
     - 98.32 %

The model keeps threshold mismatch fixed with temperature and scales the trim correction with i0 / gm1. It does
not hold the temperature dependence of the mismatch itself, so the transistors' drift bench on CI's 30 samples
remains the binding figure. With the earlier 1 um by 0.6 um mirror the same target gave a
mean of +0.59 mV at 125 C and a worst of 3.29 mV of 100,000, of which 0.008 % exceeded 3.0 mV.

Current when the low side opens
-------------------------------

For the application, the same 100,000 parts are trimmed at 27 C by the centred search with decision noise. At
each temperature a part's offset at its fuse count plus k, with the model's delay on a ramp at tt, gives the
inductor current when the low side opens in a DCM buck with a 50 mOhm low side and 5 ns of control delay. The
model's delays on the ramp are 19.6, 18.9 and 19.4 ns at 1 A/us (50 mV/us) at -40, 27 and 125 C, 20.9 to
22.4 ns at 0.25 A/us and 16.8 to 17.6 ns at 4 A/us. The table gives, at 1 A/us, the share of parts inside plus
or minus 20 mA, the mean and the 0.1 and 99.9 percentiles in mA.

.. list-table::
   :header-rows: 1

   * - k
     - -40 C
     - 27 C
     - 125 C
   * - 0
     - 18.5 %, -26.4 (-48.5 to -4.1)
     - 7.6 %, -24.0 (-32.0 to -16.0)
     - 52.6 %, -19.2 (-57.6 to +19.1)
   * - 1
     - 41.0 %, -21.6 (-43.6 to +0.7)
     - 81.4 %, -17.5 (-25.2 to -9.2)
     - 78.4 %, -9.8 (-48.2 to +28.5)
   * - 2
     - 66.8 %, -16.9 (-39.0 to +5.5)
     - 100 %, -11.1 (-19.0 to -2.7)
     - 89.1 %, -0.6 (-39.0 to +37.8)
   * - 3
     - 86.3 %, -12.1 (-34.2 to +10.3)
     - 100 %, -4.6 (-12.8 to +3.9)
     - 80.7 %, +8.7 (-29.7 to +47.2)
   * - 4
     - 96.1 %, -7.4 (-29.6 to +15.0)
     - 100 %, +1.8 (-6.5 to +10.3)
     - 56.5 %, +18.0 (-20.3 to +56.7)
   * - 6
     - 99.2 %, +2.2 (-20.2 to +24.5)
     - 96.9 %, +14.6 (+6.2 to +23.3)
     - 9.6 %, +36.5 (-1.8 to +75.2)

k = 3 gives the largest worst share over the three temperatures, 80.7 % at 125 C. The spread at 125 C is the
drift of mismatch from the trim at 27 C, about 0.6 mV of sigma, or 12 mA through 50 mOhm. At 0.25 A/us the
worst share is largest at k = 0 (89.0 %), and at 4 A/us no k up to 15 brings -40 C inside (57.0 % at k = 15),
since about 18 counts would be needed there. A fuse count plus k passes 63 for none of the parts up to k = 9,
and for 0.024 % of them at k = 15.
