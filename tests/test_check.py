import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

from model.check import STUCK_HIGH, STUCK_LOW, TEMPS, Window, check, fuse_pairs, one_sided, read_folder
from model.parameters import ModelError

STEP = 0.3e-3


def linear_part(found, parts=1):
    """Centred offsets of parts whose trip lies mid-step above count found."""
    counts = np.arange(64)
    return np.tile((found - counts + 0.5) * STEP, (parts, 1))


def test_window_grows_with_the_code():
    window = Window(3, 3)
    assert list(window(np.array([32, 31, 40, 0, 63]))) == [3, 3, 6, 15, 14]
    assert list(Window(8)(np.array([0, 32, 63]))) == [8, 8, 8]


@pytest.mark.parametrize("window", [Window(4), Window(3, 3)])
def test_check_passes_within_the_window_and_fails_beyond(window):
    found = 30
    for fuse in range(64):
        failed = check(linear_part(found), np.array([fuse]), window)[0]
        assert failed == (abs(fuse - found) > window(np.array([fuse]))[0]), fuse


def test_side_outside_the_range_is_skipped():
    stuck_high = np.full((2, 64), -1.0)
    failed = check(stuck_high, np.array([2, 20]), Window(4))
    assert list(failed) == [False, True]
    stuck_low = np.full((2, 64), 1.0)
    failed = check(stuck_low, np.array([61, 40]), Window(4))
    assert list(failed) == [False, True]


def test_noise_flips_decisions_near_the_trip_only():
    table = linear_part(30, parts=2000)
    near = check(table, np.full(2000, 30), Window(0), noise_rms=0.5 * STEP, seed=1)
    far = check(table, np.full(2000, 30), Window(6), noise_rms=0.5 * STEP, seed=1)
    assert 0.05 < near.mean() < 0.6
    assert not far.any()


def test_check_refuses_bad_input():
    with pytest.raises(ModelError):
        check(np.zeros((2, 63)), np.array([1, 2]), Window(4))
    with pytest.raises(ModelError):
        check(np.zeros((1, 64)), np.array([64]), Window(4))
    with pytest.raises(ModelError):
        check(np.zeros((1, 64)), np.array([3]), Window(4), noise_rms=1e-4)


def test_one_sided_counts():
    only_high, only_low = one_sided(Window(3, 3))
    assert list(only_high) == list(range(0, 11))
    assert list(only_low) == list(range(53, 64))
    only_high, only_low = one_sided(Window(0))
    assert list(only_high) == [] and list(only_low) == [63]


def test_stuck_out_passes_on_the_decided_side_alone():
    window = Window(3, 3)
    counts = np.array([8, 55])
    assert list(check(np.full((2, 64), STUCK_HIGH), counts, window)) == [False, True]
    assert list(check(np.full((2, 64), STUCK_LOW), counts, window)) == [True, False]


def test_fuse_pairs_cover_every_double_error():
    masks = fuse_pairs()
    assert len(masks) == 21 and len(set(masks)) == 21
    assert sorted(bin(mask).count("1") for mask in masks) == [1] * 6 + [2] * 15


def write_run(folder, temp, **changes):
    run = folder / "spec/model" / f"tt_temp_{temp:g}"
    run.mkdir(parents=True)
    values = {"temp": temp, "i0": 2.5e-8, "gm1": 2e-4, "vos_systematic": 0.0, "stage2_level": 0.75,
              "noise_rms": 5e-5} | changes
    (run / "model_parameters.json").write_text(json.dumps(values))


def test_folder_needs_all_three_temperatures(tmp_path):
    for temp in TEMPS[:2]:
        write_run(tmp_path, temp)
    with pytest.raises(ModelError):
        read_folder(tmp_path)
    write_run(tmp_path, TEMPS[2])
    assert sorted(read_folder(tmp_path)) == sorted(TEMPS)


def test_garbled_parameters_fail(tmp_path):
    for temp in TEMPS:
        write_run(tmp_path, temp, i0="fast" if temp == TEMPS[1] else 2.5e-8)
    with pytest.raises(ModelError):
        read_folder(tmp_path)
