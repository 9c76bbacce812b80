import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

TIME = np.linspace(0.0, 10.0, 2001)   # ns


# READERS

def test_wrdata_known():
    time, (csa, clock) = fit.read_wrdata(CASES / "model_wrdata.txt", 2)
    assert time[1] == pytest.approx(1e-9)
    assert csa[2] == pytest.approx(4e-3)
    assert clock[1] == pytest.approx(1.8)


def test_wrdata_wrong_count_missing_garbled():
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "model_wrdata.txt", 3)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "no_such_file.txt", 2)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "model_wrdata_garbled.txt", 2)


def test_printed_known_missing_garbled():
    values = fit.read_printed(CASES / "model_printed.log", ["vth_mv", "offset_mv"])
    assert values == {"vth_mv": 4.2, "offset_mv": -0.3125}
    with pytest.raises(fit.FitError):
        fit.read_printed(CASES / "model_printed.log", ["noise_mv"])
    with pytest.raises(fit.FitError):
        fit.read_printed(CASES / "model_printed.log", ["detected"])


# WAVEFORMS

def test_crossing_edges():
    wave = np.where(TIME < 3.0, 0.0, 1.0) * np.where(TIME < 6.0, 1.0, 0.0)
    assert fit.crossing(TIME, wave, 0.5, 0.0) == pytest.approx(3.0, abs=0.01)
    assert fit.crossing(TIME, wave, 0.5, 0.0, rising=False) == pytest.approx(6.0, abs=0.01)
    with pytest.raises(fit.FitError):
        fit.crossing(TIME, wave, 0.5, 4.0)


def test_lag_and_highpass_of_a_step():
    step = np.where(TIME < 1.0, 0.0, 1.0)
    assert fit.lag(TIME, step, 2.0)[np.searchsorted(TIME, 3.0)] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert fit.highpass(TIME, step, 2.0)[np.searchsorted(TIME, 5.0)] == pytest.approx(math.exp(-2), abs=0.01)


def test_pulse_charge():
    charge = fit.pulse_charge(TIME, 1.0, 1.8, 89.0)
    assert charge[-1] == pytest.approx(160.2)
    assert charge[np.searchsorted(TIME, 1.0)] == pytest.approx(0.0)


# FITS

@pytest.mark.parametrize("gain", [0.2, -0.35])
def test_gain_and_tau_recovered(gain):
    charge = fit.pulse_charge(TIME, 1.0, 1.8, 89.0)
    measured = gain * fit.lag(TIME, charge, 0.9)
    found_gain, tau, misfit = fit.fit_gain_tau(measured, lambda t: fit.lag(TIME, charge, t), 0.02, 20.0)
    assert found_gain == pytest.approx(gain, rel=0.01)
    assert tau == pytest.approx(0.9, rel=0.01)
    assert misfit < 1e-3


def test_tau_at_the_range_end_fails():
    charge = fit.pulse_charge(TIME, 1.0, 1.8, 89.0)
    measured = fit.lag(TIME, charge, 5.0)
    with pytest.raises(fit.FitError):
        fit.fit_gain_tau(measured, lambda t: fit.lag(TIME, charge, t), 0.02, 1.0)


def crrc_density(frequency, rise, fall):
    omega = 2 * math.pi * frequency * 1e-9
    return 1e-8 * omega * fall / np.sqrt((1 + (omega * rise) ** 2) * (1 + (omega * fall) ** 2))


@pytest.mark.parametrize("rise, fall", [(0.3, 1.5), (1.5, 0.3)])
def test_noise_band_in_both_orders(rise, fall):
    frequency = np.logspace(6, 10, 81)
    found_short, found_long = fit.fit_noise_band(frequency, crrc_density(frequency, rise, fall))
    assert found_short == pytest.approx(0.3, rel=0.03)
    assert found_long == pytest.approx(1.5, rel=0.03)


def test_noise_band_needs_positive_points():
    frequency = np.logspace(6, 10, 81)
    density = crrc_density(frequency, 0.3, 1.5)
    density[5] = 0.0
    with pytest.raises(fit.FitError):
        fit.fit_noise_band(frequency, density)


def test_decision_recovered():
    time = np.linspace(0.0, 80.0, 16001)
    starts = [10.0, 25.0, 40.0, 55.0]
    levels = [0.5, 1.0, 2.0, 8.0]
    trip = 4.5
    v_inp = np.zeros_like(time)
    for start, level in zip(starts, levels):
        v_inp[(time >= start + 0.05) & (time < start + 8.0)] = trip + level
    fires = [fit.first_crossing_of_lag(time, v_inp - trip, 0.4, start) + 0.6 for start in starts]
    tau, delay = fit.fit_decision(time, v_inp, fires, starts, trip)
    assert tau == pytest.approx(0.4, rel=0.02)
    assert delay == pytest.approx(0.6, abs=0.01)


def test_decision_needs_three_fires():
    with pytest.raises(fit.FitError):
        fit.fit_decision(TIME, TIME, [1.0, 2.0], [0.0, 1.0], 4.0)


# SEARCH

def test_bisect_known_answer():
    tried = []

    def detected(charge):
        tried.append(charge)
        return charge >= 87.3

    assert fit.bisect(detected, 40.0, 160.0, 2.0) == pytest.approx(87.3, abs=1.0)
    assert len(tried) == 6


def test_bisect_out_of_range_fails():
    with pytest.raises(fit.FitError):
        fit.bisect(lambda charge: False, 40.0, 160.0, 2.0)
    with pytest.raises(fit.FitError):
        fit.bisect(lambda charge: True, 40.0, 160.0, 2.0)
    with pytest.raises(fit.FitError):
        fit.bisect(lambda charge: True, 160.0, 40.0, 2.0)


# DECKS

def test_assemble_inlines_and_overrides(monkeypatch):
    monkeypatch.setattr(bench, "ROOT", ROOT)
    deck = bench.assemble("tests/cases/model_deck.sp", "/h.spice", "/n.spice", {"charge_ac": 95})
    lines = deck.splitlines()
    assert lines[:3] == ["test deck for the model bench's assembler", ".include /h.spice", ".include /n.spice"]
    assert "rin in 0 1k" in lines
    assert lines.index(".param charge_ac=95") > lines.index(".param charge_ac=160")
    assert lines[-1] == ".end"


def test_assemble_stray_root_and_missing_include(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "ROOT", ROOT)
    with pytest.raises(fit.FitError):
        bench.assemble("tests/cases/model_deck_stray_root.sp", "/h", "/n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "tests/cases").mkdir(parents=True)
    (tmp_path / "tests/cases/model_deck.sp").write_text((CASES / "model_deck.sp").read_text())
    with pytest.raises(fit.FitError):
        bench.assemble("tests/cases/model_deck.sp", "/h", "/n")


@pytest.mark.parametrize("amplitude", [-9.0, 4.0])
def test_recovery_recovered(amplitude):
    values = -0.6 + amplitude * np.exp(-(TIME - 1.0) / 0.8)
    level, found, tau = fit.fit_recovery(TIME, values, 1.0)
    assert level == pytest.approx(-0.6, abs=0.01)
    assert found == pytest.approx(amplitude, rel=0.01)
    assert tau == pytest.approx(0.8, rel=0.01)


def test_recovery_needs_points():
    with pytest.raises(fit.FitError):
        fit.fit_recovery(TIME, TIME, 9.99)


@pytest.mark.parametrize("size", [170.0, -40.0])
def test_step_recovered(size):
    measured = size * fit.lag(TIME, (TIME >= 2.3).astype(float), 1.1)
    found, start = fit.fit_step(TIME, measured, 1.1, 0.5, 6.0)
    assert found == pytest.approx(size, rel=0.01)
    assert start == pytest.approx(2.3, abs=0.02)


def test_step_at_the_range_end_fails():
    measured = fit.lag(TIME, (TIME >= 8.0).astype(float), 1.1)
    with pytest.raises(fit.FitError):
        fit.fit_step(TIME, measured, 1.1, 0.5, 6.0)


# FRONT END

def write_front_end(folder, gain=0.145, rise=1.1, coupling=0.76, shaper_tau=2.1, residue=0.15,
                    kick=-10.0, kick_tau=0.8, held=5.0, injected_ac=158.0, reset_ns=1.2, reset_tau=0.15):
    """A front-end run as the deck writes it, built from known parameters (mV, ns)."""
    time = np.arange(0.0, 75.0, 0.01)
    base = 720.0
    phase = bench.hit_phase() * 1e9
    csa = np.full_like(time, base)
    reset = np.zeros_like(time)
    clamp = np.zeros_like(time)
    charge = fit.pulse_charge(time, 60.0 + phase, 1.8, 89.0)
    hit = gain * fit.lag(time, charge, rise)
    for edge in np.arange(0.0, 75.0, 5.0):
        frame = (time >= edge) & (time < edge + 5.0)
        release = edge + reset_ns
        reset[frame] = np.clip((release + 0.05 - time[frame]) / 0.1, 0.0, 1.0) * 1.8
        clamp[frame] = np.clip((release + 0.13 - time[frame]) / 0.1, 0.0, 1.0) * 1.8
        closed = frame & (time < release)
        opened = frame & (time >= release)
        found = csa[np.searchsorted(time, edge) - 1] - base - held if edge > 0 else 0.0
        csa[closed] = base + held + found * np.exp(-(time[closed] - edge) / reset_tau)
        csa[opened] = base + kick * np.exp(-(time[opened] - release) / kick_tau)
        if edge == 40.0:
            csa[opened] += gain * injected_ac * (1 - np.exp(-np.clip(time[opened] - release - 0.1, 0, None) / rise))
        if edge == 60.0:
            csa[opened] += hit[opened]
        if edge == 65.0:
            csa[opened] += residue * gain * 160.2
    shaper = coupling * fit.highpass(time, csa - base, shaper_tau)
    columns = []
    for values in (csa * 1e-3, shaper * 1e-3, reset, np.full_like(time, 1.8), clamp):
        columns += [time * 1e-9, values]
    np.savetxt(folder / "frontend.txt", np.array(columns).T)


def test_front_end_recovered(tmp_path):
    write_front_end(tmp_path)
    found, _ = bench.fit_front_end(tmp_path)
    assert found["csa_gain_mv_per_ac"] == pytest.approx(0.145, rel=0.02)
    assert found["csa_rise_ns"] == pytest.approx(1.1, rel=0.03)
    assert found["shaper_gain"] == pytest.approx(0.76, rel=0.03)
    assert found["shaper_tau_ns"] == pytest.approx(2.1, rel=0.03)
    assert found["reset_ns"] == pytest.approx(1.2, abs=0.02)
    assert found["clamp_ns"] == pytest.approx(1.28, abs=0.02)
    assert found["reset_tau_ns"] == pytest.approx(0.15, rel=0.05)
    assert found["phase_ns"] == pytest.approx(bench.hit_phase() * 1e9)
    assert found["reset_residue"] == pytest.approx(0.15, rel=0.05)
    assert found["release_kick_mv"] == pytest.approx(-10.0 * math.exp(-0.08 / 0.8), rel=0.05)
    assert found["release_tau_ns"] == pytest.approx(0.8, rel=0.03)
    assert found["inject_ac"] == pytest.approx(158.0, rel=0.03)
    assert found["pedestal_ac"] == pytest.approx((-10.0 * math.exp(-3.7 / 0.8) - 5.0) / 0.145, rel=0.05)


def test_front_end_settling_a_factor_of_two_slower(tmp_path):
    write_front_end(tmp_path, reset_tau=0.3)
    found, _ = bench.fit_front_end(tmp_path)
    assert found["reset_tau_ns"] == pytest.approx(0.3, rel=0.05)


def test_front_end_residue_of_the_other_sign(tmp_path):
    write_front_end(tmp_path, residue=-0.24, kick=6.0)
    found, _ = bench.fit_front_end(tmp_path)
    assert found["reset_residue"] == pytest.approx(-0.24, rel=0.05)
    assert found["release_kick_mv"] == pytest.approx(6.0 * math.exp(-0.08 / 0.8), rel=0.05)


def test_front_end_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        bench.fit_front_end(tmp_path)
