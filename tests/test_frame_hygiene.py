import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

from frame_hygiene import FRAMES, drift, excursion, frame_excursions, reset_tau, settling_tau  # noqa: E402
from frames import WaveformError, hit_phase  # noqa: E402

CASES = os.path.join(HERE, "cases")
PHASE = 1.4e-9


def flat(stop=110e-9, step=0.01e-9):
    time = np.arange(0, stop, step)
    return time, np.zeros_like(time)


def bump(time, value, centre, height, width=0.2e-9):
    value[np.abs(time - centre) < width / 2] += height


# EXCURSIONS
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


def test_window_runs_from_the_hit_phase_to_the_next_edge():
    time, value = flat()
    frame = FRAMES["hit"]
    bump(time, value, frame * 5e-9 + PHASE - 0.2e-9, 10e-3)
    bump(time, value, frame * 5e-9 + 4.8e-9, -1e-3, width=0.1e-9)
    found = frame_excursions(time, value, FRAMES, PHASE)
    assert found["hit"] == pytest.approx(-1e-3)
    assert found["idle"] == 0.0
    later = frame_excursions(time, value, FRAMES, PHASE - 0.4e-9)
    assert later["hit"] == pytest.approx(10e-3)


def test_each_frame_is_reported_under_its_own_name():
    time, value = flat()
    for size, name in enumerate(("idle", "hit", "inject", "large"), start=1):
        bump(time, value, FRAMES[name] * 5e-9 + 2e-9, size * 1e-3)
    found = frame_excursions(time, value, FRAMES, PHASE)
    assert [round(found[name] * 1e3) for name in ("idle", "hit", "inject", "large")] == [1, 2, 3, 4]


# DRIFT AGAINST THE IDLE FRAME
def test_drift_removes_what_every_frame_shares_and_keeps_its_sign():
    time, value = flat()
    for frame in range(22):
        bump(time, value, frame * 5e-9 + 2e-9, 5e-3)
    bump(time, value, FRAMES["large"] * 5e-9 + 3e-9, -1.5e-3)
    assert drift(time, value, FRAMES["large"], FRAMES["idle"], PHASE) == pytest.approx(-1.5e-3)
    assert drift(time, value, FRAMES["hit"], FRAMES["idle"], PHASE) == pytest.approx(0.0)


def test_drift_before_the_hit_phase_is_not_counted():
    time, value = flat()
    bump(time, value, FRAMES["large"] * 5e-9 + PHASE - 0.3e-9, 4e-3)
    assert drift(time, value, FRAMES["large"], FRAMES["idle"], PHASE) == pytest.approx(0.0)


# RESET TIME CONSTANT
def reset_frame(tau, level=0.7, step=8e-3, release=1.2e-9, frame=FRAMES["large"]):
    """CSA input and reset gate: the input leaps at the edge and settles with tau until the release."""
    time = np.arange(0, 110e-9, 2e-12)
    since = time - frame * 5e-9
    inside = (since >= 0) & (since < release)
    csa_input = np.full_like(time, level)
    csa_input[inside] += step * np.exp(-since[inside] / tau)
    gate = np.where(inside, 1.8, 0.0)
    return time, csa_input, gate


def test_reset_tau_known_answers_a_factor_of_two_apart():
    for tau in (0.1e-9, 0.2e-9):
        time, csa_input, gate = reset_frame(tau)
        assert reset_tau(time, csa_input, gate, 1.8, FRAMES["large"]) == pytest.approx(tau, rel=0.05)


def test_reset_tau_takes_either_sign_of_the_step():
    time, csa_input, gate = reset_frame(0.15e-9, step=-8e-3)
    assert reset_tau(time, csa_input, gate, 1.8, FRAMES["large"]) == pytest.approx(0.15e-9, rel=0.05)


def test_reset_tau_needs_the_release_in_its_frame():
    time, csa_input, gate = reset_frame(0.15e-9)
    with pytest.raises(WaveformError):
        reset_tau(time, csa_input, np.full_like(time, 1.8), 1.8, FRAMES["large"])


def test_ramp_that_never_settles_has_no_time_constant():
    time = np.arange(0, 2e-9, 2e-12)
    with pytest.raises(WaveformError):
        settling_tau(time, 0.7 - 1e6 * time, 0.0, 2e-9)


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


def test_waveform_missing_a_column_fails(tmp_path):
    time, value = flat()
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, value, time, value]))
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_known_waveform_prints_every_figure(tmp_path):
    time, csa_input, gate = reset_frame(0.12e-9)
    shaper = np.zeros_like(time)
    bump(time, shaper, FRAMES["large"] * 5e-9 + hit_phase() + 1e-9, -4e-3)
    csa = np.full_like(time, 0.7)
    bump(time, csa, FRAMES["large"] * 5e-9 + hit_phase() + 1e-9, 2e-3)
    np.savetxt(tmp_path / "wave.txt", np.column_stack([time, shaper, time, csa, time, csa_input, time, gate]))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["excursion_large_mv"]) == pytest.approx(-4)
    assert float(lines["excursion_mv"]) == pytest.approx(4)
    assert float(lines["reset_drift_signed_mv"]) == pytest.approx(2)
    assert float(lines["reset_drift_mv"]) == pytest.approx(2)
    assert float(lines["reset_tau_ns"]) == pytest.approx(0.12, rel=0.05)
