# ==========================================================================
#  test_fliprate.py -- flip extractor and gain fits on known trains
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import fliprate  # noqa: E402
import gainfit  # noqa: E402

LEVEL = 1.2


# --------------------------------------------------------------------------
#  Synthetic toggle trains
# --------------------------------------------------------------------------

def train(path, up_times=(), down_times=(), stop=None, order=("flip_up", "flip_dn"), edge=1e-9):
    """Write a toggle file whose toggles change at the given times."""
    events = sorted([(t, "flip_up") for t in up_times] + [(t, "flip_dn") for t in down_times])
    stop = stop or (events[-1][0] + 1e-6 if events else 1e-6)
    level = {"flip_up": 0.0, "flip_dn": 0.0}
    rows = [(0.0, dict(level))]
    for time, name in events:
        rows.append((time - edge / 2, dict(level)))
        level[name] = LEVEL - level[name]
        rows.append((time + edge / 2, dict(level)))
    rows.append((stop, dict(level)))
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in order) + "\n")
        for time, values in rows:
            handle.write(f" {time:.12e} " + " ".join(f"{values[name]:.6e}" for name in order) + "\n")
    return path


def periodic(start, period, count):
    return [start + k * period for k in range(count)]


# --------------------------------------------------------------------------
#  Rates
# --------------------------------------------------------------------------

def test_up_train_rate(tmp_path):
    path = train(tmp_path / "up.txt", up_times=periodic(3e-6, 10e-6, 5))
    flips = fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)
    assert [sign for _, sign in flips] == [1] * 5
    assert fliprate.rate(flips) == pytest.approx(100e3, rel=1e-4)


def test_down_train_is_negative(tmp_path):
    path = train(tmp_path / "down.txt", down_times=periodic(1e-6, 4e-6, 4))
    value = fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(path), 0.6))
    assert value == pytest.approx(-250e3, rel=1e-4)


@pytest.mark.parametrize("wrong", [2.0, 0.5, -1.0])
def test_wrong_rate_is_caught(tmp_path, wrong):
    path = train(tmp_path / "up.txt", up_times=periodic(0.5e-6, 2e-6, 6))
    value = fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(path), 0.6))
    assert value != pytest.approx(500e3 * wrong, rel=1e-3)
    assert value == pytest.approx(500e3, rel=1e-4)


def test_swapped_columns_are_read_by_name(tmp_path):
    path = train(tmp_path / "swapped.txt", up_times=periodic(1e-6, 5e-6, 3), order=("flip_dn", "flip_up"))
    flips = fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)
    assert [sign for _, sign in flips] == [1, 1, 1]


def test_swapped_edges_change_the_sign(tmp_path):
    up = train(tmp_path / "up.txt", up_times=periodic(1e-6, 5e-6, 3))
    down = train(tmp_path / "down.txt", down_times=periodic(1e-6, 5e-6, 3))
    assert fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(up), 0.6)) > 0
    assert fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(down), 0.6)) < 0


def test_rate_skips_a_start_up_burst(tmp_path):
    burst = [0.1e-6, 0.7e-6, 1.3e-6]
    path = train(tmp_path / "burst.txt", up_times=burst + periodic(3e-6, 20e-6, 3), down_times=[2e-6])
    flips = fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)
    assert [sign for _, sign in flips] == [1, 1, 1, -1, 1, 1, 1]
    assert fliprate.rate(flips) == pytest.approx(50e3, rel=1e-4)


def test_rate_needs_a_tail_of_one_sign(tmp_path):
    path = train(tmp_path / "turn.txt", up_times=[1e-6, 2e-6, 9e-6], down_times=[4e-6])
    with pytest.raises(fliprate.WaveformError):
        fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(path), 0.6))


def test_rate_of_one_interval(tmp_path):
    path = train(tmp_path / "two.txt", down_times=[5e-6, 205e-6])
    assert fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)) == pytest.approx(-5e3, rel=1e-4)


def test_flip_times_sit_on_the_edges(tmp_path):
    times = [2e-6, 4.5e-6, 9e-6]
    path = train(tmp_path / "times.txt", up_times=times)
    flips = fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)
    assert [time for time, _ in flips] == pytest.approx(times, abs=1e-12)


# --------------------------------------------------------------------------
#  Settling
# --------------------------------------------------------------------------

def test_settle_time_after_a_disturbance(tmp_path):
    times = [1e-6, 1.5e-6, 3e-6] + periodic(9e-6, 5e-6, 5)
    flips = [(time, +1) for time in times]
    assert fliprate.settle_time(flips, 0.5e-6) == pytest.approx(8.5e-6)


def test_settle_time_waits_for_the_right_sign(tmp_path):
    flips = [(t, -1) for t in periodic(1e-6, 5e-6, 3)] + [(t, +1) for t in periodic(16e-6, 5e-6, 4)]
    assert fliprate.settle_time(flips, 0) == pytest.approx(16e-6)


def test_settle_time_needs_a_periodic_tail():
    flips = [(t, +1) for t in (1e-6, 2e-6, 4e-6, 8e-6, 16e-6)]
    with pytest.raises(fliprate.WaveformError):
        fliprate.settle_time(flips, 0)


def test_settle_command_prints_the_worst(tmp_path, capsys):
    quick = train(tmp_path / "quick.txt", up_times=periodic(2e-6, 5e-6, 6))
    slow = train(tmp_path / "slow.txt", up_times=[3e-6, 4e-6] + periodic(12e-6, 5e-6, 5))
    assert fliprate.main(["--settle", f"{slow}@1e-6", f"{quick}@0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(11.0, rel=1e-3)
    assert fliprate.main(["--settle", f"{quick}@0", f"{slow}@1e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(11.0, rel=1e-3)


# --------------------------------------------------------------------------
#  Settled rate against the packet
# --------------------------------------------------------------------------
# 2 uA into 10 pF with a 1 V window flips at 200 kHz. A comparator stuck
# high fires again at each end of the blanking, about 1.7 MHz.

def test_packet_rate_of_the_high_range():
    assert fliprate.packet_rate(2e-6, 10e-12) == pytest.approx(200e3)
    assert fliprate.packet_rate(-2e-6, 10e-12, scale=1.1) == pytest.approx(-181.818e3, rel=1e-4)
    assert fliprate.packet_rate(250e-9, 0.5e-12, window=0.5) == pytest.approx(1e6)


def test_settled_rate_at_the_packet_passes():
    flips = [(t, +1) for t in [1e-6, 1.6e-6] + periodic(4e-6, 5e-6, 5)]
    assert fliprate.settle_time(flips, 0, expected=200e3) == pytest.approx(4e-6)


def test_stuck_comparator_train_fails(tmp_path):
    path = train(tmp_path / "stuck.txt", up_times=periodic(1e-6, 0.6e-6, 48), stop=30e-6)
    flips = fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)
    assert fliprate.settle_time(flips, 0) == pytest.approx(1e-6)
    with pytest.raises(fliprate.WaveformError):
        fliprate.settle_time(flips, 0, expected=fliprate.packet_rate(2e-6, 10e-12))


def test_stuck_comparator_train_fails_the_command(tmp_path, capsys):
    stuck = train(tmp_path / "stuck.txt", up_times=periodic(1e-6, 0.6e-6, 48), stop=30e-6)
    good = train(tmp_path / "good.txt", up_times=periodic(2e-6, 5e-6, 6))
    common = ["--settle", "--current", "2e-6", "--capacitance", "10e-12"]
    assert fliprate.main(common + [f"{good}@0", f"{stuck}@0"]) == 1
    assert fliprate.main(common + [f"{stuck}@0", f"{good}@0"]) == 1
    captured = capsys.readouterr()
    assert "settle_us =" not in captured.out
    assert "1667 kHz" in captured.err


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.08, 0.92])
def test_settled_rate_off_by_a_factor_fails(factor):
    flips = [(t, +1) for t in periodic(2e-6, 5e-6 / factor, 6)]
    with pytest.raises(fliprate.WaveformError):
        fliprate.settle_time(flips, 0, expected=200e3)


def test_settled_rate_of_the_wrong_sign_fails():
    flips = [(t, -1) for t in periodic(2e-6, 5e-6, 6)]
    with pytest.raises(fliprate.WaveformError):
        fliprate.settle_time(flips, 0, expected=200e3)
    assert fliprate.settle_time(flips, 0, expected=-200e3) == pytest.approx(2e-6)


def test_settled_rate_follows_the_mim_scale(tmp_path, capsys):
    path = train(tmp_path / "slow.txt", up_times=periodic(2e-6, 5.5e-6, 6))
    common = ["--settle", "--current", "2e-6", "--capacitance", "10e-12", f"{path}@1e-6"]
    assert fliprate.main(common + ["--scale", "1.1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(1.0, rel=1e-3)
    assert fliprate.main(common + ["--scale", "1.0"]) == 1


def test_current_needs_a_capacitance(tmp_path):
    path = train(tmp_path / "up.txt", up_times=periodic(2e-6, 5e-6, 6))
    with pytest.raises(SystemExit):
        fliprate.main(["--settle", "--current", "2e-6", f"{path}@0"])


def test_tally_counts_each_direction(tmp_path, capsys):
    up = train(tmp_path / "up.txt", up_times=[1e-6])
    mixed = train(tmp_path / "mixed.txt", up_times=[1e-6, 4e-6], down_times=[2e-6, 3e-6, 5e-6])
    assert fliprate.main(["--tally", "--name", "margin", str(up), str(mixed)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"margin_up_1": "1", "margin_down_1": "0", "margin_up_2": "2", "margin_down_2": "3"}


def test_tally_fails_on_a_garbled_file(capsys):
    assert fliprate.main(["--tally", str(HERE / "cases" / "garbled_toggles.txt")]) == 1
    assert "_up_" not in capsys.readouterr().out


def test_count_command_gives_the_net_flips(tmp_path, capsys):
    up = train(tmp_path / "up.txt", up_times=[1e-6])
    mixed = train(tmp_path / "mixed.txt", up_times=[1e-6], down_times=[2e-6, 3e-6])
    assert fliprate.main(["--count", "--name", "net", str(up), str(mixed)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"net_flips_1": "1", "net_flips_2": "-1"}


# --------------------------------------------------------------------------
#  Bad input
# --------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(fliprate.WaveformError):
        fliprate.read_toggles(HERE / "cases" / "garbled_toggles.txt")


def test_garbled_file_exits_non_zero():
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "fliprate.py"), str(HERE / "cases" / "garbled_toggles.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "fliprate:" in done.stderr
    assert "rate_khz" not in done.stdout


def test_missing_file_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(HERE.parent / "tools" / "fliprate.py"), str(tmp_path / "absent.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "fliprate:" in done.stderr


def test_missing_column_fails(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(flip_up)\n 0 0\n 1e-6 1.2\n 2e-6 0\n")
    with pytest.raises(fliprate.WaveformError):
        fliprate.read_toggles(path)


def test_one_flip_has_no_rate(tmp_path):
    path = train(tmp_path / "single.txt", up_times=[1e-6])
    with pytest.raises(fliprate.WaveformError):
        fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(path), 0.6))


# --------------------------------------------------------------------------
#  Gain fits
# --------------------------------------------------------------------------

def test_linear_points_have_no_deviation():
    currents = [50e-9, 1e-6, 5e-6]
    rates = [1e11 * i for i in currents]
    gain = gainfit.gain_through_zero(currents, rates)
    assert gain == pytest.approx(1e11)
    assert gainfit.deviation_pct(currents, rates, gain) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_found_in_either_order(order):
    currents = [50e-9, 1e-6, 5e-6][::order]
    rates = [1e11 * i for i in currents]
    rates[currents.index(5e-6)] *= 0.98
    gain = gainfit.gain_through_zero(currents, rates)
    expected = max(abs(f - gain * i) / (gain * i) for i, f in zip(currents, rates)) * 100
    assert gainfit.deviation_pct(currents, rates, gain) == pytest.approx(expected)
    assert 0.5 < gainfit.deviation_pct(currents, rates, gain) < 2.0


def test_mean_fit_reads_a_smaller_deviation():
    currents = [50e-9, 0.5e-6, 5e-6]
    rates = [1e11 * i * (1 - 0.01 * i / 5e-6) for i in currents]
    least = gainfit.gain_through_zero(currents, rates)
    mean = gainfit.gain_mean(currents, rates)
    assert gainfit.deviation_pct(currents, rates, mean) < 0.85 * gainfit.deviation_pct(currents, rates, least)


def test_slope_removes_an_offset():
    currents = [0.5e-6, 2e-6]
    rates = [1e11 * i + 3e3 for i in currents]
    assert gainfit.slope(currents, rates) == pytest.approx(1e11)


def test_ratio_from_files(tmp_path, capsys):
    def points(name, current, gain):
        period = 1 / (current * gain)
        return f"{current}={train(tmp_path / name, up_times=periodic(1e-6, period, 4))}"

    high = [points("h1.txt", 0.5e-6, 1e11), points("h2.txt", 2e-6, 1e11)]
    low = [points("l1.txt", 25e-9, 2e12), points("l2.txt", 100e-9, 2e12)]
    assert gainfit.main(["ratio", *high, "--low", *low]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_ratio"]) == pytest.approx(20.0, rel=1e-3)
    assert gainfit.main(["ratio", *low, "--low", *high]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_ratio"]) == pytest.approx(0.05, rel=1e-3)


def test_gainfit_fails_on_a_garbled_point():
    assert gainfit.main(["linearity", f"1e-6={HERE / 'cases' / 'garbled_toggles.txt'}", "2e-6=absent.txt"]) == 1
