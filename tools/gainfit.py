#!/usr/bin/env python3
# ==========================================================================
#  gainfit.py -- converter gain, linearity and range ratio from flips
# ==========================================================================
"""Fit flip rates against input currents.

Each argument is CURRENT=FILE, the input current in A and the toggle file
that the deck wrote at that current (see fliprate.py).
"""

import argparse
import sys

import fliprate


# --------------------------------------------------------------------------
#  Fits
# --------------------------------------------------------------------------

def gain_through_zero(currents, rates):
    """Least-squares gain of rate against current, through the origin."""
    return sum(i * f for i, f in zip(currents, rates)) / sum(i * i for i in currents)


def gain_mean(currents, rates):
    return sum(f / i for i, f in zip(currents, rates)) / len(currents)


def deviation_pct(currents, rates, gain):
    """Largest deviation of any point from the gain, in percent of reading."""
    return max(abs(f - gain * i) / abs(gain * i) for i, f in zip(currents, rates)) * 100


def range_gain(currents, rates):
    """Gain of one range: the slope where it has two currents or more,
    rate over current where it has one."""
    if len(currents) == 1:
        return rates[0] / currents[0]
    return slope(currents, rates)


def slope(currents, rates):
    """Gain between the lowest and the highest current, free of any offset."""
    low = min(range(len(currents)), key=lambda k: currents[k])
    high = max(range(len(currents)), key=lambda k: currents[k])
    if currents[high] == currents[low]:
        raise fliprate.WaveformError("a slope needs two different currents")
    return (rates[high] - rates[low]) / (currents[high] - currents[low])


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------

def pairs(words):
    found = []
    for word in words:
        current, separator, path = word.partition("=")
        if not separator:
            raise fliprate.WaveformError(f"{word!r} is not CURRENT=FILE")
        try:
            value = float(current)
        except ValueError:
            raise fliprate.WaveformError(f"{current!r} is not a current") from None
        if value == 0:
            raise fliprate.WaveformError("a zero current has no gain")
        found.append((value, path))
    return found


def label(current):
    """Current in nA as a figure name, with minus spelt out."""
    name = f"{abs(current) * 1e9:.0f}na"
    return name if current > 0 else "minus_" + name


def rates_of(found, threshold):
    currents = [current for current, _ in found]
    rates = [fliprate.rate(fliprate.signed_flips(*fliprate.read_toggles(path), threshold)) for _, path in found]
    return currents, rates


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["linearity", "ratio"])
    parser.add_argument("points", nargs="+", help="CURRENT=FILE; for ratio, high range first, then --low")
    parser.add_argument("--low", nargs="+", default=[], help="ratio: the low range's CURRENT=FILE")
    parser.add_argument("--opposite", help="linearity: CURRENT=FILE of the other sign, held to the same gain")
    parser.add_argument("--threshold", type=float, default=0.6)
    args = parser.parse_args(argv)

    try:
        currents, rates = rates_of(pairs(args.points), args.threshold)
        for current, value in zip(currents, rates):
            print(f"rate_khz_at_{label(current)} = {value / 1e3:.6g}")
        if args.mode == "linearity":
            if len(currents) < 2:
                raise fliprate.WaveformError("linearity needs two currents or more")
            least = gain_through_zero(currents, rates)
            mean = gain_mean(currents, rates)
            print(f"gain_khz_per_ua = {least * 1e-9:.6g}")
            print(f"deviation_pct = {deviation_pct(currents, rates, least):.4f}")
            print(f"deviation_mean_fit_pct = {deviation_pct(currents, rates, mean):.4f}")
            if args.opposite:
                found = pairs([args.opposite])
                if (found[0][0] > 0) == (currents[0] > 0):
                    raise fliprate.WaveformError("the opposite point must have the other sign")
                opposite_currents, opposite_rates = rates_of(found, args.threshold)
                print(f"rate_khz_at_{label(opposite_currents[0])} = {opposite_rates[0] / 1e3:.6g}")
                print(f"deviation_opposite_pct = "
                      f"{deviation_pct(opposite_currents, opposite_rates, least):.4f}")
        else:
            if not args.low:
                raise fliprate.WaveformError("ratio needs the low range's points after --low")
            low_currents, low_rates = rates_of(pairs(args.low), args.threshold)
            for current, value in zip(low_currents, low_rates):
                print(f"rate_low_khz_at_{current * 1e9:.0f}na = {value / 1e3:.6g}")
            # A single point a range carries the loop delay in its gain, which
            # cancels in the ratio only where both ranges flip at one rate, so
            # the rate difference is printed beside the ratio.
            if len(currents) == 1 or len(low_currents) == 1:
                if len(currents) != len(low_currents):
                    raise fliprate.WaveformError("ratio needs one point in each range or two or more in each")
                print(f"rate_difference_pct = {100 * (low_rates[0] / rates[0] - 1):.3f}")
            high_gain = range_gain(currents, rates)
            low_gain = range_gain(low_currents, low_rates)
            print(f"gain_high_khz_per_ua = {high_gain * 1e-9:.6g}")
            print(f"gain_low_khz_per_ua = {low_gain * 1e-9:.6g}")
            print(f"gain_ratio = {low_gain / high_gain:.5f}")
    except fliprate.WaveformError as error:
        print(f"gainfit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
