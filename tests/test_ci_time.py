import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / ".ci"))

from cpu_time import cpu_time  # noqa: E402


def test_shell_and_children_add_up():
    user, system = cpu_time("0m1.500s 0m0.250s\n61m2.000s 1m0.500s\n")
    assert user == pytest.approx(3663.5)
    assert system == pytest.approx(60.75)


def test_user_and_system_are_not_swapped():
    user, system = cpu_time("0m0.000s 0m9.000s\n2m0.000s 0m1.000s")
    assert (user, system) == (pytest.approx(120.0), pytest.approx(10.0))


@pytest.mark.parametrize("text", ["", "0m1.5s 0m0.2s", "0m1.5s 0m0.2s\n1.5 0.2", "0m1.5s\n0m2.0s", "garbled\ntext"])
def test_missing_or_garbled_times_fail(text):
    with pytest.raises(ValueError):
        cpu_time(text)
