# ==========================================================================
#  test_power.py -- power decks and their sum
# ==========================================================================

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import power  # noqa: E402


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def test_includes_become_absolute_after_header_and_cells():
    text = power.deck("power_macro.sp", "/corner/header.spice", ["/cells/a.spice", "/cells/b.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("* heron-current power")
    assert lines[1:4] == [".include /corner/header.spice", ".include /cells/a.spice", ".include /cells/b.spice"]
    includes = [line.split()[1] for line in lines[4:] if line.lower().startswith(".include")]
    assert str((power.ROOT / "spice" / "heron_afe.spice").resolve()) in includes
    assert all(Path(path).is_absolute() for path in includes)


def test_logic_deck_holds_no_macro():
    text = power.deck("power_logic.sp", "/corner/header.spice", [])
    assert "heron_afe" not in text
    assert "heron_logic_gates" in text


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

def test_missing_figure_fails():
    with pytest.raises(power.PowerError, match="logic_mw"):
        power.figure({"analog_mw": 0.4}, "logic_mw", "logic")


def test_figures_are_read_from_a_log():
    log = "analog_mw = 0.4512\nshifter_mw = 2.5e-3\nTransient timepoints = 10\nnoise = nan\n"
    found = {key: float(value) for key, value in power.FIGURE.findall(log)}
    assert found == {"analog_mw": 0.4512, "shifter_mw": 2.5e-3}


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert power.main() == 1
    assert "signoff" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power.main() == 1
    assert "absent.spice" in capsys.readouterr().err
