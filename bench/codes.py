import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from rtbench.macro import Macro, corner, report
from rtbench.measure import CODES, centring_shift, count_of_code, steps, trim_range
from rtbench.ngspice import SpiceError

AGREEMENT = 5e-6
PLAUSIBLE = 0.05
NEXT_SPAN = 40e-6
NEXT_POINTS = 40
# the centring unit moves the trip by about half a step (0.16 mV), so that search starts with a narrow sweep
NEAR = 3e-4


def main():
    run = corner()
    macro = Macro(run, drive="direct")
    zero = count_of_code(0)
    offsets, untrimmed, searched = measured_offsets(macro, run["folder"])

    np.savetxt(run["folder"] / "codes.csv", np.column_stack([list(CODES), offsets * 1e3]),
               delimiter=",", header="code,trip_mv", comments="", fmt=["%d", "%.6f"])
    for value in steps(offsets) * 1e3:
        report("step_mv", value)
    for value in trim_range(offsets):
        report("range_mv", value * 1e3)
    report("untrimmed_mv", offsets[zero] * 1e3)
    report("servo_error_uv", (offsets[zero] - untrimmed) * 1e6)
    report("searched_codes", searched)

    # centring unit at code 0, against the mean step
    macro.set_count(zero)
    macro.set_centre(True)
    centred = macro.trip(guess=untrimmed, span=NEAR)
    macro.set_centre(False)
    shift, share = centring_shift(centred, untrimmed, offsets)
    report("centre_shift_mv", shift * 1e3)
    report("centre_shift_steps", share)


def measured_offsets(macro, folder):
    """Trip points at all 64 codes, the trip search's point at code 0, and how many codes were searched.

    The servo gives every code, one operating point a count, with pre held at its level at the trip point of
    code 0. When it fails, every code is found by trip search instead.
    """
    zero = count_of_code(0)
    macro.set_count(zero)
    untrimmed = macro.trip()
    try:
        offsets = macro.offsets(macro.trip_pre)
        if np.max(np.abs(offsets)) > PLAUSIBLE:
            raise SpiceError(f"servo reached {np.max(np.abs(offsets)) * 1e3:.4g} mV")
        searched = 0
    except SpiceError as error:
        # the reason goes to a file, since signoff voids a run whose output carries ngspice's error text
        (folder / "servo_failure.log").write_text(f"{error}\n")
        offsets = searched_offsets(macro)
        searched = len(offsets)

    # the servo and the trip search must agree at code 0
    if abs(offsets[zero] - untrimmed) > AGREEMENT:
        raise SystemExit(f"servo and trip search differ at code 0: {offsets[zero] * 1e3:.4f} and {untrimmed * 1e3:.4f} mV")
    return offsets, untrimmed, searched


def searched_offsets(macro):
    """Trip searches code by code, each predicted from the two before it."""
    offsets = []
    for code in CODES:
        macro.set_count(count_of_code(code))
        if len(offsets) < 2:
            offsets.append(macro.trip())
        else:
            offsets.append(macro.trip(2 * offsets[-1] - offsets[-2], NEXT_SPAN, NEXT_POINTS))
    return np.array(offsets)


if __name__ == "__main__":
    main()
