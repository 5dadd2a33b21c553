# rintrim

rintrim is a trimmed zero-current-detect comparator, delivered as a hard macro for IHP SG13G2. It watches the
low-side switch of a DCM buck converter: inp is the switch node, inn is power ground, and out rises when the
inductor current crosses zero. Every millivolt of offset becomes reverse inductor current, so the offset is
trimmed in production by a 6-bit code from fuses.

The trim works inside the preamplifier's own current sources. The preamplifier is a folded cascode with an
sg13_hv_pmos input pair. Its NMOS folding current on each side is a fixed source plus binary-weighted DAC units,
and the code steers units from one side to the other. The difference current shifts the offset by 2 c i0 / gm1
and adds no supply current. The units and the tail both follow the PTAT bench current, so the step grows with
temperature with i0 while gm1 stays nearly constant (0.23 mV at -40 C and 0.46 mV at 125 C
at tt, from the model records).

```
            ibias (PTAT, 2 uA at 27 C)    en
                |                          |
          +------------------------------------+  vbp vbpc vbnc vbn idac
          | rt_bias (mirrors, bias-good        |-----------------------------+
          | detector, supply term, wake delay) |---------------+-----------------> ready
          +------------------------------------+  ready, good  |             |
                                                               v             |
          +-------------------------------------+    +-------------------+   |
  inp --->| rt_preamp (hv PMOS pair, folded     |    | rt_stage2 (pre    |   |
  inn --->| cascode, PMOS mirror)          pre  |--->| clamps and load,  |-------> out -> sg13g2_buf_1
          |        foldp   foldn                |    | mirror comparison,|   |
          | rt_trimdac (fixed folding sources,  |    | inverters, out    |   |
          | 64 units, centring unit, switches)  |    | high while ready  |   |
          |                                     |    | is low)           |   |
          | rt_core (drawn)                     |    +-------------------+   |
          +-------------------------------------+<---------------------------+
               ^ trim5..trim0 (two's complement, from the fuses through rt_trimctl)
               ^ centre (from rt_trimctl, high during a search or a check)
```

rt_core, which holds every device whose mismatch or parasitics reach the offset, is drawn by layout/rt_core.py
with the PDK's PCells. rt_bias and rt_stage2 stay schematic. Every bench that includes rt_core simulates its
netlist extracted from the drawn layout (capacitance only).

## Results

The figures below come from `signoff run signoff/rintrim.toml` inside `.ci/run` on a clean clone of commit
0fc66d2 on 2026-12-24, in which rt_core is extracted and rt_bias, rt_stage2 and the standard cells are
schematic. That run ends SIGNOFF PASS on its 47 rows with its 8 planted faults caught, and
`signoff run signoff/rt_core.toml` ends SIGNOFF PASS as well. The datasheet (doc/datasheet.rst) has every row at
every corner (doc/results.rst, generated from the same run).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Residual offset after trim, 30 samples | 0.5 mV or less | 0.216 mV | | | |
| Samples trimmed to 0.6 mV or less, of 30 | at least 29 | | 30 | | |
| Drift from 27 C to -40 C and 125 C, worst of 30 samples | 3.0 mV or less (stretch 1.5) | 2.17 mV | | | |
| Trim step, nominal devices | 0.28 to 0.40 mV at tt, 0.20 to 0.55 mV | 0.318 to 0.324 mV | 0.233 to 0.239 mV | 0.444 to 0.461 mV | 0.480 to 0.487 mV |
| Trim range, smaller side | 6 mV or more | 9.98 mV | 7.35 mV | 14.2 mV | 15.0 mV |
| Smallest step, 30 samples (monotonic) | above 0 | 0.138 mV | | | |
| Untrimmed offset sigma, 30 samples | reported | 1.75 mV | | | |
| Delay, 10 mV overdrive, both edges | 30 ns or less (stretch 15) | 7.1 to 9.4 ns | 9.1 to 12.1 ns | 10.3 to 11.9 ns | 7.6 to 9.3 ns |
| Supply current, worst over inputs from -0.3 V to vdd and codes -32, 0 and +31 | 80 uA or less | 76.4 uA | | | |
| Input-referred noise, 10 kHz to 10 MHz | reported | 95.0 uV rms | 89.0 uV rms | 122 uV rms | 108 uV rms |
| Trip on a 5 mV/ms ramp, trimmed by the co-simulated rt_trimctl | within 0.5 mV at tt, 0.6 mV | -0.039 mV | 0.065 mV | -0.010 mV | 0.164 mV |
| Model against transistors at every code | 0.1 mV or less | 0.030 mV | | | |
| Model trim yield, 100,000 parts with decision noise | reported | 99.99 % | | | |
| Controller bench failures and unknown outputs after reset | 0 | 0 and 0 | | | |
| Controller flow: violations, and worst setup and hold slack | 0, and 0 ns or more | 0, 5.34 ns and 0.194 ns | | | |
| Clamp margin to the stage-2 trip after a 300 mV step | 40 mV or more | 89.3 mV | 81.6 mV | 137 mV | 126 mV |
| Clamp ripple 300 ns into the clamped interval | 1 mV or less | 0.063 mV | 0.023 mV | 0.073 mV | 0.057 mV |

The corners are tt (27 C, 1.2 V, 2.0 uA), ss_cold (ss, -40 C, 1.05 V, 1.8 uA at 27 C), ss_hot (ss, 125 C, 1.05 V,
1.8 uA at 27 C) and ff_hot (ff, 125 C, 1.32 V, 2.2 uA at 27 C), with the bench current scaled by absolute
temperature. The delay stretch row of 15 ns is met at every corner. The drift stretch row of 1.5 mV is missed
after three recorded attempts (design notes, item 9), and signoff/pending lists it with its figures, like the
plan's DAC reference target (design notes, item 1). The two clamp rows are the project's own, because the pre
clamps are a local feedback loop whose settling must be shown. The controller's slack comes from its routed
layout at the slow and the fast Liberty corner, each with a 5 % derate. `.ci/run` took 15.7 minutes and 5,930
CPU-seconds (5,883 user, 47 system, as it prints at its end) on 8 cores.

![Trip point against trim code](doc/figures/trip_vs_code.png)

The figure is drawn by `doc/figures/plot_codes.py` from the codes bench's tables of the run above.

### Modes

The search runs with the centring unit on, which raises the offset by half a step, so the residual in operation is
centred on zero. en low, a missing bench current or a supply below about 0.78 V holds ready low and out high,
which opens the low side of the converter. ready rises a wake delay after all three are good (a bias current into
a 324 um^2 cap_cmim), so every bias and pre have settled when out is released, and out stays high through the
wake with the input above the trip. rt_trimctl takes the fuses with a parity fuse (odd parity over seven bits),
puts them on the trim pins after reset with no clock, flags a parity error, and on a rising edge of check
rechecks the fuse code on the comparator within a window that grows with the code. Its wait for ready is bounded
at 64 cycles. The figures below come from the same clean-clone run of 0fc66d2, nominal devices except the trim
rows, and the datasheet gives them with the wake's design figures.

| Figure | Limit (the project's own) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Centred residual, worst of 30 samples | 0.27 mV or less at tt | 0.216 mV | 0.195 mV | | |
| out high and ready low, en low and no bench current | at every corner | met | met | met | met |
| Lowest out with the input 10 mV above the trip, after en rises or pulses low | 90 % of vdd or more | 99.6 % | 99.7 % | 99.7 % | 99.6 % |
| Lowest out with the input above the trip, after the bench current returns in 10 ns or over 20 us | 90 % of vdd or more | 99.99 % | 99.99 % | 99.99 % | 99.99 % |
| Lowest out with the input above the trip, on a 10 us power-up ramp and in dips to 0.6 V and 0.5 V | 90 % of vdd or more | 99.6 % | 98.0 % | 99.6 % | 99.8 % |
| en rising to ready, the wake delay | 1 us or more | 1.85 us | 2.61 us | 1.58 us | 1.26 us |
| en rising to the first correct decision | 5 us or less | 1.86 us | 2.62 us | 1.58 us | 1.26 us |
| Bench current returned to the first correct decision | 5 us or less | 1.80 us | 2.39 us | 1.57 us | 1.27 us |
| en falling to out high | 1 us or less | 0.55 ns | 0.99 ns | 0.97 ns | 0.39 ns |
| Bench current removed to out high | 1 us or less | 0.35 us | 0.38 us | 0.48 us | 0.25 us |
| vdd current with en low, of the running current | 1 % or less | 0.011 % | 0.0011 % | 0.061 % | 0.74 % |
| ibias pin current with en low | printed | 2.00 uA | 1.40 uA | 2.39 uA | 2.92 uA |
| Detector threshold, rising and falling | 0.05 to 0.7 uA | 0.458 and 0.366 uA | 0.348 and 0.272 uA | 0.200 and 0.162 uA | 0.439 and 0.375 uA |
| Detector hysteresis | 15 to 35 % | 25.1 % | 27.7 % | 23.5 % | 17.1 % |
| ready edges on a rippled bench-current ramp | exactly 1 | 1 | 1 | 1 | 1 |
| Delay after the input is held at -0.3 V and at vdd, code 0 | 30 ns or less | 2.3 to 8.1 ns | 6.3 to 13.0 ns | 3.9 to 10.4 ns | -0.65 to 9.0 ns |
| Power-up, out correct as vdd reaches 1.05 V | at every corner | met | met | met | met |
| Co-simulated check: the found code passes, codes W + 2 away fail | at tt, ss_cold, ff_hot | met | met | | met |

At ff_hot out falls 0.65 ns before inp - inn, which is still settling through the 2 kOhm source resistors
after the 1.5 V edge from vdd, reaches the trip, so that delay reads negative.

With the centred search the model gives 0.16 % of parts above 0.4 mV, set by the decision noise, which the
carry repairs would barely change (0.13 and 0.14 %), so the binary segments were kept. The
check's window, W = 3 + floor(3 |c| / 8) counts, fails no good part of the model's population at -40, 27 or 125 C.
The drawing of the rest of the macro is not done yet. It is listed in signoff/pending with the other open items:
the drift stretch row, the DAC reference's headroom, the crossings at -40 C where transients stop and one trip
search fails, and the supply dips, which no bench runs with the input below the trip.

### Application

In a DCM buck what counts is the inductor current when the low side opens. pre now carries a resistive load, so
near the trip the comparator follows a slow ramp linearly and its delay on the ramp fell from 42 to 52 ns to 18
to 26 ns at 50 mV/us. The trip advance k, a runtime input of rt_trimctl, adds k counts to the fuses' code and
opens the low side that much earlier. The application bench runs the macro in a behavioural DCM buck power stage
outside the IP (50 mOhm low side, 1 A peak, 5 ns control delay), trimmed at 27 C and run at each corner's
temperature. The figures come from the same clean-clone run of 0fc66d2, nominal devices.

| Figure | Limit (the project's own) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Delay on a 50 mV/us input ramp from 50 mV below the trip | 30 ns or less | 20.3 ns | 26.1 ns | 25.0 ns | 18.1 ns |
| Current when the low side opens at 1 A/us, k = 3 | -20 to +20 mA | -6.2 mA | -19.1 mA | -3.4 mA | +11.3 mA |
| The same with k = 0 | printed | -25.3 mA | -33.1 mA | -30.4 mA | -17.5 mA |
| pre settled within 1 mV after k crosses the major carry | 100 ns or less | 36 to 54 ns | 31 to 56 ns | 53 to 65 ns | 40 to 53 ns |

![Current when the low side opens](doc/figures/application.png)

The figure is drawn by `doc/figures/plot_application.py` from the application bench's logs of the run above. With
one k the window holds only at 1 A/us: 0.25 A/us wants k of 0 to 2 and 4 A/us 7 to 15, with no single value for
every corner at 4 A/us (datasheet, Application). Of the model's 100,000 parts trimmed at 27 C, k = 3 keeps 86 %,
100 % and 81 % inside plus or minus 20 mA at -40, 27 and 125 C, the spread coming from the drift of mismatch
(model records). The sweeps of k and the model records were made on e4464cb, before the high clamp returned its
current to foldp, which added 0.9 to 1.5 ns to the delay on the 50 mV/us ramp. A change of k across the major
carry gives a false out edge with the input near the trip, so k may change only while the low side is off.

### Drawn core

`signoff run signoff/rt_core.toml` ends SIGNOFF PASS: zero DRC errors, an LVS match, and the DAC's worst step
error with pre held at the stage-2 trip level of 0.009, 0.016 and 0.004 LSB at tt, ss_cold and ff_hot on the
extracted core (limit 0.25 LSB, the project's own). The planted layout fault, a segment switch wired to the
wrong folding node, fails LVS there. The core is 147.1 um by 78.7 um (11,569 um^2). Each folding node carries
118 fF of wiring in the extraction.

![Drawn core](doc/figures/rt_core_layout.png)

The picture is drawn by `doc/figures/plot_layout.py build/layout/rt_core.gds` from the GDS that `make layout`
writes.

### Records and crossings

`make record` runs trim at tt and ss_cold and codes at tt on 300 mismatch samples each, outside CI. Its result is
in doc/mismatch_record.rst, and it was run before the load mirror change. `make model-records` gives the model's
linearity over 300 parts, drift over 100,000 trimmed parts and their current when the low side opens for each
trip advance, on the present design (doc/model_records.rst).
`make crossings` runs the delay, codes, clamp, supply, op and gm1 benches and the enable, detector and wake
benches at the crossings of the supply, temperature and process ranges, and doc/crossings.rst holds its tables.

### Trim

The trim procedure for the tester is in doc/trim_procedure.rst. rt_trimctl (rtl/rt_trimctl.sv) runs the search
in 68 cycles of a 1 MHz clock, and the co-simulation bench shows it trimming the whole macro on transistors at
every corner.

### Operating point

From `signoff sim signoff/rintrim.toml op --schematic --corner tt` on 29c47ea (27 C, 1.2 V, inputs at the trip
point).

| Quantity | Value |
|---|---|
| Tail current I_T | 18.3 uA |
| Folding current I_F, each side | 22.9 uA |
| gm1, each input device | 178 uS (gm/Id 19.5 per volt, inversion coefficient 0.37) |
| DAC unit current i0 | 28.7 nA |
| Folding node | 0.244 V |
| Stage-2 trip (pre at the trip point) | 0.754 V |
| pre with the input 50 mV below and above the trip | 0.633 V and 0.851 V |
| DAC reference diode VGS | 8.0 UT (3.45 UT at ff_hot) |

The inversion coefficient assumes a slope factor of 1.54 for the hv PMOS, which was read from its subthreshold
slope in a block characterisation that is not part of the repository. The op bench reads device currents by
instance name, so it is run on the schematic.

## Use

Two commands do all the set-up on a fresh machine with the PDK and the tools below:

| Command | What it does |
|---|---|
| `make typical` | installs the Python requirements, builds, then runs the main bench (trim by the controller's algorithm, then the slow ramp) on the whole macro at tt |
| `make test` | installs the Python requirements, then runs the tests of the measurement code, the model and the flow's report reading (pytest) |

| Command | What it does |
|---|---|
| `make signoff` | `signoff run` on every configuration in signoff/ (rintrim.toml for the macro, rt_core.toml for the drawn core) |
| `make layout` | draws the core into build/layout/rt_core.gds |
| `make figures` | redraws the datasheet's pictures and its results table from the last `make signoff` run, after a delay run at five temperatures and two supplies |
| `make model-records` | the model's long records: linearity over 300 parts, drift over 100,000 trimmed parts and their current when the low side opens for each trip advance |
| `make record` | 300 mismatch samples of the trim and codes benches on transistors (many CPU-hours) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges |

`.ci/run` does the same as CI: it checks for the tools, installs the requirements, builds, runs the tests, runs
sign-off on every configuration and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (and its
shared library), the IHP SG13G2 PDK under PDK_ROOT, Verilator (through ngspice's vlnggen) for the
co-simulation, Icarus Verilog for the controller's bench, Yosys and OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME for the controller's flow, and Python 3.11. Python packages come from PyPI (numpy, scipy, matplotlib,
pytest, and klayout, whose package loads the PDK's PCells). Only a last line of SIGNOFF PASS from `signoff run`
is signed off.

## Pins

| Pin | Range |
|---|---|
| vdd | 1.05 V to 1.32 V, -40 C to 125 C |
| inp, inn | -0.3 V to vdd, trip at 0 V common mode |
| ibias | 2.0 uA at 27 C into the pin, PTAT, plus or minus 10 % over process. The pin sits at 0.41 V to 0.72 V. |
| trim5..trim0 | static CMOS levels. The code c is two's complement, and raising c by one lowers the offset by one step. |
| en | static CMOS level. High runs the comparator, low turns it off with out high and ready low. |
| centre | CMOS level from rt_trimctl, high only during a search or a check |
| out | CMOS, high when inp - inn is above the offset, and high while ready is low. It drives one sg13g2_buf_1 and 10 fF of wire. |
| ready | CMOS, high while en is high and the bench current is present. It drives one sg13g2_buf_1. |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with rintrim.spice at the top |
| rtl/ | rt_trimctl.sv, the trim controller |
| layout/ | the core's klayout.db script (rt_core.py), its two blocks (preamp.py, trimdac.py) and the PDK helpers |
| bench/ | ngspice decks (delay, ramp, advance, supply, noise, clamp, op, gm1, core_dac, cosim and the modes' decks), command benches (trim, drift, codes, zcd, app, model, logic), the DCM buck power stage of the application bench (dcm_buck.spice, outside the IP), their shared code in bench/rtbench, the controller's testbenches in bench/logic, the co-simulation wrapper in bench/cosim, the record summary and the crossing corners |
| model/ | the model of offset against code, temperature and noise, of the delay on a ramp and of the current when the low side opens, and its records script |
| flow/ | the controller's OpenROAD flow configuration, constraints and run script |
| signoff/ | rintrim.toml, the locked limits copy rintrim.limits.toml, rt_core.toml for the drawn core, and pending |
| tests/ | tests of the measurement code, the model and the flow's report reading, tests/cases with their inputs, tests/faults with the planted faults |
| doc/ | datasheet, trim procedure, design review, design notes, crossing table, mismatch record, model records and figures |
