# ==========================================================================
#  test_gainfit.py -- range ratio and linearity fits from flip trains
# ==========================================================================

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))

import gainfit  # noqa: E402
from test_fliprate import periodic, train  # noqa: E402


def point(tmp_path, name, current, gain, count=3):
    period = 1 / (current * gain)
    return f"{current}={train(tmp_path / name, up_times=periodic(2e-6, period, count))}"


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# --------------------------------------------------------------------------
#  One point a range
# --------------------------------------------------------------------------

def test_single_points_give_the_ratio(tmp_path, capsys):
    high = point(tmp_path, "high.txt", 2e-6, 1e11)
    low = point(tmp_path, "low.txt", 100e-9, 2e12)
    assert gainfit.main(["ratio", high, "--low", low]) == 0
    assert float(figures(capsys)["gain_ratio"]) == pytest.approx(20.0, rel=1e-4)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_doubled_or_halved_low_gain_is_seen(tmp_path, capsys, factor):
    high = point(tmp_path, "high.txt", 2e-6, 1e11)
    low = point(tmp_path, "low.txt", 100e-9 / factor, 2e12 * factor)
    assert gainfit.main(["ratio", high, "--low", low]) == 0
    assert float(figures(capsys)["gain_ratio"]) == pytest.approx(20.0 * factor, rel=1e-4)


def test_swapped_ranges_invert_the_ratio(tmp_path, capsys):
    high = point(tmp_path, "high.txt", 2e-6, 1e11)
    low = point(tmp_path, "low.txt", 100e-9, 2e12)
    assert gainfit.main(["ratio", low, "--low", high]) == 0
    assert float(figures(capsys)["gain_ratio"]) == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize("low_current, difference", [(25e-9, -75.0), (200e-9, 100.0)])
def test_rate_difference_of_single_points(tmp_path, capsys, low_current, difference):
    high = point(tmp_path, "high.txt", 2e-6, 1e11)
    low = point(tmp_path, "low.txt", low_current, 2e12)
    assert gainfit.main(["ratio", high, "--low", low]) == 0
    printed = figures(capsys)
    assert float(printed["rate_difference_pct"]) == pytest.approx(difference, rel=1e-3)
    assert float(printed["gain_ratio"]) == pytest.approx(20.0, rel=1e-4)


def test_one_point_against_two_fails(tmp_path, capsys):
    high = point(tmp_path, "high.txt", 2e-6, 1e11)
    second = point(tmp_path, "high2.txt", 0.5e-6, 1e11)
    low = point(tmp_path, "low.txt", 100e-9, 2e12)
    assert gainfit.main(["ratio", high, second, "--low", low]) == 1


def test_missing_low_range_fails(tmp_path):
    high = point(tmp_path, "high.txt", 2e-6, 1e11)
    assert gainfit.main(["ratio", high]) == 1


def test_single_point_with_a_garbled_file_fails(tmp_path):
    low = point(tmp_path, "low.txt", 100e-9, 2e12)
    garbled = HERE / "cases" / "garbled_toggles.txt"
    assert gainfit.main(["ratio", f"2e-6={garbled}", "--low", low]) == 1


# --------------------------------------------------------------------------
#  Linearity with a point of the other sign
# --------------------------------------------------------------------------

def down_point(tmp_path, name, current, gain, count=3):
    period = 1 / (abs(current) * gain)
    return f"{current}={train(tmp_path / name, down_times=periodic(2e-6, period, count))}"


def positive_points(tmp_path):
    return [point(tmp_path, f"p{k}.txt", current, 1e11) for k, current in enumerate([50e-9, 500e-9, 5e-6])]


@pytest.mark.parametrize("factor, deviation", [(1.0, 0.0), (0.97, 3.0), (1.02, 2.0)])
def test_opposite_point_held_to_the_positive_gain(tmp_path, capsys, factor, deviation):
    opposite = down_point(tmp_path, "n.txt", -5e-6, 1e11 * factor)
    assert gainfit.main(["linearity", *positive_points(tmp_path), f"--opposite={opposite}"]) == 0
    printed = figures(capsys)
    assert float(printed["deviation_opposite_pct"]) == pytest.approx(deviation, abs=1e-3)
    assert float(printed["rate_khz_at_minus_5000na"]) == pytest.approx(-500 * factor, rel=1e-4)
    assert float(printed["deviation_pct"]) == pytest.approx(0.0, abs=1e-3)


def test_opposite_point_of_the_same_sign_fails(tmp_path):
    same = point(tmp_path, "s.txt", 5e-6, 1e11)
    assert gainfit.main(["linearity", *positive_points(tmp_path), f"--opposite={same}"]) == 1


def test_negative_transfer_with_a_positive_opposite(tmp_path, capsys):
    negative = [down_point(tmp_path, f"n{k}.txt", -current, 1e11) for k, current in enumerate([50e-9, 5e-6])]
    opposite = point(tmp_path, "p.txt", 5e-6, 0.99e11)
    assert gainfit.main(["linearity", f"--opposite={opposite}", "--", *negative]) == 0
    printed = figures(capsys)
    assert float(printed["gain_khz_per_ua"]) == pytest.approx(100.0, rel=1e-4)
    assert float(printed["deviation_opposite_pct"]) == pytest.approx(1.0, abs=1e-3)


def test_opposite_point_from_a_garbled_file_fails(tmp_path):
    garbled = HERE / "cases" / "garbled_toggles.txt"
    assert gainfit.main(["linearity", *positive_points(tmp_path), f"--opposite=-5e-6={garbled}"]) == 1
