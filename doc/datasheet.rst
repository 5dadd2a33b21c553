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
            |   cascode, PMOS mirror)             |    |   PMOS CS, NMOS load,
            |        foldp   foldn                |    |   inverter)
            |   rt_trimdac (fixed folding sources,|<---+
            |   64 units, steering switches)      |
            +-------------------------------------+
                  trim5..trim0 (from fuses, or from rt_trimctl on the tester)

The input pair is an sg13_hv_pmos pair in its own n-well, with a cascoded PMOS mirror as its load. Each folding
node sinks a fixed current plus DAC units of current i0, and the code steers units between foldp and foldn. The
difference current 2 c i0 shifts the offset by 2 c i0 / gm1. The units and the tail both follow the PTAT bench
current, so the step grows with temperature with i0 while gm1 stays nearly constant. The second stage is a PMOS common-source stage with an
inverter. Its input, pre, is held within about 0.1 V of the stage-2 trip by two clamps with local gain, so the
folding nodes never collapse during a large overdrive.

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
   * - out
     - output
     - CMOS, high when inp - inn is above the offset. It drives one sg13g2_buf_1 and 10 fF of wire.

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
   * - cmp
     - input
     - comparator output, synchronised inside
   * - code[5:0]
     - output
     - two's complement code, 0 after reset, held from done until the next start edge
   * - busy
     - output
     - high from the start edge until done rises
   * - done
     - output
     - high at the end of a search until the next start edge
   * - saturated
     - output
     - high with done when the search ended at N = 0 or 63

The controller goes through the PDK's stock OpenROAD flow with a 10 ns clock, and is timed on the routed layout
with its extracted parasitics at the slow and fast Liberty corners, each alone, with a 5 % derate. The flow's
own LVS step fails as installed and is not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells (logic, without fill)
     - 229, of which 30 flip-flops
   * - Routing violations
     - 0
   * - Setup slack, slow and fast
     - 6.87 ns and 7.51 ns
   * - Hold slack, slow and fast
     - 0.564 ns and 0.175 ns

These come from the flow bench in the clean-clone run of commit 4d49303 on 2026-12-23. The slow Liberty of the PDK is at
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
population of 100,000 parts by the controller's search, with its majority vote and the decision noise. Records
too long for CI come from the model (``make model-records``) and are kept in the model records document.
