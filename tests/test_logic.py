# ==========================================================================
#  test_logic.py -- Icarus cases of heron_logic
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("heron_*.sv"))
BENCHES = sorted((ROOT / "tests" / "logic").glob("*_tb.sv"))


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_icarus_case(bench, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, SOURCES)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 0
    assert "FAIL" not in done.stdout
    assert "PASS" in done.stdout
