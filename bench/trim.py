import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rtbench.macro import Macro, corner, report
from rtbench.measure import code_of_count

LIMIT_MV = 0.6
# the trimmed trip lies within about a step (0.32 mV) of 0 V, so the search starts with a narrow sweep
NEAR = 3e-4


def main():
    macro = Macro(corner())
    count = macro.trim()
    offset_mv = macro.trip(span=NEAR) * 1e3

    report("residual_mv", abs(offset_mv))
    report("within_0p6mv", 1.0 if abs(offset_mv) <= LIMIT_MV else 0.0)
    report("code", code_of_count(count))
    report("offset_mv", offset_mv)


if __name__ == "__main__":
    main()
