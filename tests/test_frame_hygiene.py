import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

from frame_hygiene import FRAMES, excursion, frame_excursions  # noqa: E402
from frames import WaveformError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def flat(stop=110e-9, step=0.01e-9):
    time = np.arange(0, stop, step)
    return time, np.zeros_like(time)


def bump(time, value, centre, height, width=0.2e-9):
    value[np.abs(time - centre) < width / 2] += height


# KNOWN ANSWERS
def test_bump_inside_the_window_is_found_with_its_size():
    time, value = flat()
    bump(time, value, 65e-9 + 3e-9, 2e-3)
    assert excursion(time, value, 66e-9, 70e-9) == pytest.approx(2e-3)


def test_larger_of_unequal_deviations_wins_in_either_order():
    for first, second in ((1e-3, -3e-3), (-3e-3, 1e-3)):
        time, value = flat()
        bump(time, value, 67e-9, first)
        bump(time, value, 69e-9, second)
        assert excursion(time, value, 66e-9, 70e-9) == pytest.approx(-3e-3)
    time, value = flat()
    bump(time, value, 67e-9, 3e-3)
    bump(time, value, 69e-9, -1e-3)
    assert excursion(time, value, 66e-9, 70e-9) == pytest.approx(3e-3)


def test_window_runs_from_one_to_five_ns_after_each_edge():
    time, value = flat()
    frame = FRAMES["hit"]
    bump(time, value, frame * 5e-9 + 0.5e-9, 10e-3)
    bump(time, value, frame * 5e-9 + 4.8e-9, -1e-3, width=0.1e-9)
    found = frame_excursions(time, value, FRAMES)
    assert found["hit"] == pytest.approx(-1e-3)
    assert found["idle"] == 0.0


def test_each_frame_is_reported_under_its_own_name():
    time, value = flat()
    for size, name in enumerate(("idle", "hit", "inject", "large"), start=1):
        bump(time, value, FRAMES[name] * 5e-9 + 2e-9, size * 1e-3)
    found = frame_excursions(time, value, FRAMES)
    assert [round(found[name] * 1e3) for name in ("idle", "hit", "inject", "large")] == [1, 2, 3, 4]


# BAD INPUT
def test_window_without_samples_fails():
    time, value = flat(stop=50e-9)
    with pytest.raises(WaveformError):
        excursion(time, value, 66e-9, 70e-9)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "frame_hygiene.py")], env=environment,
                          capture_output=True, text=True)


def test_missing_waveform_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_waveform_fails(tmp_path):
    with open(os.path.join(CASES, "frames_garbled.txt")) as source:
        (tmp_path / "wave.txt").write_text(source.read())
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_known_waveform_prints_every_figure(tmp_path):
    time, value = flat()
    bump(time, value, FRAMES["large"] * 5e-9 + 2e-9, -4e-3)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, value]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "excursion_large_mv = -4" in result.stdout
    assert "excursion_mv = 4" in result.stdout
