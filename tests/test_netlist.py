import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "rtl" / "netlist.py"
PORTS = "a clk y q_0 q_1 z"

# Kit pin orders: inv_1 A VGND VNB VPB VPWR Y, dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q,
# buf_2 A VGND VNB VPB VPWR X, conb_1 VGND VNB VPB VPWR HI LO.
KNOWN = """\
.subckt tiny a clk y q_0 q_1 z vddd vssd
xtie_q_1 vssd vssd vddd vddd q_1 unused_1 sky130_fd_sc_hd__conb_1
xbuffer_z a vssd vssd vddd vddd z sky130_fd_sc_hd__buf_2
xcell a vssd vssd vddd vddd y sky130_fd_sc_hd__inv_1
xsecond y vssd vssd vddd vddd middle sky130_fd_sc_hd__inv_1
xflop clk middle vddd vssd vssd vddd vddd q_0 sky130_fd_sc_hd__dfrtp_1
.ends tiny
"""


def run(case, output, ports=PORTS):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(case), str(output), "--top", "tiny", "--ports", ports],
        capture_output=True, text=True, cwd=ROOT,
    )


def test_known_answer(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "netlist_known.json", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == KNOWN


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.json", "not valid JSON"),
    ("netlist_absent.json", "cannot read"),
    ("netlist_unknown_cell.json", "unknown cell sky130_fd_sc_hd__inv_9"),
    ("netlist_missing_port.json", "port missing from the netlist: clk"),
    ("netlist_undriven.json", "pin D of flop is undriven"),
])
def test_bad_input_fails(tmp_path, case, message):
    output = tmp_path / "tiny.spice"
    result = run(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_port_list_must_match(tmp_path):
    result = run(CASES / "netlist_known.json", tmp_path / "tiny.spice", "a clk y q_0 q_1 z b")
    assert result.returncode != 0
    assert "port missing from the netlist: b" in result.stderr
