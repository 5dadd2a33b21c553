import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pytest

from record import RecordError, collect, figures, summary


def write_sample(folder, bench, name, text):
    sample = folder / "spec" / bench / name
    sample.mkdir(parents=True)
    (sample / "command.log").write_text(text)


def codes_log(step, untrimmed, dip=None):
    steps = [step] * 63
    if dip is not None:
        steps[20] = dip
    lines = [f"step_mv = {value}" for value in steps]
    lines += [f"range_mv = {32 * step}", f"range_mv = {31 * step}", f"untrimmed_mv = {untrimmed}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(0.12, 0.45), (0.45, 0.12)])
def test_trim_worst_residual_in_both_orders(tmp_path, order):
    for index, residual in enumerate(order):
        write_sample(tmp_path, "trim", f"tt_sample_{index + 1}", f"residual_mv = {residual}\ncode = 3\n")
    passed, failed = collect(tmp_path, "trim")
    rows = dict(summary("trim", passed, failed))
    assert failed == []
    assert rows["worst residual (mV)"] == pytest.approx(0.45)
    assert rows["runs trimmed to 0.5 mV or less"] == 2


def test_trim_counts_failed_and_garbled_runs(tmp_path):
    write_sample(tmp_path, "trim", "tt_sample_1", "residual_mv = 0.7\n")
    write_sample(tmp_path, "trim", "tt_sample_2", "Error: simulation aborted\n")
    write_sample(tmp_path, "trim", "tt_sample_3", "residual_mv = 0.2.1\n")
    (tmp_path / "spec" / "trim" / "tt_sample_4").mkdir()
    passed, failed = collect(tmp_path, "trim")
    rows = dict(summary("trim", passed, failed))
    assert rows["runs"] == 4 and rows["failed runs"] == 3
    assert failed == ["tt_sample_2", "tt_sample_3", "tt_sample_4"]
    assert rows["runs trimmed to 0.6 mV or less"] == 0


def test_codes_extremes_and_reversal(tmp_path):
    write_sample(tmp_path, "codes", "tt_sample_1", codes_log(0.32, 1.0))
    write_sample(tmp_path, "codes", "tt_sample_2", codes_log(0.30, -1.0, dip=-0.05))
    passed, failed = collect(tmp_path, "codes")
    rows = dict(summary("codes", passed, failed))
    assert rows["smallest step (mV)"] == pytest.approx(-0.05)
    assert rows["largest step (mV)"] == pytest.approx(0.32)
    assert rows["runs with a step at or below 0"] == 1
    assert rows["smallest range (mV)"] == pytest.approx(31 * 0.30)
    assert rows["untrimmed offset sigma (mV)"] == pytest.approx(2 ** 0.5)


def test_missing_runs_and_short_tables_fail(tmp_path):
    with pytest.raises(RecordError):
        collect(tmp_path, "trim")
    with pytest.raises(RecordError):
        collect(tmp_path, "delay")
    write_sample(tmp_path, "codes", "tt_sample_1", "step_mv = 0.3\nrange_mv = 9\nuntrimmed_mv = 0.1\n")
    passed, failed = collect(tmp_path, "codes")
    with pytest.raises(RecordError):
        summary("codes", passed, failed)


def test_figure_lines():
    assert figures("step_mv = 0.3\nstep_mv = 0.31\nnote: x\n") == {"step_mv": [0.3, 0.31]}
    with pytest.raises(RecordError):
        figures("step_mv = nan\n")
