#!/usr/bin/env python3
# ==========================================================================
#  simtime.py -- ngspice time, steps and flips of a signoff run
# ==========================================================================
"""Tabulate where the ngspice time of a signoff run goes, bench by bench.

Each run folder under SPEC/BENCH/ holds the deck (run.sp) and its log
(run.log), or a command's line (command.log.cmd) and its log (command.log).
The run's time is the span from the deck's write to the log's last write,
which for a one-thread ngspice run is its CPU time. Time
points are the 'Transient timepoints' lines that the decks print with
rusage after each transient, and flips are the toggle edges of the flips_*
files that a deck writes, or its own 'flips = N' lines.
"""

import argparse
import re
import sys
from pathlib import Path

import fliprate

POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.MULTILINE)
FLIPS = re.compile(r"^flips\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


# --------------------------------------------------------------------------
#  One run folder
# --------------------------------------------------------------------------

def run_files(folder):
    for deck, log in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        if (folder / deck).is_file():
            return folder / deck, folder / log
    return None, None


def run_figures(folder):
    deck, log = run_files(folder)
    if deck is None or not log.is_file():
        raise fliprate.WaveformError(f"{folder}: no run.sp and run.log, or command.log.cmd and command.log")
    text = log.read_text(errors="replace")
    seconds = max(log.stat().st_mtime - deck.stat().st_mtime, 0.0)
    points = sum(int(found) for found in POINTS.findall(text))
    files = sorted(folder.glob("flips_*"))
    if files:
        flips = sum(len(fliprate.signed_flips(*fliprate.read_toggles(path), 0.6)) for path in files)
    else:
        flips = sum(round(float(found)) for found in FLIPS.findall(text))
    return seconds, points, flips


# --------------------------------------------------------------------------
#  Table
# --------------------------------------------------------------------------

def table(spec):
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if run_files(path)[0] is not None)
        if not runs:
            continue
        seconds = points = flips = 0
        for folder in runs:
            run_seconds, run_points, run_flips = run_figures(folder)
            seconds += run_seconds
            points += run_points
            flips += run_flips
        rows.append((bench.name, len(runs), flips, points, seconds))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"simtime: {args.spec} is not a folder", file=sys.stderr)
        return 1
    try:
        rows = table(args.spec)
    except (fliprate.WaveformError, OSError) as error:
        print(f"simtime: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"simtime: no runs under {args.spec}", file=sys.stderr)
        return 1

    print(f"{'bench':<16} {'runs':>5} {'flips':>6} {'points':>8} {'points/flip':>12} {'core-min':>9}")
    total_minutes = 0.0
    for name, runs, flips, points, seconds in rows:
        per_flip = f"{points / flips:.0f}" if flips and points else "-"
        print(f"{name:<16} {runs:>5} {flips:>6} {points:>8} {per_flip:>12} {seconds / 60:>9.1f}")
        total_minutes += seconds / 60
    print(f"{'total':<16} {'':>5} {'':>6} {'':>8} {'':>12} {total_minutes:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
