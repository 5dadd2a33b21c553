"""Writes NAME.log, the output of ngspice's op on each NAME.sp here, for the tests of the analysis rule.

op_macro_gmin_notes.log is not made here: it is one operating point of the whole macro, cut from the
ngspice log of a trim bench run at tt on the schematic.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "bench"))

from rtbench.ngspice import Ngspice  # noqa: E402

for deck in sorted(HERE.glob("op_*.sp")):
    spice = Ngspice()
    spice.circuit(deck.read_text())
    start = len(spice.lines)
    spice._library.ngSpice_Command(b"op")
    deck.with_suffix(".log").write_text("\n".join(spice.lines[start:]) + "\n")
