# ==========================================================================
#  test_schematics.py -- committed schematics match their scripts
# ==========================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "tools" / "schematics"
FLIP_CELLS = ["direction_arbiter", "blanking_timer", "toggle_flop", "gate_driver", "flip_control"]


def run(script, target):
    subprocess.run([sys.executable, str(SCRIPTS / script), str(target)], check=True,
                   cwd=ROOT, capture_output=True, text=True)


def test_flip_control_cells_are_their_script_output(tmp_path):
    run("flip_control.py", tmp_path)
    for cell in FLIP_CELLS:
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "sch" / f"{cell}.sch").read_text(), cell
    for cell in FLIP_CELLS[:-1]:
        assert (tmp_path / f"{cell}.sym").read_text() == (ROOT / "sch" / f"{cell}.sym").read_text(), cell


def test_a_wire_landing_on_a_foreign_net_is_refused(tmp_path):
    sys.path.insert(0, str(SCRIPTS))
    import schgen
    schematic = schgen.Schematic("short_case", "two nets forced onto one point")
    schematic.wires = [(0, 0, 100, 0, "A"), (50, -20, 50, 0, "B")]
    assert schgen.check(schematic)
