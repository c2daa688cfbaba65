# ==========================================================================
#  test_merge_fingers.py -- parallel fingers of an extraction merged
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import merge_fingers  # noqa: E402

CASE = HERE / "cases" / "fingers.spice"


def devices(text):
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(item.split("=", 1) for item in fields[6:])
            rows[fields[0]] = (fields[1:6], params)
    return rows


# --------------------------------------------------------------------------
#  Merging
# --------------------------------------------------------------------------

def test_fingers_become_one_device():
    text, report = merge_fingers.merge_netlist(CASE.read_text())
    rows = devices(text)
    assert report == [(5, 2, 1)]
    assert set(rows) == {"X0", "X3"}
    nodes, params = rows["X0"]
    assert nodes == ["A", "G", "mid", "VSS", "sg13_hv_nmos"]
    assert params["m"] == "3"
    assert params["w"] == "2u"


def test_areas_follow_their_terminal():
    text, _ = merge_fingers.merge_netlist(CASE.read_text())
    _, params = devices(text)["X0"]
    assert float(params["ad"]) * 3 == pytest.approx(0.5e-12 + 0.5e-12 + 0.5e-12)
    assert float(params["as"]) * 3 == pytest.approx(0.9e-12 + 0.9e-12 + 0.5e-12)
    assert float(params["pd"]) * 3 == pytest.approx(9e-6)
    assert float(params["ps"]) * 3 == pytest.approx(13e-6)


def test_wiring_kept():
    text, _ = merge_fingers.merge_netlist(CASE.read_text())
    assert "C0 mid VSS 1.5f" in text.splitlines()


# --------------------------------------------------------------------------
#  Refusals
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    ".subckt a X\nX0 X G S B sg13_hv_nmos w=1u l=1u\n.ends\n",
    ".subckt a X\nX0 X G S B sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u m=2\n.ends\n",
    ".subckt a X\nX0 X G S B sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u\n",
    "* no subcircuit\n",
])
def test_unreadable_netlists_refused(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(HERE.parent / "tools" / "merge_fingers.py"),
         str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert "merge_fingers:" in result.stderr
