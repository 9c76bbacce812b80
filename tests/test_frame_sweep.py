import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import frame_sweep  # noqa: E402

TIME = np.arange(0.0, 10.0, 0.01)


# PARAMETER FILES

def test_parameters_known():
    values = frame_sweep.read_parameters(CASES / "frame_sweep_params.txt")
    assert values["csa_rise_ns"] == 1.1
    assert values["offset_mv"] == -0.01
    assert set(frame_sweep.PARAMETER_NAMES) <= set(values)


@pytest.mark.parametrize("name", ["frame_sweep_params_missing.txt", "frame_sweep_params_garbled.txt",
                                  "frame_sweep_params_no_sign.txt", "no_such_file.txt"])
def test_parameters_missing_or_garbled(name):
    with pytest.raises(fit.FitError):
        frame_sweep.read_parameters(CASES / name)


def test_parameter_given_twice(tmp_path):
    text = (CASES / "frame_sweep_params.txt").read_text() + "csa_rise_ns = 0.9\n"
    (tmp_path / "twice.txt").write_text(text)
    with pytest.raises(fit.FitError):
        frame_sweep.read_parameters(tmp_path / "twice.txt")


# MODEL OUTPUT

def test_hit_frames_known():
    hits, idle_fires, time, shaper = frame_sweep.parse_hit_frames((CASES / "frame_sweep_hits.txt").read_text())
    assert idle_fires == 1
    assert hits["burst_2"] == {"start_ns": 11.5, "end_ns": 15.0, "own": True, "fires": 1,
                               "delay_ns": 2.75, "peak_mv": 7.0}
    assert not hits["burst_3"]["own"] and hits["burst_3"]["delay_ns"] == 3.6
    assert len(time) == 81 and time[-1] == 20.0
    for hit in hits.values():
        assert frame_sweep.window_peak(time, shaper, hit["start_ns"], hit["end_ns"]) == hit["peak_mv"]


@pytest.mark.parametrize("name", ["frame_sweep_hits_missing.txt", "frame_sweep_hits_garbled.txt",
                                  "frame_sweep_trace_garbled.txt"])
def test_hit_frames_missing_or_garbled(name):
    with pytest.raises(fit.FitError):
        frame_sweep.parse_hit_frames((CASES / name).read_text())


def test_hit_frames_repeated_or_contradicting():
    text = (CASES / "frame_sweep_hits.txt").read_text()
    with pytest.raises(fit.FitError):
        frame_sweep.parse_hit_frames(text + "idle_fires = 0\n")
    lone = next(line for line in text.splitlines() if line.startswith("lone "))
    with pytest.raises(fit.FitError):
        frame_sweep.parse_hit_frames(text + lone + "\n")
    with pytest.raises(fit.FitError):
        frame_sweep.parse_hit_frames(text.replace("own=1 fires=1 delay_ns=2.7500", "own=1 fires=0 delay_ns=2.7500"))


# PEAK AND CROSSING

def pulse(time, start, height):
    """A triangle of the given height, two ns wide, from start."""
    return np.clip(height * (1.0 - np.abs(time - start - 1.0)), 0.0, None)


def test_peak_inside_window_only():
    for inside, outside in ((3.0, 5.0), (5.0, 3.0)):
        wave = pulse(TIME, 1.0, inside) + pulse(TIME, 6.0, outside)
        assert frame_sweep.window_peak(TIME, wave, 0.5, 5.0) == pytest.approx(inside)
    wave = pulse(TIME, 1.0, 3.0)
    assert frame_sweep.window_peak(TIME, wave, 0.5, 2.0) == pytest.approx(3.0 * 0.99, abs=1e-9)
    with pytest.raises(fit.FitError):
        frame_sweep.window_peak(TIME, wave, 20.0, 21.0)


def test_peak_excludes_the_edge_sample():
    wave = np.where(TIME >= 5.0, 9.0, 1.0)
    assert frame_sweep.window_peak(TIME, wave, 0.0, 5.0) == 1.0


def test_rising_crossing_of_a_ramp():
    ramp = np.clip(2.0 * (TIME - 1.0), 0.0, None)   # 2 mV/ns from 1 ns
    assert frame_sweep.rising_crossing(TIME, ramp, 3.0, 0.0, 9.0) == pytest.approx(2.5, abs=1e-9)
    assert frame_sweep.rising_crossing(TIME, ramp, 30.0, 0.0, 9.0) is None


def test_falling_edge_is_not_a_crossing():
    wave = np.where(TIME < 2.0, 5.0, 0.0) + pulse(TIME, 5.0, 5.0)
    assert frame_sweep.rising_crossing(TIME, wave, 2.5, 1.0, 9.0) == pytest.approx(1.0, abs=1e-9)
    assert frame_sweep.rising_crossing(TIME, wave, 2.5, 3.0, 9.0) == pytest.approx(5.5, abs=0.01)
    assert frame_sweep.rising_crossing(TIME, -wave, -2.5, 5.7, 9.0) == pytest.approx(6.5, abs=0.01)
    assert frame_sweep.rising_crossing(TIME, -wave, -2.5, 5.7, 6.4) is None


# NOISE AND TIMING

def test_white_noise_power_against_its_integral():
    rise, tau = 1.1, 2.6
    omega = np.exp(np.linspace(math.log(1e-5), math.log(1e4), 400001))
    gain = (omega * tau) ** 2 / ((1 + (omega * rise) ** 2) * (1 + (omega * tau) ** 2))
    integral = np.trapezoid(gain, omega) / (2 * math.pi) if hasattr(np, "trapezoid") else \
        np.trapz(gain, omega) / (2 * math.pi)
    assert frame_sweep.white_noise_power(rise, tau) == pytest.approx(integral, rel=1e-3)
    with pytest.raises(fit.FitError):
        frame_sweep.white_noise_power(0.0, tau)


def test_noise_scaling():
    assert frame_sweep.scaled_noise(0.6, 1.1, 2.0, 1.1, 2.0) == pytest.approx(0.6)
    # tau_a halved with tau_s long: the white power doubles
    white = frame_sweep.white_noise_power(0.5, 1e6) / frame_sweep.white_noise_power(1.0, 1e6)
    assert white == pytest.approx(2.0, rel=1e-5)
    assert frame_sweep.scaled_noise(0.6, 1.0, 1e6, 0.5, 1e6) == pytest.approx(0.6 * math.sqrt(1.8), rel=1e-5)
    assert frame_sweep.scaled_noise(0.6, 1.0, 1e6, 0.5, 1e6, white_share=1.0) == \
        pytest.approx(0.6 * math.sqrt(2.0), rel=1e-5)
    assert frame_sweep.scaled_noise(0.6, 1.0, 2.0, 1.25, 2.0) < 0.6


def test_reset_residue_and_delay_left():
    assert frame_sweep.reset_residue(0.1 + 6 * 0.175, 0.175) == pytest.approx(math.exp(-6))
    assert frame_sweep.reset_residue(1.0, 0.175) < frame_sweep.reset_residue(0.9, 0.175)
    assert frame_sweep.delay_left(1.5, 1.3) == pytest.approx(2.0)


def test_hits_meet():
    hits, _, _, _ = frame_sweep.parse_hit_frames((CASES / "frame_sweep_hits.txt").read_text())
    assert not frame_sweep.hits_meet(hits, 0, 1.5)
    hits["burst_3"].update(own=True, fires=1, delay_ns=3.2)
    assert frame_sweep.hits_meet(hits, 0, 1.5)
    assert not frame_sweep.hits_meet(hits, 1, 1.5)
    assert not frame_sweep.hits_meet(hits, 0, 1.7)     # 1.7 + 3.2 leaves less than 0.2 ns
    hits["burst_3"]["delay_ns"] = 4.1
    assert not frame_sweep.hits_meet(hits, 0, 0.5)


def test_best_rows_by_ff_hot_with_delay_left():
    rows = [{"delay_left_ss_ns": 1.3, "snr_ff_hot": 6.0},
            {"delay_left_ss_ns": 1.1, "snr_ff_hot": 9.0},
            {"delay_left_ss_ns": None, "snr_ff_hot": 9.5},
            {"delay_left_ss_ns": 1.5, "snr_ff_hot": 7.0}]
    for order in (rows, rows[::-1]):
        assert [row["snr_ff_hot"] for row in frame_sweep.best_rows(order)] == [7.0, 6.0]


def test_corner_parameters():
    fitted = frame_sweep.read_parameters(CASES / "frame_sweep_params.txt")
    slow = dict(fitted, shaper_tau_ns=2.5, csa_rise_ns=1.2)
    choice = {"phase_ns": 1.5, "reset_ns": 1.0, "clamp_ns": 1.08, "rise_factor": 0.8, "shaper_tau_ns": 3.2}
    parameters = frame_sweep.corner_parameters(slow, fitted, "ss_cold", choice, 4.0)
    assert parameters["shaper_tau_ns"] == pytest.approx(4.0)
    assert parameters["csa_rise_ns"] == pytest.approx(0.96)
    assert parameters["reset_residue"] == pytest.approx(math.exp(-0.9 / 0.195))
    assert parameters["noise_rms_mv"] == 0.0 and parameters["release_kick_mv"] == 0.0
    assert parameters["pedestal_ac"] == 0.0 and parameters["vth_mv"] == 4.0


def test_infeasible_when_the_clamp_outlasts_the_phase():
    grid = list(frame_sweep.choices())
    assert len(grid) == 7 * 6 * 3 * 4
    for choice in grid:
        assert choice["feasible"] == (choice["reset_ns"] + 0.08 <= choice["phase_ns"] + 1e-9)
    assert sum(not choice["feasible"] for choice in grid) == 36


# MODEL WITH THE CLAMP

def test_model_clamp_holds_the_shaper_and_clears_the_burst(tmp_path):
    binary = frame_sweep.compile_model(tmp_path)
    fitted = frame_sweep.read_parameters(CASES / "frame_sweep_params.txt")
    choice = {"phase_ns": 1.4, "reset_ns": 1.0, "clamp_ns": 1.08, "rise_factor": 1.0, "shaper_tau_ns": 2.0}
    parameters = frame_sweep.corner_parameters(fitted, fitted, "tt", choice, 4.0)
    hits, idle_fires, time, shaper = frame_sweep.run_hit_frames(binary, parameters, 1.4)
    assert idle_fires == 0 and all(hit["own"] for hit in hits.values())
    lone = hits["lone"]["peak_mv"]
    assert 6.0 < lone < 12.0
    for name in ("burst_1", "burst_2", "burst_3"):
        assert hits[name]["peak_mv"] == pytest.approx(lone, abs=0.1)

    # clamped from each edge for clamp_ns, edges at 2.5 ns and every 5 ns after
    since_edge = (time - 2.5) % 5.0
    held = (since_edge > 0.011) & (since_edge < 1.07) & (time > 3.0)
    assert np.all(shaper[held] == 0.0)
    assert np.max(np.abs(shaper[~held & (time > 3.0)])) > 1.0


def test_model_without_clamp_keeps_the_undershoot(tmp_path):
    binary = frame_sweep.compile_model(tmp_path)
    fitted = frame_sweep.read_parameters(CASES / "frame_sweep_params.txt")
    parameters = dict(fitted, noise_rms_mv=0.0, release_kick_mv=0.0, pedestal_ac=0.0, step_ns=0.01)
    hits, _, time, shaper = frame_sweep.run_hit_frames(binary, parameters, 1.4)
    assert hits["burst_2"]["peak_mv"] < hits["lone"]["peak_mv"] - 1.0
    assert np.min(shaper) < -2.0


def test_model_run_stops_on_a_bad_binary(tmp_path):
    with pytest.raises(fit.FitError):
        frame_sweep.run_hit_frames(tmp_path / "missing.vvp", {}, 1.4)


def test_best_of_each_band_keeps_the_first_of_each():
    rows = [{"rise_factor": 1.0, "shaper_tau_ns": 2.0, "delay_left_ss_ns": 1.3, "snr_ff_hot": 6.0},
            {"rise_factor": 1.0, "shaper_tau_ns": 2.0, "delay_left_ss_ns": 1.6, "snr_ff_hot": 6.0},
            {"rise_factor": 1.25, "shaper_tau_ns": 2.0, "delay_left_ss_ns": 1.3, "snr_ff_hot": 6.5}]
    for order in (rows, rows[::-1]):
        best = frame_sweep.best_of_each_band(order)
        assert [(row["snr_ff_hot"], row["delay_left_ss_ns"]) for row in best] == [(6.5, 1.3), (6.0, 1.6)]
