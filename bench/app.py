import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rtbench.macro import ROOT, Macro, corner, report
from rtbench.measure import MeasureError, code_of_count
from rtbench.power import early, last_opening, ramp_delay, value_at

ROOM = 27.0
# trip advance in counts for 1 A/us, applied at every slope
ADVANCE = 3
# inductance for each down-slope, 1.0 V across it
SLOPES = {"0p25a": 4e-6, "1a": 1e-6, "4a": 0.25e-6}

INPUT = 3.3
OUTPUT = 1.0
PEAK = 1.0
SWITCH = 0.05
DEAD = 2e-9
EDGE = 1e-9
START = 100e-9
IDLE = 200e-9
CONTROL_DELAY = 5e-9
CYCLES = 2
# a step a count, for the first guess at an advanced trip
STEP = 0.35e-3
MAX_STEP = 10e-9

SOURCE = f".include {ROOT / 'bench/dcm_buck.spice'}\nxstage ramp out dcm_buck"
SAVED = "time v(inp) v(inn) v(out) v(xstage.lowgate) l.xstage.lbuck#branch"


def timing(inductance):
    """High-side on time for the peak, the cycle period, and the low side's window start and width.

    Both ramps take each switch's drop at half the peak. The window runs to a quarter past the nominal
    down-ramp, and the cycle ends IDLE later, by when the snubber has damped the ringing after the opening.
    """
    high = inductance * PEAK / (INPUT - OUTPUT - PEAK * SWITCH / 2)
    down = inductance * PEAK / (OUTPUT + PEAK * SWITCH / 2)
    period = high + 1.25 * down + IDLE
    return high, period, START + high + DEAD, period - high - 2 * DEAD - EDGE


def switching(macro, inductance, trip):
    """Current at the last opening in mA, and the delay on the ramp in ns.

    The last cycle is settled: in DCM the inductor current is back at zero and the ringing has died before
    every cycle starts, the output is a stiff source, and the comparator enters the last cycle from the
    previous one's opening and idle hold rather than from the operating point.
    """
    high, period, window, width = timing(inductance)
    # the controller's digital nodes keep the previous run's event times, and a second transient on the same
    # circuit leaves the low side off, so the circuit is loaded again (with vsweep back at 0 V) before every run
    macro.settle()
    spice = macro.spice
    spice.command(f"alter @l.xstage.lbuck[inductance]={inductance:.9g}")
    spice.command(f"alter @v.xstage.vhigh[pulse]=[ 0 1 {START:.9g} {EDGE:.9g} {EDGE:.9g} {high - EDGE:.9g} "
                  f"{period:.9g} ]")
    spice.command(f"alter @v.xstage.vwindow[pulse]=[ 0 1 {window:.9g} {EDGE:.9g} {EDGE:.9g} {width:.9g} "
                  f"{period:.9g} ]")
    spice.command(f"save {SAVED}")
    try:
        spice.command(f"tran 1n {START + CYCLES * period:.9g} 0 {MAX_STEP:.9g}")
        time = spice.vector("time")
        differential = spice.vector("v(inp)") - spice.vector("v(inn)")
        out = spice.vector("v(out)")
        gate = spice.vector("v(xstage.lowgate)")
        current = spice.vector("l.xstage.lbuck#branch")
    finally:
        spice.command("delete all")
        spice.command("destroy all")

    turn_on, opening = last_opening(time, gate, CYCLES)
    edge, delay = ramp_delay(time, differential, out, trip, macro.vdd / 2, turn_on, opening)
    if abs(opening - edge - CONTROL_DELAY) > 0.5e-9:
        raise MeasureError(f"the low side opened {(opening - edge) * 1e9:.3g} ns after out rose, not "
                           f"{CONTROL_DELAY * 1e9:g} ns: out was already high when the blanking ended")
    return value_at(time, current, opening) * 1e3, delay * 1e9


def main():
    parser = argparse.ArgumentParser(description="rintrim in a DCM buck power stage")
    parser.add_argument("--advance", type=int, nargs="+", metavar="K",
                        help="trip advances to run, each printed with a _kK suffix (default: 0 and the bench's own)")
    arguments = parser.parse_args()
    if arguments.advance is None:
        advances = {"_k0": 0, "": ADVANCE}
    else:
        if any(not 0 <= k <= 15 for k in arguments.advance):
            raise SystemExit("an advance is 0 to 15")
        advances = {f"_k{k}": k for k in arguments.advance}

    run = corner()
    macro = Macro(run, source=SOURCE)
    macro.set_temperature(ROOM)
    trimmed = macro.trim()
    macro.set_temperature(run["temp"])
    report("code", code_of_count(trimmed))

    # every trip is found before the first transient, whose controller leaves stale events behind
    counts = {suffix: min(63, trimmed + advance) for suffix, advance in advances.items()}
    trips = {}
    guess = 0.0
    for suffix, count in counts.items():
        macro.set_count(count)
        trips[suffix] = macro.trip(guess=guess - (count - trimmed) * STEP)
        if count == trimmed:
            guess = trips[suffix]

    for suffix, count in counts.items():
        macro.set_count(count)
        report(f"advance{suffix}", count - trimmed)
        report(f"trip{suffix}_mv", trips[suffix] * 1e3)
        for slope, inductance in SLOPES.items():
            current, delay = switching(macro, inductance, trips[suffix])
            report(f"opening_{slope}{suffix}_ma", current)
            report(f"early_{slope}{suffix}_ma", early(current))
            report(f"delay_{slope}{suffix}_ns", delay)


if __name__ == "__main__":
    main()
