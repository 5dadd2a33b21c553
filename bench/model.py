import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the project root goes first, so that the model package wins over this script's own name
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

import numpy as np

from model.blocks import balance, band_noise, decision_noise, rising_crossing, stage2_level, unit_current
from model.offset import (OPERATING_POINT, THERMOMETER, UNIT_AREA, Population, deviations, from_operating_point,
                          offset_sigma, offsets, unit_sigma)
from model.parameters import Parameters, write_parameters
from model.ramp import SLOPES, Ramp, crossing_delays, dc_gain, group_delay, shunt, write_ramp
from model.trim import centred_search, residual_tail, search, trim_yield
from rtbench.macro import Macro, corner, report
from rtbench.ngspice import SpiceError

# codes puts bench/ first on the path when it loads, so it comes after the model package
from codes import measured_offsets  # noqa: E402

PARTS = 100_000
POPULATION_SEED = 1
NOISE_SEED = 2
SPECTRUM = re.compile(r"^(?:Current\s+)?(noise\d+)\s.*\(Noise Spectral Density Curves\)$")

BIAS = [
    "vdd vdd 0 {vdd}",
    "vdigital vdigital 0 {vdd}",
    "bptat 0 ibias i = iptat*(temper+273.15)/300.15",
    "rptat ibias 0 100meg",
    "xbias vdd 0 ibias vdigital vbn vbnc vbp vbpc idac bias_good ready rt_bias",
]
CORE = [
    "rinp inps inp 2k noisy=0",
    "rinn inn 0 2k noisy=0",
    f".include {ROOT / 'bench/code.spice'}",
    *[f"xdrive{bit} trim{bit} code{bit} vdigital 0 sg13g2_buf_1" for bit in range(6)],
    "xcore vdd 0 inp inn pre foldp vbp vbpc vbnc vbn idac 0 trim5 trim4 trim3 trim2 trim1 trim0 rt_core",
]
SCHEMATIC = ["cells/rt_core.spice", "cells/rt_preamp.spice", "cells/rt_trimdac.spice"]
SCHEMATIC_NAMES = re.compile(r"\brt_(core|preamp|trimdac)\b")
STAGE2 = [
    "xstage2 vdd 0 pre foldp vbp vbn bias_good ready out rt_stage2",
    "xload load out vdigital 0 sg13g2_buf_1",
    "cwire out 0 10f",
]

# foldp for rt_stage2 alone, within 20 mV of the core's level at every corner (0.23 to 0.26 V)
FOLDP_LEVEL = 0.245

# the ramp model reads the stage-2 node that drives the output inverter. It is held through rhold, which
# stays open (1 TOhm) until the current and delay runs close it, and is.s2o injects its ac impedance test.
S2O = "xstage2.s2o"
S2O_PROBES = [f"rhold {S2O} hold 1e12", "vhold hold 0 dc 0", f"is2o 0 {S2O} dc 0 ac 0"]
# s2o at these shares of its threshold for its impedance; the threshold's own point holds the inverter's
# miller capacitance, which s2o meets only as it crosses
S2O_SHARES = (0.3, 0.5, 0.7, 0.85, 1.0)
# s2o's current over pre from the clamp to past the trip, and s2o from rail to rail
GRID_PRE = (-0.16, 0.1, 0.005)
GRID_S2O_STEP = 0.05
# s2o slopes (V/s) that span the three ramps at every corner, each from 60 mV below the threshold to vdd, and
# the time that out is given after the threshold
SLEWS = (1.5e6, 5e6, 15e6, 50e6, 150e6)
SLEW_SPAN = 0.06
OUTPUT_WAIT = 30e-9
AC_SWEEP = "ac dec 10 1e5 1e7"


class Blocks:
    """Block simulations that set the model's parameters.

    They share the macro's ngspice session, because a second session in one process starts the shared
    library afresh and loses the kit's compiled models.
    """

    def __init__(self, run, spice):
        self.run = run
        self.spice = spice

    def load(self, title, lines):
        self.spice.circuit("\n".join([title, f".include {self.run['header']}", f".include {self.run['netlist']}",
                                      *BIAS, *lines]))

    def sweep(self, source, low, high, step):
        self.spice.command(f"dc {source} {low:.9g} {high:.9g} {step:.9g}")

    def stage2(self, below=0.05, above=0.01):
        """rt_stage2 alone with pre from a source: its trip level, and its part of the ramp model.

        The dc sweeps give the level, s2o's threshold (s2o where out crosses vdd / 2) and the current that the
        stage's resistor and clamps push into pre. s2o's impedance gives its capacitance, its current against
        pre and its own level comes from a two-source sweep with s2o held, and short transients with s2o held
        give the output inverter and nand's delay against s2o's slope.
        """
        vdd = self.run["vdd"]
        # the high clamp returns to foldp, held here near the core's own level
        foldp = f"vfoldp foldp 0 dc {FOLDP_LEVEL}"
        self.load("* rt_stage2 trip level", ["vpre pre 0 dc 0", foldp, *STAGE2, *S2O_PROBES])
        self.sweep("vpre", 0.2 * vdd, 0.95 * vdd, 0.01)
        coarse = self.spice.vector("v(pre)"), self.spice.vector("i(vpre)")
        level = stage2_level(coarse[0], self.spice.vector("v(out)"), vdd)
        self.sweep("vpre", level - below, level + above, 2e-4)
        pre, out, s2o = (self.spice.vector(name) for name in ("v(pre)", "v(out)", f"v({S2O})"))
        level = stage2_level(pre, out, vdd)
        threshold = float(np.interp(level, pre, s2o))
        fine = pre, self.spice.vector("i(vpre)")
        outside = (coarse[0] < pre[0]) | (coarse[0] > pre[-1])
        load_pre = np.concatenate([coarse[0][outside], pre]) - level
        order = np.argsort(load_pre)
        load_current = np.concatenate([coarse[1][outside], fine[1]])[order]

        # s2o's impedance, with pre set where s2o rests at each share of the threshold
        self.spice.command("alter is2o acmag=1")
        levels, capacitance = [], []
        for share in S2O_SHARES:
            held = level if share == 1.0 else rising_crossing(pre, s2o, share * threshold)
            self.spice.command(f"alter vpre dc={held:.9g}")
            self.spice.command(AC_SWEEP)
            resistance, farads = shunt(self._real("frequency"), self._complex(f"v({S2O})"))
            levels.append(share * threshold)
            capacitance.append(farads)
        tau_s2o = resistance * farads
        self.spice.command("alter is2o acmag=0")

        # current into s2o with s2o held
        self.spice.command("alter rhold 1")
        low, high, step = GRID_PRE
        self.spice.command(f"dc vhold 0 {vdd:.9g} {GRID_S2O_STEP:.9g} "
                           f"vpre {level + low:.9g} {level + high:.9g} {step:.9g}")
        held, charge = self.spice.vector("v(hold)"), self.spice.vector("i(vhold)")
        inner = int(np.argmax(np.diff(held) < 0)) + 1
        if inner < 2 or held.size % inner:
            raise SpiceError("the s2o current sweep has a ragged grid")
        grid_s2o = held[:inner]
        charge = charge.reshape(-1, inner)
        grid_pre = self.spice.vector("v(pre)")[::inner] - level

        # output delay against s2o's slope, from s2o driven through its threshold towards vdd
        self.spice.command(f"alter vpre dc={level:.9g}")
        delays = []
        start = threshold - SLEW_SPAN
        for slew in SLEWS:
            points = [0, start, 1e-9, start, 1e-9 + (vdd - start) / slew, vdd]
            self.spice.command(f"alter vhold pwl = [ {' '.join(f'{value:.9g}' for value in points)} ]")
            length = 1e-9 + SLEW_SPAN / slew + OUTPUT_WAIT
            self.spice.command(f"tran {length / 1000:.4g} {length:.4g}")
            delays.append(crossing_delays(self._real("time"), self.spice.vector("v(hold)"),
                                          self.spice.vector("v(out)"), threshold, vdd / 2))

        stage = {"load_pre": load_pre[order], "load_current": load_current, "grid_pre": grid_pre,
                 "grid_s2o": grid_s2o, "charge": charge, "threshold": threshold, "c2_s2o": np.array(levels),
                 "c2": np.array(capacitance), "slew": np.array(SLEWS), "output_delay": np.array(delays),
                 "tau_s2o": tau_s2o}
        return level, stage

    def held_core(self, level, coarse=0.03, fine=5e-4):
        """rt_core with pre held at the stage-2 trip level by a source and stage 2 still on it.

        i(vpre) is the current that the core and the clamps push into pre. It balances at the systematic
        offset, its slope against inp - inn there is gm1, and its change per count is two DAC units as
        they reach pre through the folded cascode, which is the unit current that sets the step.
        """
        self.load("* rt_core with pre held", ["vsweep inps 0 dc 0 ac 1", f"vpre pre 0 dc {level:.9g}", *CORE, *STAGE2])
        self.sweep("vsweep", -coarse, coarse, 1e-3)
        guess = rising_crossing(self._differential(), self.spice.vector("i(vpre)"), 0.0)
        self.sweep("vsweep", guess - fine, guess + fine, fine / 20)
        vos_systematic, gm1 = balance(self._differential(), self.spice.vector("i(vpre)"))

        self.spice.command(f"alter vsweep dc={vos_systematic:.9g}")
        self.sweep("vcount", 0, 63, 63)
        i0 = unit_current(self.spice.vector("v(count)"), self.spice.vector("i(vpre)"))

        # the core's own lag, from its current into the held pre
        self.spice.command(AC_SWEEP)
        tau_core = group_delay(self._real("frequency"), self._complex("i(vpre)") / self._complex("v(inp) - v(inn)"))
        return vos_systematic, gm1, i0, tau_core

    def operating_point(self, level, vos_systematic):
        """gm and drain current of the devices that set the mismatch ratios, at the held core's balance.

        The extracted core renumbers its devices, so the schematic cells are loaded under names of their own
        (op_rt_core and its blocks) for this one operating point, with the same bias and corner.
        """
        cells = [SCHEMATIC_NAMES.sub(r"op_rt_\1", (ROOT / name).read_text()) for name in SCHEMATIC]
        core = [line.replace(" rt_core", " op_rt_core") if line.startswith("xcore ") else line for line in CORE]
        self.load("* rt_core schematic at the held balance",
                  [*cells, f"vsweep inps 0 dc {vos_systematic:.9g}", f"vpre pre 0 dc {level:.9g}", *core, *STAGE2])
        self.spice.command("op")
        points = {}
        for name, path in OPERATING_POINT.items():
            kind = "sg13_hv_pmos" if name == "input pair" else (
                "sg13_lv_pmos" if name == "load mirror" else "sg13_lv_nmos")
            device = f"@n.xcore.{path}.n{kind}"
            self.spice.command(f"let opgm = {device}[gm]")
            self.spice.command(f"let opids = {device}[ids]")
            points[name] = (self.spice.value("opgm"), self.spice.value("opids"))
        return points

    def noise(self, vos_systematic):
        """.noise at the trip with pre as the output node, source resistors noiseless."""
        self.load("* rintrim noise at the trip", [f"vsweep inps 0 dc {vos_systematic:.9g} ac 1", *CORE, *STAGE2])
        self.spice.command("noise v(pre) vsweep dec 20 10k 1g")
        plot = self._spectrum_plot()
        frequency = self.spice.vector(f"{plot}.frequency")
        output = self.spice.vector(f"{plot}.onoise_spectrum")
        referred = self.spice.vector(f"{plot}.inoise_spectrum")
        figures = decision_noise(frequency, output, referred), band_noise(frequency, referred, 10e3, 10e6)

        # gain and lag from the input to the free pre
        self.spice.command(AC_SWEEP)
        frequency = self._real("frequency")
        response = self._complex("v(pre)") / self._complex("v(inp) - v(inn)")
        return *figures, dc_gain(frequency, response), group_delay(frequency, response)

    def _real(self, name):
        self.spice.command(f"let probe_real = real({name})")
        return self.spice.vector("probe_real")

    def _complex(self, name):
        self.spice.command(f"let probe_imag = imag({name})")
        return self._real(name) + 1j * self.spice.vector("probe_imag")

    def _differential(self):
        return self.spice.vector("v(inp)") - self.spice.vector("v(inn)")

    def _spectrum_plot(self):
        found = [SPECTRUM.match(line.strip()) for line in self.spice.command("setplot")]
        names = [match.group(1) for match in found if match]
        if not names:
            raise SpiceError("noise wrote no spectrum")
        return max(names, key=lambda name: int(name.removeprefix("noise")))


def main():
    run = corner()
    macro = Macro(run, drive="direct")
    transistors, _, _ = measured_offsets(macro, run["folder"])

    blocks = Blocks(run, macro.spice)
    level, stage = blocks.stage2()
    vos_systematic, gm1, i0, tau_core = blocks.held_core(level)
    points = blocks.operating_point(level, vos_systematic)
    devices, unit_gm_over_current = from_operating_point(points)
    noise_rms, band_rms, pre_gain, pre_lag = blocks.noise(vos_systematic)
    parameters = Parameters(temp=run["temp"], i0=i0, gm1=gm1, vos_systematic=vos_systematic, stage2_level=level,
                            noise_rms=noise_rms)
    write_parameters(parameters, run["folder"] / "model_parameters.json")

    # model against transistors
    nominal = offsets(parameters)
    np.savetxt(run["folder"] / "model_codes.csv",
               np.column_stack([np.arange(-32, 32), transistors * 1e3, nominal * 1e3]),
               delimiter=",", header="code,transistors_mv,model_mv", comments="", fmt=["%d", "%.6f", "%.6f"])
    deviation = deviations(nominal, transistors) * 1e3
    for value in deviation:
        report("error_mv", abs(value))
    for value in deviation:
        report("deviation_mv", value)

    # trim population, with the mismatch ratios of this corner's operating point
    unit = unit_sigma(gm_over_current=unit_gm_over_current)
    offset = offset_sigma(devices)
    population = Population(PARTS, POPULATION_SEED, unit, offset)
    table = population.offsets(parameters)
    counts, left = centred_search(population.offsets(parameters, centre=True), table, noise_rms, seed=NOISE_SEED)
    plain = search(table, noise_rms, seed=NOISE_SEED)

    report("i0_na", i0 * 1e9)
    report("gm1_us", gm1 * 1e6)
    report("step_mv", parameters.step * 1e3)
    report("vos0_mv", vos_systematic * 1e3)
    report("stage2_level_v", level)
    report("noise_uvrms", noise_rms * 1e6)
    report("noise_band_uvrms", band_rms * 1e6)
    report("vos0_sigma_mv", float(np.std(table[:, 32])) * 1e3)
    report("unit_sigma_pct", unit * 100)
    for name, device in devices.items():
        label = name.replace(" ", "_")
        report(f"{label}_gm_ratio", device["gm_ratio"])
        report(f"{label}_current_ratio_mv", device["current_ratio"] * 1e3)
    report("unit_gm_over_current", unit_gm_over_current)

    # delay on an input ramp
    ramp = Ramp(gm1=gm1, tau_core=tau_core, r_pre=pre_gain / gm1, tau_pre=pre_lag - tau_core, **stage)
    delays = {slope: ramp.delay(slope) for slope in SLOPES}
    write_ramp(ramp, run["folder"] / "model_ramp.json", run["temp"], delays)
    for slope, delay in delays.items():
        report(f"ramp_delay_{slope / 1e3:g}".replace(".", "p") + "_ns", delay * 1e9)
    report("ramp_linear_ns", ramp.linear_delay * 1e9)
    report("ramp_pre_gain", ramp.gain)
    report("ramp_tau_core_ns", tau_core * 1e9)
    report("ramp_tau_pre_ns", ramp.tau_pre * 1e9)
    report("ramp_c_pre_ff", ramp.c_pre * 1e15)
    report("ramp_tau_s2o_ns", ramp.tau_s2o * 1e9)
    report("ramp_s2o_threshold_v", ramp.threshold)
    report("yield_pct", trim_yield(table, counts))
    report("yield_uncentred_pct", trim_yield(table, plain))

    # centred residual tail of today's segments, then of the two carry repairs on the same draw
    tail(table[np.arange(PARTS), plain], "uncentred_")
    tail(left, "")
    options = {"units2x_": Population(PARTS, POPULATION_SEED, unit_sigma(UNIT_AREA * 2, unit_gm_over_current), offset),
               "thermometer_": Population(PARTS, POPULATION_SEED, unit, offset, dac=THERMOMETER)}
    for prefix, option in options.items():
        _, option_left = centred_search(option.offsets(parameters, centre=True), option.offsets(parameters),
                                        noise_rms, seed=NOISE_SEED)
        tail(option_left, prefix)


def tail(left, prefix):
    """|residual| percentiles, shares above 0.4 and 0.5 mV, and the 95th percentile of the worst of 30."""
    figures = residual_tail(left)
    for name in ("p50", "p99", "p99.99"):
        report(f"{prefix}residual_{name.replace('.', '_')}_mv", figures[name] * 1e3)
    report(f"{prefix}residual_above_0p4mv_pct", figures["above_0.0004"])
    report(f"{prefix}residual_above_0p5mv_pct", figures["above_0.0005"])
    report(f"{prefix}residual_worst_of_30_p95_mv", figures["worst_of_30_p95"] * 1e3)


if __name__ == "__main__":
    main()
