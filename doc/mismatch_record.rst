Mismatch record
===============

``make record`` runs the trim bench at tt and at ss_cold and the codes bench at tt on 300 mismatch samples each,
with ``--seed 300`` so that none of the samples is one of CI's. It runs outside CI. Every run below used the
schematic core (``--schematic``), because on the extracted core one codes run takes about 105 s and one trim
run about 30 s, which puts the record near 15 CPU-hours. CI's own 30 samples run on the extracted core. The
summaries are the output of ``bench/record.py`` on the runs' folders.

The record was run on the design before the load mirror grew from 1 um by 0.6 um to 3 um by 0.6 um (design
notes, item 9), and before the codes bench moved to its finer count sweep (design notes, item 17). It has not
been repeated since. The model's population for the present design is in the model records document.

Runs of 2026-12-23
------------------

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Runs
     - Failed runs
     - Worst figures
   * - trim at tt
     - 300
     - 0
     - worst residual 0.560 mV; 299 samples at 0.5 mV or less, 300 at 0.6 mV or less
   * - trim at ss_cold
     - 300
     - 0
     - worst residual 0.453 mV; 300 samples at 0.5 mV or less
   * - codes at tt
     - 301
     - 4 by signoff's count, 0 by the bench's figures
     - smallest step 0.0329 mV, largest 0.637 mV, no step at or below 0; smallest range 9.17 mV; untrimmed
       offset sigma 1.76 mV

The trim runs count 300 samples. The codes run also counts its nominal run. In four codes samples (55, 97,
118 and 174 of seed 300) the servo sweep failed and the bench found every code by trip search, printing every
figure. signoff still counted those four runs as failed, because the bench printed the ngspice error that made
it fall back. The bench now writes that reason to servo_failure.log in the run's folder and prints only its
figures. The four runs were not repeated after that change.

One trim sample at tt (seed 300, sample 183) trims to 0.560 mV at code -1, above the 0.5 mV of the residual
row. The step from code -1 to code 0 is the major carry of the DAC, and its mismatch sets this tail (design
notes, item 13). The row itself is judged on CI's 30 samples, which trim to 0.307 mV at worst.

First codes run
---------------

The first codes run of the record used the servo sweep without a fallback. Three of its 300 samples failed
(samples 55, 118 and 174 of seed 300): a point of the servo sweep failed every stepping method, and ngspice's
transient fallback either aborted with a timestep too small or ran until the run was stopped. One more sample
(97) passed with a step of -23,383 mV, because the transient fallback ended at a point that was no DC solution.
The codes bench now switches the transient fallback off inside the servo, refuses an offset beyond 50 mV and
then finds every code by trip search (design notes, item 11). The run in the table above is the codes bench
after that fix.
