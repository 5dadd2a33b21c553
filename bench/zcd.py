import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rtbench.macro import Macro, corner, report
from rtbench.measure import code_of_count, ramp_trips, trip_and_lag

SWING = 1e-3
SETTLE = 5e-6
SLOW = 5.0
FAST = 1e3


def ramp():
    """Up and down between -1 mV and +1 mV, first at 5 mV per ms, then at 1 mV per us."""
    points, time = [(0.0, -SWING)], SETTLE
    windows = []
    for rate in (SLOW, FAST):
        start = time
        points.append((time, -SWING))
        time += 2 * SWING / rate
        points.append((time, SWING))
        time += 2 * SWING / rate
        points.append((time, -SWING))
        windows.append((start, time))
        time += SETTLE
        points.append((time, -SWING))
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")", windows, time


def main():
    stimulus, windows, stop = ramp()
    macro = Macro(corner(), ramp=stimulus)
    count = macro.trim()
    report("code", code_of_count(count))

    macro.spice.command("alter vsweep dc=0")
    macro.spice.command(f"tran 10n {stop:.9g} 0 200n")
    time = macro.spice.vector("time")
    differential = macro.spice.vector("v(inp)") - macro.spice.vector("v(inn)")
    out = macro.spice.vector("v(out)")

    (slow_start, slow_end), (fast_start, fast_end) = windows
    trip, lag = trip_and_lag(*ramp_trips(time, differential, out, macro.vdd / 2, slow_start, slow_end))
    _, fast_lag = trip_and_lag(*ramp_trips(time, differential, out, macro.vdd / 2, fast_start, fast_end))
    report("trip_mv", trip * 1e3)
    report("lag_mv", lag * 1e3)
    report("fast_lag_mv", fast_lag * 1e3)


if __name__ == "__main__":
    main()
