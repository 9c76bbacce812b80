import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

from noise_shares import SummaryError, read_summary, shares  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "noise_shares.py")


def write(tmp_path, lines):
    path = tmp_path / "noise_summary.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# KNOWN ANSWER
def test_shares_of_the_typed_case():
    total, power, flicker = read_summary(os.path.join(CASES, "noise_summary.txt"))
    rows = {device: (share, flick) for device, share, flick in shares(total, power, flicker)}
    assert total == pytest.approx(1e-3)
    assert rows["xcsa.xin"] == pytest.approx((64.0, 16.0), abs=0.01)
    assert rows["xshaper.xrs"] == pytest.approx((25.0, 0.0), abs=0.01)
    assert rows["xcsa.xld"] == pytest.approx((11.0, 0.0), abs=0.01)


def test_amplitudes_are_squared(tmp_path):
    # half the total's amplitude is a quarter of its power, never a half
    lines = [
        "onoise_total = 2e-3",
        "onoise_total.m.xa.xone.msky130_fd_pr__nfet_01v8 = 1e-3",
        "onoise_total.m.xa.xtwo.msky130_fd_pr__nfet_01v8 = 1.7320508e-3",
    ]
    rows = shares(*read_summary(write(tmp_path, lines)))
    assert rows[0] == pytest.approx(("xa.xtwo", 75.0, 0.0), abs=0.01)
    assert rows[1] == pytest.approx(("xa.xone", 25.0, 0.0), abs=0.01)


# ORDER
@pytest.mark.parametrize("first,second", [("4e-4", "9e-4"), ("9e-4", "4e-4")])
def test_largest_first_in_either_order(tmp_path, first, second):
    lines = [
        "onoise_total = 9.848857e-4",
        f"onoise_total.m.xa.xone.msky130_fd_pr__nfet_01v8 = {first}",
        f"onoise_total.m.xa.xtwo.msky130_fd_pr__nfet_01v8 = {second}",
    ]
    rows = shares(*read_summary(write(tmp_path, lines)))
    assert rows[0][1] > rows[1][1]
    assert rows[0][0] == ("xa.xtwo" if second == "9e-4" else "xa.xone")


# BAD INPUT
def test_devices_that_do_not_add_up_fail(tmp_path):
    lines = [
        "onoise_total = 1e-3",
        "onoise_total.m.xa.xone.msky130_fd_pr__nfet_01v8 = 1.4142136e-3",
    ]
    with pytest.raises(SummaryError):
        read_summary(write(tmp_path, lines))


def test_missing_total_fails(tmp_path):
    with pytest.raises(SummaryError):
        read_summary(write(tmp_path, ["onoise_total.m.xa.xone.msky130_fd_pr__nfet_01v8 = 1e-3"]))


def test_garbled_number_fails():
    with pytest.raises(SummaryError):
        read_summary(os.path.join(CASES, "noise_summary_garbled.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SummaryError):
        read_summary(str(tmp_path / "absent.txt"))


def test_script_exits_non_zero_without_its_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
