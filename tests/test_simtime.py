# ==========================================================================
#  test_simtime.py -- time, points and flips of a signoff run
# ==========================================================================

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
sys.path.insert(0, str(HERE))

import simtime  # noqa: E402
from test_fliprate import periodic, train  # noqa: E402


def run_folder(spec, bench, name, seconds, log="", flips=None):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text(log)
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    for number, times in enumerate(flips or []):
        train(folder / f"flips_{number}", up_times=times)
    return folder


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

def test_runs_add_up_by_bench(tmp_path):
    run_folder(tmp_path, "ratio", "tt", 120, "Transient timepoints = 900\nTransient timepoints = 600\n",
               [periodic(1e-6, 5e-6, 3), periodic(1e-6, 5e-6, 4)])
    run_folder(tmp_path, "ratio", "slow", 60, "Transient timepoints = 500\n", [periodic(1e-6, 5e-6, 2)])
    run_folder(tmp_path, "convert", "tt_iin_4e-06", 300, "Transient timepoints = 4000\nflips = 33\n")
    rows = {name: rest for name, *rest in simtime.table(tmp_path)}
    assert rows["ratio"] == [2, 9, 2000, 180]
    assert rows["convert"] == [1, 33, 4000, 300]


def test_down_flips_count_too(tmp_path):
    folder = run_folder(tmp_path, "recovery", "tt", 10, "Transient timepoints = 10\n")
    train(folder / "flips_0", down_times=periodic(1e-6, 2e-6, 5))
    assert simtime.run_figures(folder) == (10, 10, 5)


def test_command_bench_counts_too(tmp_path):
    folder = tmp_path / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 tools/power.py\n")
    (folder / "command.log").write_text("Transient timepoints = 3000\nTransient timepoints = 700\n")
    os.utime(folder / "command.log.cmd", (1000.0, 1000.0))
    os.utime(folder / "command.log", (1240.0, 1240.0))
    assert simtime.table(tmp_path) == [("power", 1, 0, 3700, 240)]


def test_table_prints_core_minutes(tmp_path, capsys):
    run_folder(tmp_path, "leakage", "fast", 90, "Transient timepoints = 100\n")
    assert simtime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["leakage", "1", "0", "100", "-", "1.5"]
    assert lines[-1].split() == ["total", "1.5"]


# --------------------------------------------------------------------------
#  Missing and garbled input
# --------------------------------------------------------------------------

def test_missing_log_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, "noise", "tt", 5)
    (folder / "run.log").unlink()
    (folder / "run.sp").touch()
    assert simtime.main([str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().err


def test_garbled_flips_file_fails(tmp_path):
    folder = run_folder(tmp_path, "linearity", "tt", 5, "Transient timepoints = 10\n")
    (folder / "flips_0").write_text(" time v(flip_up) v(flip_dn)\n 0 1.2 oops\n 1e-6 0 0\n")
    assert simtime.main([str(tmp_path)]) == 1


def test_empty_or_absent_folder_fails(tmp_path):
    assert simtime.main([str(tmp_path)]) == 1
    assert simtime.main([str(tmp_path / "absent")]) == 1
