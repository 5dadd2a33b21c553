import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from rtbench.macro import Macro, corner, report
from rtbench.measure import CODES, count_of_code, steps, trim_range

NEXT_SPAN = 40e-6
NEXT_POINTS = 40


def main():
    run = corner()
    macro = Macro(run)
    offsets = []
    for code in CODES:
        macro.set_count(count_of_code(code))
        if len(offsets) < 2:
            offsets.append(macro.trip())
        else:
            guess = 2 * offsets[-1] - offsets[-2]
            offsets.append(macro.trip(guess, NEXT_SPAN, NEXT_POINTS))
    offsets = np.array(offsets)

    np.savetxt(run["folder"] / "codes.csv", np.column_stack([list(CODES), offsets * 1e3]),
               delimiter=",", header="code,trip_mv", comments="", fmt=["%d", "%.6f"])
    for value in steps(offsets) * 1e3:
        report("step_mv", value)
    for value in trim_range(offsets):
        report("range_mv", value * 1e3)
    report("untrimmed_mv", offsets[32] * 1e3)


if __name__ == "__main__":
    main()
