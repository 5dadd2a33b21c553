import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rtbench.macro import Macro, corner, report
from rtbench.measure import code_of_count

ROOM = 27.0
ENDS = {"cold": -40.0, "hot": 125.0}


def main():
    macro = Macro(corner())
    macro.set_temperature(ROOM)
    count = macro.trim()
    room = macro.trip()
    report("code", code_of_count(count))
    report("offset_27c_mv", room * 1e3)

    for name, temp in ENDS.items():
        macro.set_temperature(temp)
        change_mv = (macro.trip(guess=room) - room) * 1e3
        report("drift_mv", abs(change_mv))
        report(f"drift_{name}_mv", change_mv)


if __name__ == "__main__":
    main()
