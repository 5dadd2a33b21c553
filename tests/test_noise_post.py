import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
POST = ROOT / "bench/noise_post.py"

BOLTZMANN = 1.380649e-23


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "vn_uvrms"
    return float(value)


def test_resistor_behind_a_pole_integrates_to_its_white_noise(tmp_path):
    # the 10 kOhm resistor's own density at 27 C over 10 kHz to 10 MHz; ngspice's inoise_total gives 43.1 uV here
    (tmp_path / "noise_spectrum.txt").write_text((CASES / "noise_rc_spectrum.txt").read_text())
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (10e6 - 10e3)) * 1e6
    assert figure(run_post(tmp_path)) == pytest.approx(expected, rel=2e-3)


def test_density_doubled_doubles_the_figure(tmp_path):
    frequency = np.logspace(4, 7, 61)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, np.full(61, 10e-9)]))
    single = figure(run_post(tmp_path))
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, np.full(61, 20e-9)]))
    assert figure(run_post(tmp_path)) == pytest.approx(2 * single, rel=1e-5)
    assert single == pytest.approx(10e-9 * math.sqrt(10e6 - 10e3) * 1e6, rel=1e-5)


def test_flicker_noise_has_its_log_integral(tmp_path):
    frequency = np.logspace(4, 7, 61)
    density = 1e-6 / np.sqrt(frequency)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, density]))
    expected = 1e-6 * math.sqrt(math.log(1e3)) * 1e6
    assert figure(run_post(tmp_path)) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("text", ["", "1e4 1e-8\n", "1e4 1e-8 3\n2e4 1e-8 3\n3e4 1e-8 3\n", "1e4 x\n2e4 1e-8\n3e4 1e-8\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    (tmp_path / "noise_spectrum.txt").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vn_uvrms" not in result.stdout


def test_missing_spectrum_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "vn_uvrms" not in result.stdout


def test_band_outside_the_sweep_fails(tmp_path):
    frequency = np.logspace(4, 6, 41)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, np.full(41, 10e-9)]))
    result = run_post(tmp_path)
    assert result.returncode != 0
