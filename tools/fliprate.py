#!/usr/bin/env python3
# ==========================================================================
#  fliprate.py -- signed flip times and rates from toggle waveforms
# ==========================================================================
"""Read the FLIP_UP and FLIP_DN toggles that a deck writes with wrdata.

The file holds a header line of vector names (ngspice wr_vecnames) and rows
of time followed by the two toggle voltages (wr_singlescale). Every change of
FLIP_UP is one flip up and every change of FLIP_DN one flip down.
"""

import argparse
import math
import sys


class WaveformError(Exception):
    pass


# --------------------------------------------------------------------------
#  Reading
# --------------------------------------------------------------------------

def read_toggles(path, up="flip_up", down="flip_dn"):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    columns = {}
    for wanted in (up, down):
        found = [index for index, name in enumerate(names) if wanted in name]
        if len(found) != 1:
            raise WaveformError(f"{path}: no single column named like {wanted!r} in {' '.join(lines[0])}")
        columns[wanted] = found[0]

    times, ups, downs = [], [], []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: expected {len(names)} finite values")
        if times and values[0] < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        ups.append(values[columns[up]])
        downs.append(values[columns[down]])
    return times, ups, downs


# --------------------------------------------------------------------------
#  Edges
# --------------------------------------------------------------------------

def crossings(times, values, threshold):
    """Times at which the waveform crosses the threshold, either way."""
    found = []
    above = values[0] > threshold
    for index in range(1, len(values)):
        now = values[index] > threshold
        if now != above:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            found.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
            above = now
    return found


def signed_flips(times, ups, downs, threshold):
    flips = [(t, +1) for t in crossings(times, ups, threshold)]
    flips += [(t, -1) for t in crossings(times, downs, threshold)]
    return sorted(flips)


def periodic_start(flips, tolerance=0.02):
    """Index of the first flip of the periodic tail of the record.

    The tail has one sign throughout and every interval within the
    tolerance of the last one.
    """
    if len(flips) < 2:
        raise WaveformError(f"{len(flips)} flips; a rate needs at least two")
    times = [time for time, _ in flips]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    if gaps[-1] <= 0:
        raise WaveformError("flips share one time")
    last_sign, last_gap = flips[-1][1], gaps[-1]
    first = len(gaps)
    for index in range(len(gaps) - 1, -1, -1):
        if flips[index][1] != last_sign or abs(gaps[index] - last_gap) > tolerance * last_gap:
            break
        first = index
    if first == len(gaps):
        raise WaveformError("the last two flips differ in sign, so the record has no periodic tail")
    return first


def rate(flips):
    """Signed flip rate of the periodic tail, which skips a start-up burst."""
    first = periodic_start(flips)
    span = flips[-1][0] - flips[first][0]
    return flips[-1][1] * (len(flips) - 1 - first) / span


def settle_time(flips, start, tolerance=0.02, intervals=3):
    """Time from start to the first flip of the periodic tail.

    The tail must hold at least the given number of intervals.
    """
    if len(flips) < intervals + 1:
        raise WaveformError(f"{len(flips)} flips; settling needs {intervals + 1} or more")
    first = periodic_start(flips, tolerance)
    if len(flips) - 1 - first < intervals:
        raise WaveformError(f"only {len(flips) - 1 - first} periodic intervals at the end of the record")
    return max(flips[first][0] - start, 0.0)


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+", help="toggle files; with --settle, FILE@START in s")
    parser.add_argument("--threshold", type=float, default=0.6, help="toggle threshold in V")
    parser.add_argument("--name", default="rate", help="figure name printed for each file")
    parser.add_argument("--times", action="store_true", help="also print each flip")
    parser.add_argument("--settle", action="store_true", help="print settle_us, the worst settling time")
    parser.add_argument("--count", action="store_true", help="print the net signed flips of each file")
    args = parser.parse_args(argv)

    try:
        if args.settle:
            worst = 0.0
            for number, word in enumerate(args.files, start=1):
                path, separator, start = word.rpartition("@")
                if not separator:
                    raise WaveformError(f"{word!r} is not FILE@START")
                flips = signed_flips(*read_toggles(path), args.threshold)
                settle = settle_time(flips, float(start))
                print(f"settle_us_{number} = {settle * 1e6:.4g}")
                worst = max(worst, settle)
            print(f"settle_us = {worst * 1e6:.4g}")
            return 0
        for number, path in enumerate(args.files, start=1):
            flips = signed_flips(*read_toggles(path), args.threshold)
            if args.count:
                print(f"{args.name}_flips_{number} = {sum(sign for _, sign in flips)}")
                continue
            if args.times:
                for time, sign in flips:
                    print(f"flip {time:.9e} {sign:+d}")
            suffix = f"_{number}" if len(args.files) > 1 else ""
            print(f"{args.name}_khz{suffix} = {rate(flips) / 1e3:.6g}")
    except (WaveformError, ValueError) as error:
        print(f"fliprate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
