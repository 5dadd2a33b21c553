import math
from pathlib import Path

import pytest

from rtbench.ngspice import Ngspice, SpiceError, analysis_fault

BOLTZMANN = 1.380649e-23


def test_divider_value():
    spice = Ngspice()
    spice.circuit("* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k")
    spice.command("op")
    assert spice.value("v(b)") == pytest.approx(0.9)
    spice.command("alter v1 dc=2.4")
    spice.command("op")
    assert spice.value("v(b)") == pytest.approx(1.8)


def test_garbled_deck_fails():
    spice = Ngspice()
    with pytest.raises(SpiceError):
        spice.circuit("* garbled\nv1 a 0 1.2\nxbad a b nosuchcell")
        spice.command("op")


def test_missing_vector_fails():
    spice = Ngspice()
    spice.circuit("* divider\nv1 a 0 1.2\nr1 a 0 1k")
    spice.command("op")
    with pytest.raises(SpiceError):
        spice.vector("v(nowhere)")


def test_node_voltages_of_an_operating_point():
    spice = Ngspice()
    spice.circuit("* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k")
    spice.command("op")
    voltages = spice.node_voltages()
    assert set(voltages) == {"a", "b"}
    assert voltages["b"] == pytest.approx(0.9)
    assert voltages["a"] == pytest.approx(1.2)
    spice.command("dc v1 0 1 0.5")
    with pytest.raises(SpiceError):
        spice.node_voltages()


def test_reload_keeps_a_seeded_draw():
    """The command benches reload their circuit with nodesets: the seed must give the same draw again."""
    text = "* seeded draw\n.option seed=5\n.param rdraw = agauss(1k, 100, 1)\nv1 a 0 1\nr1 a b 1k\nr2 b 0 {rdraw}"
    spice = Ngspice()
    levels = []
    for deck in (text, text + "\n.nodeset v(b)=0.3", text.replace("seed=5", "seed=6")):
        spice.circuit(deck)
        spice.command("op")
        levels.append(spice.value("v(b)"))
    assert levels[1] == levels[0]
    assert levels[2] != pytest.approx(levels[0], abs=1e-6)
    assert levels[0] != pytest.approx(0.5, abs=1e-6)


def test_input_noise_leaves_the_source_resistor_out():
    """The noise bench's method on a known case: only the 1 MOhm shunt's noise reaches the input."""
    spice = Ngspice()
    spice.circuit("* noise\nvsweep inps 0 dc 0 ac 1\nrinp inps inp 2k noisy=0\nrshunt inp 0 1meg\n"
                  "egain pre 0 inp 0 -100")
    spice.command("noise v(pre) vsweep dec 20 10k 10meg")
    parallel = 2e3 * 1e6 / (2e3 + 1e6)
    at_input = math.sqrt(4 * BOLTZMANN * 300.15 / 1e6 * (1e7 - 1e4)) * parallel
    referred = at_input / (1e6 / (1e6 + 2e3))
    assert spice.value("inoise_total") == pytest.approx(referred, rel=0.02)


CASES = Path(__file__).resolve().parent / "cases"


def case_lines(name):
    return (CASES / name).read_text().splitlines()


def test_stepping_notes_that_end_in_data_pass():
    assert analysis_fault(case_lines("op_macro_gmin_notes.log")) is None
    assert analysis_fault(case_lines("op_converged_after_stepping_failures.log")) is None


def test_aborted_operating_point_fails():
    fault = analysis_fault(case_lines("op_aborted.log"))
    assert fault and "aborted" in fault


def test_stepping_failure_as_last_word_fails():
    converged = case_lines("op_converged_after_stepping_failures.log")
    cut = [line for line in converged if "Data Rows" not in line and "Transient op" not in line]
    assert "unconverged" in analysis_fault(cut)
    assert analysis_fault(["No. of Data Rows : 1", "Warning: source stepping failed"])


def test_analysis_without_data_fails():
    assert analysis_fault(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]) == "wrote no data"
    assert analysis_fault(["No. of Data Rows : 0"]) == "wrote no data"
    assert analysis_fault([]) == "wrote no data"


def test_session_passes_a_converged_operating_point_after_stepping_failures():
    spice = Ngspice()
    spice.circuit((CASES / "op_converged_after_stepping_failures.sp").read_text())
    spice.command("op")
    assert spice.value("v(a)") == pytest.approx(1.0)


def test_session_refuses_an_aborted_operating_point():
    spice = Ngspice()
    spice.circuit((CASES / "op_aborted.sp").read_text())
    with pytest.raises(SpiceError):
        spice.command("op")
