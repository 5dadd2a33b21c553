# rintrim

rintrim is a trimmed zero-current-detect comparator, delivered as a hard macro for IHP SG13G2. It watches the
low-side switch of a DCM buck converter: inp is the switch node, inn is power ground, and out rises when the
inductor current crosses zero. Every millivolt of offset becomes reverse inductor current, so the offset is
trimmed in production by a 6-bit code from fuses.

The trim works inside the preamplifier's own current sources. The preamplifier is a folded cascode with an
sg13_hv_pmos input pair. Its NMOS folding current on each side is a fixed source plus binary-weighted DAC units,
and the code steers units from one side to the other. The difference current shifts the offset by 2 c i0 / gm1
and adds no supply current. The units and the tail both follow the PTAT bench current, so the step grows with
temperature as gm1 falls.

```
           ibias (PTAT, 2 uA at 27 C)
               |
          +---------+ vbp vbpc vbnc vbn idac
          | rt_bias |------------------------------+
          +---------+                              |
                          rt_core                  |
  inp --+-------------------------------------+    |
  inn --|-> rt_preamp (hv PMOS pair, folded -> pre --> rt_stage2 (PMOS CS, -> out -> sg13g2_buf_1
        |   cascode, PMOS mirror, pre clamp)  |    |   NMOS load, inverter)
        |        foldp   foldn                |    |
        |   rt_trimdac (fixed folding sources,|<---+
        |   64 units, steering switches)      |
        +-------------------------------------+
              trim5..trim0 (two's complement, from fuses)
```

## Results

All figures below come from one `signoff run signoff/rintrim.toml` of 2026-12-22 (signoff 1.6c) on the
schematic netlists with estimated wire loads. No layout exists yet, so nothing here is extracted. Rows that the
specification binds on the extracted core (residual offset and delay) are therefore not yet signed off.

| Figure | Limit | Result | Corner | Netlist |
|---|---|---|---|---|
| Residual offset after trim, 30 samples | 0.5 mV or less | 0.0015 to 0.280 mV | tt | schematic |
| Samples trimmed to 0.6 mV or less, 30 samples | at least 29 | 30 | ss_cold | schematic |
| Drift from 27 C to -40 C and 125 C, worst of 30 samples | 3.0 mV or less (stretch 1.5) | 1.52 mV | tt | schematic |
| Trim step, nominal devices | 0.28 to 0.40 mV | 0.314 to 0.320 mV | tt | schematic |
| Trim step, nominal devices | 0.20 to 0.55 mV | 0.231 to 0.237 mV | ss_cold | schematic |
| Trim step, nominal devices | 0.20 to 0.55 mV | 0.473 to 0.480 mV | ff_hot | schematic |
| Trim range, smaller side | 6 mV or more | 9.85 / 7.29 / 14.8 mV | tt / ss_cold / ff_hot | schematic |
| Smallest step, 30 samples (monotonic) | above 0 | 0.158 mV | tt | schematic |
| Untrimmed offset sigma, 30 samples | reported | 1.51 mV | tt | schematic |
| Delay, 10 mV overdrive, both edges | 30 ns or less (stretch 15) | 18.9 to 21.4 / 21.8 to 23.0 / 19.0 to 22.8 ns | tt / ss_cold / ff_hot | schematic |
| Supply current, out low and high | 80 uA or less | 64.7 and 66.9 uA | tt | schematic |
| Input-referred noise, 10 kHz to 10 MHz | reported | 96.5 / 90.7 / 109 uV rms | tt / ss_cold / ff_hot | schematic |
| Trip on a 5 mV/ms ramp after trim (main function) | within 0.5 mV | 0.113 mV | tt | schematic |
| Lag of the trip on the 5 mV/ms and the 1 mV/us ramp | reported | 0.0008 and 0.138 mV | tt | schematic |

The corners are tt (27 C, 1.2 V, 2.0 uA), ss_cold (-40 C, 1.05 V, 1.8 uA at 27 C) and ff_hot (125 C, 1.32 V,
2.2 uA at 27 C), with the bench current scaled by absolute temperature. Both stretch rows (drift 1.5 mV and delay
15 ns) are missed and are printed as such. The co-simulated controller, the model, the trim controller's logic
and flow, and the drawn core are not built yet. signoff/pending lists each of them.

![Trip point against trim code](doc/figures/trip_vs_code.png)

The figure is drawn by `doc/figures/plot_codes.py` from the codes bench's table at tt of the run above.

### Operating point

From `signoff sim signoff/rintrim.toml op --corner tt` (schematic, tt, 27 C, 1.2 V, inputs at the trip point).

| Quantity | Value |
|---|---|
| Tail current I_T | 18.3 uA |
| Folding current I_F, each side | 22.9 uA |
| gm1, each input device | 179 uS (gm/Id 19.5 per volt, inversion coefficient 0.37) |
| DAC unit current i0 | 28.3 nA |
| Folding node | 0.249 V |
| Stage-2 trip (pre at the trip point) | 0.629 V |
| pre with the input 50 mV below and above the trip | 0.290 V and 0.966 V |

The inversion coefficient assumes a slope factor of 1.54 for the hv PMOS, which was read from its subthreshold
slope in a block characterisation that is not part of the repository. The op bench reads device currents by
instance name, so it is run on the schematic.

## Use

Two commands do all the set-up on a fresh machine with the PDK and the tools below:

| Command | What it does |
|---|---|
| `make typical` | installs the Python requirements, then runs the main bench (trim by the controller's algorithm, then the slow ramp) on the whole macro at tt |
| `make test` | installs the Python requirements, then runs the tests of the measurement code (pytest) |

`make signoff` runs `signoff run` on every configuration in signoff/, which takes about 7 minutes on 8 cores.
`.ci/run` does the same as CI: it installs the requirements, builds, runs the tests, runs sign-off on every
configuration and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (and its
shared library), the IHP SG13G2 PDK under PDK_ROOT and Python 3.11. Python packages come from PyPI (numpy, scipy,
matplotlib, pytest). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
every failing item is on the pending list, which is the state of this release.

## Pins

| Pin | Range |
|---|---|
| vdd | 1.05 V to 1.32 V, -40 C to 125 C |
| inp, inn | -0.3 V to vdd, trip at 0 V common mode |
| ibias | 2.0 uA at 27 C into the pin, PTAT, plus or minus 10 % over process. The pin sits at 0.41 V to 0.72 V. |
| trim5..trim0 | static CMOS levels. The code c is two's complement, and raising c by one lowers the offset by one step. |
| out | CMOS, high when inp - inn is above the offset. It drives one sg13g2_buf_1 and 10 fF of wire. |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with rintrim.spice at the top |
| bench/ | ngspice decks (delay, supply, noise, op), command benches (trim, drift, codes, zcd) and their shared code in bench/rtbench |
| signoff/ | rintrim.toml, the locked limits copy rintrim.limits.toml, and pending |
| tests/ | tests of the measurement code, tests/faults with the planted faults |
| doc/ | design review, design notes and figures |
