import math

import pytest

from rtbench.macro import corner, report
from rtbench.measure import MeasureError


def test_report_prints_name_and_value(capsys):
    report("residual_mv", 0.125)
    assert capsys.readouterr().out == "residual_mv = 0.125\n"


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_report_refuses_a_value_that_is_not_finite(bad, capsys):
    with pytest.raises(MeasureError):
        report("residual_mv", bad)
    assert capsys.readouterr().out == ""


def test_bench_outside_signoff_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        corner()
