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


def settle_time(flips, start, tolerance=0.02, intervals=3, expected=None, rate_tolerance=0.05):
    """Time from start to the first flip of the periodic tail.

    The tail must hold at least the given number of intervals. With an
    expected signed rate, the tail must also run at that rate within the
    rate tolerance.
    """
    if len(flips) < intervals + 1:
        raise WaveformError(f"{len(flips)} flips; settling needs {intervals + 1} or more")
    first = periodic_start(flips, tolerance)
    if len(flips) - 1 - first < intervals:
        raise WaveformError(f"only {len(flips) - 1 - first} periodic intervals at the end of the record")
    if expected is not None:
        settled = flips[-1][1] * (len(flips) - 1 - first) / (flips[-1][0] - flips[first][0])
        if abs(settled - expected) > rate_tolerance * abs(expected):
            raise WaveformError(f"the periodic tail runs at {settled / 1e3:.4g} kHz, "
                                f"not within {rate_tolerance:.0%} of {expected / 1e3:.4g} kHz")
    return max(flips[first][0] - start, 0.0)


def packet_rate(current, capacitance, scale=1.0, window=1.0):
    """Signed flip rate that a current gives with one packet C x window."""
    if not capacitance > 0 or not scale > 0 or not window > 0:
        raise WaveformError("capacitance, scale and window must be positive")
    return current / (capacitance * scale * window)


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
    parser.add_argument("--tally", action="store_true", help="print the flips up and the flips down of each file")
    parser.add_argument("--current", type=float, help="with --settle, input current in A")
    parser.add_argument("--capacitance", type=float, help="with --settle, flipped capacitance in F")
    parser.add_argument("--scale", type=float, default=1.0, help="MIM scale of the corner")
    parser.add_argument("--window", type=float, default=1.0, help="VR+ - VR- in V")
    parser.add_argument("--rate-tolerance", type=float, default=0.05, help="settled rate tolerance, relative")
    args = parser.parse_args(argv)
    if (args.current is None) != (args.capacitance is None):
        parser.error("--current and --capacitance go together")
    if not args.rate_tolerance > 0:
        parser.error("--rate-tolerance must be positive")

    try:
        if args.settle:
            expected = None
            if args.current is not None:
                expected = packet_rate(args.current, args.capacitance, args.scale, args.window)
            worst = 0.0
            for number, word in enumerate(args.files, start=1):
                path, separator, start = word.rpartition("@")
                if not separator:
                    raise WaveformError(f"{word!r} is not FILE@START")
                flips = signed_flips(*read_toggles(path), args.threshold)
                try:
                    settle = settle_time(flips, float(start), expected=expected,
                                         rate_tolerance=args.rate_tolerance)
                except WaveformError as error:
                    raise WaveformError(f"{path}: {error}") from None
                print(f"settle_us_{number} = {settle * 1e6:.4g}")
                worst = max(worst, settle)
            print(f"settle_us = {worst * 1e6:.4g}")
            return 0
        for number, path in enumerate(args.files, start=1):
            flips = signed_flips(*read_toggles(path), args.threshold)
            if args.count:
                print(f"{args.name}_flips_{number} = {sum(sign for _, sign in flips)}")
                continue
            if args.tally:
                print(f"{args.name}_up_{number} = {sum(sign > 0 for _, sign in flips)}")
                print(f"{args.name}_down_{number} = {sum(sign < 0 for _, sign in flips)}")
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
