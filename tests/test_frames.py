import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from frames import (WaveformError, delay_after, frame_report, hit_phase, read_param, read_wrdata,  # noqa: E402
                    rising_crossings, worst_delay)

CASES = os.path.join(HERE, "cases")


def square(edges, width, step=0.01e-9, stop=20e-9):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.8
    return time, value


# CROSSINGS
def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.4, 1.2])
    assert rising_crossings(time, value, 0.8) == pytest.approx([1.5])


def test_falling_edges_are_not_counted():
    time, value = square([2e-9], 3e-9)
    crossings = rising_crossings(time, value, 0.9)
    assert len(crossings) == 1
    assert crossings[0] == pytest.approx(2e-9, abs=0.011e-9)


# DELAYS
def test_delay_known_answer_and_factor_of_two():
    time, value = square([2e-9, 9e-9], 1e-9)
    crossings = rising_crossings(time, value, 0.9)
    assert delay_after(crossings, 1e-9, 5e-9) == pytest.approx(1e-9, abs=0.011e-9)
    assert delay_after(crossings, 7e-9, 5e-9) == pytest.approx(2e-9, abs=0.011e-9)


def test_no_fire_inside_window_is_none():
    time, value = square([9e-9], 1e-9)
    assert delay_after(rising_crossings(time, value, 0.9), 1e-9, 5e-9) is None


def test_worst_delay_in_both_orders():
    assert worst_delay({1: 1.2e-9, 2: 3.1e-9}, 1e-6) == pytest.approx(3.1e-9)
    assert worst_delay({1: 3.1e-9, 2: 1.2e-9}, 1e-6) == pytest.approx(3.1e-9)
    assert worst_delay({1: 1.2e-9, 2: None}, 1e-6) == pytest.approx(1e-6)


def test_worst_delay_of_nothing_fails():
    with pytest.raises(WaveformError):
        worst_delay({}, 1e-6)


# FRAMES
def test_frame_report_case():
    waves = read_wrdata(os.path.join(CASES, "frames_hits.txt"), ["hit", "shaper_out"])
    fires, delays, idle = frame_report(waves["hit"], 0.9, 5e-9, 1e-9, [15, 18, 19, 20], [13, 14, 16, 17, 21, 22], 5e-9)
    assert fires == {15: 1, 18: 1, 19: 2, 20: 0}
    assert delays[15] == pytest.approx(1.5e-9, abs=0.06e-9)
    assert delays[18] == pytest.approx(1.0e-9, abs=0.06e-9)
    assert delays[19] == pytest.approx(1.2e-9, abs=0.06e-9)
    assert delays[20] is None
    assert idle == 1


# INPUTS
def test_missing_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["hit"])


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "frames_garbled.txt"), ["hit", "shaper_out"])


def test_wrong_column_count_fails():
    with pytest.raises(WaveformError):
        read_wrdata(os.path.join(CASES, "frames_hits.txt"), ["hit"])


# HITS SCRIPT
def run_hits(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.8")
    script = os.path.join(HERE, "..", "benches", "hits.py")
    return subprocess.run([sys.executable, script, *arguments], env=environment, capture_output=True, text=True)


def test_hits_script_prints_the_figures(tmp_path):
    (tmp_path / "hits.txt").write_text(open(os.path.join(CASES, "frames_hits.txt")).read())
    result = run_hits(str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["single_fires"] == "1"
    assert lines["burst_wrong_frames"] == "2"
    assert float(lines["delay_frame15_ns"]) == pytest.approx(2.5 - hit_phase() * 1e9, abs=0.06)
    assert float(lines["delay_ns"]) == pytest.approx(1000)
    assert lines["idle_fires"] == "1"


def test_hits_script_fails_without_waveform(tmp_path):
    result = run_hits(str(tmp_path))
    assert result.returncode != 0
    assert "error" in result.stderr


def shifted_case(tmp_path, frames):
    data = np.loadtxt(os.path.join(CASES, "frames_hits.txt"))
    data[:, 0::2] += frames * 5e-9
    np.savetxt(tmp_path / "hits.txt", data)


def test_hits_script_reads_a_pattern_after_a_frame_offset(tmp_path):
    shifted_case(tmp_path, 500)
    result = run_hits(str(tmp_path), "500")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["single_fires"] == "1"
    assert lines["burst_wrong_frames"] == "2"
    assert float(lines["delay_frame15_ns"]) == pytest.approx(2.5 - hit_phase() * 1e9, abs=0.06)
    assert lines["idle_fires"] == "1"


def test_hits_script_without_the_offset_finds_no_hit(tmp_path):
    shifted_case(tmp_path, 500)
    result = run_hits(str(tmp_path))
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["single_fires"] == "0"
    assert lines["burst_wrong_frames"] == "3"


def test_hits_script_fails_on_a_garbled_offset(tmp_path):
    shifted_case(tmp_path, 500)
    result = run_hits(str(tmp_path), "five hundred")
    assert result.returncode != 0


# SHARED PARAMETERS
def test_hit_phase_is_read_with_its_scale():
    path = os.path.join(CASES, "param_deck.inc")
    assert read_param(path, "hit_phase") == pytest.approx(1.35e-9)
    assert read_param(path, "period") == pytest.approx(4e-9)
    assert read_param(path, "vth") == pytest.approx(4.2e-3)


def test_project_hit_phase_lies_inside_the_frame():
    assert 0.5e-9 < hit_phase() < 3e-9


def test_missing_twice_given_or_garbled_param_fails():
    path = os.path.join(CASES, "param_deck.inc")
    for name in ("absent", "twice", "garbled"):
        with pytest.raises(WaveformError):
            read_param(path, name)
    with pytest.raises(WaveformError):
        read_param(os.path.join(CASES, "no_such_deck.inc"), "hit_phase")
