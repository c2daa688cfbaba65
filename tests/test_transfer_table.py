# ==========================================================================
#  test_transfer_table.py -- negative transfer table from fit figures
# ==========================================================================

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import transfer_table  # noqa: E402


def figures(path, rates, gain=100.0, deviation=0.5, opposite=0.2):
    lines = [f"rate_khz_at_minus_{current}na = {rate}" for current, rate in rates.items()]
    lines += [f"gain_khz_per_ua = {gain}", f"deviation_pct = {deviation}",
              f"deviation_opposite_pct = {opposite}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_deviation_of_each_point(tmp_path):
    path = figures(tmp_path / "tt.txt", {50: -5.0, 5000: -490.0})
    out = tmp_path / "table.rst"
    assert transfer_table.main(["--run", "test run", "--out", str(out), f"tt={path}"]) == 0
    text = out.read_text()
    assert "     - +0.000" in text
    assert "     - -2.000" in text
    assert "test run" in text


def test_rates_of_the_other_sign_are_read_as_negative(tmp_path):
    rates, found = transfer_table.read_figures(figures(tmp_path / "tt.txt", {50: -5.0, 500: -50.0}))
    assert sorted(rates) == [-500, -50]
    assert transfer_table.deviations(rates, found["gain_khz_per_ua"])[-500] == pytest.approx(0.0)


def test_corners_with_other_currents_fail(tmp_path):
    first = figures(tmp_path / "tt.txt", {50: -5.0, 5000: -500.0})
    second = figures(tmp_path / "slow.txt", {100: -10.0, 5000: -500.0})
    out = tmp_path / "table.rst"
    assert transfer_table.main(["--run", "r", "--out", str(out), f"tt={first}", f"slow={second}"]) == 1


def test_missing_fit_figure_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("rate_khz_at_minus_50na = -5\nrate_khz_at_minus_500na = -50\ngain_khz_per_ua = 100\n")
    assert transfer_table.main(["--run", "r", "--out", str(tmp_path / "t.rst"), f"tt={path}"]) == 1


def test_garbled_line_fails(tmp_path):
    path = figures(tmp_path / "tt.txt", {50: -5.0, 500: -50.0})
    path.write_text(path.read_text() + "gainfit: no flips\n")
    assert transfer_table.main(["--run", "r", "--out", str(tmp_path / "t.rst"), f"tt={path}"]) == 1


def test_missing_file_fails(tmp_path):
    assert transfer_table.main(["--run", "r", "--out", str(tmp_path / "t.rst"),
                                f"tt={tmp_path / 'none.txt'}"]) == 1
