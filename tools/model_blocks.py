#!/usr/bin/env python3
# ==========================================================================
#  model_blocks.py -- block parameters of the real-number model
# ==========================================================================

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fliprate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LEAVES = ["ladder", "bias", "comparator_hi", "comparator_lo", "flip_control", "down_shifter"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
TRIP_LINE = re.compile(r"^\.param trip_hi=\S+ trip_lo=\S+$", re.MULTILINE)
CAPACITANCE_LINE = re.compile(r"^\.param c_hi_run=\S+ c_lo_run=\S+ c_fix_run=\S+$", re.MULTILINE)
LOG_ERROR = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|no such vector",
                       re.IGNORECASE | re.MULTILINE)

RANGES = ("hi", "lo")
RATE_POINTS = ("hi_50n", "hi_2u", "lo_5n", "lo_200n")
# The rates deck loops over its points; each point runs in an ngspice run
# of its own, so that no operating point starts from the last run's state.
RATE_FIRST = re.compile(r"^let k = 0$", re.MULTILINE)
RATE_BOUND = re.compile(r"^while k lt 4$", re.MULTILINE)
CALIBRATION_CURRENT = 2e-12
DELAY_WINDOW = (-30e-9, 300e-9)


class BlockError(Exception):
    pass


# --------------------------------------------------------------------------
#  Decks and logs
# --------------------------------------------------------------------------

def deck(name, header, cells, replacements=()):
    """The deck's text after the corner header and the cells, with its
    includes made absolute and each (pattern, line) replaced once."""
    path = DECKS / f"{name}.sp"
    text = path.read_text()
    title, _, body = text.partition("\n")
    body = INCLUDE.sub(lambda found: f".include {(path.parent / found.group(1)).resolve()}", body)
    for pattern, line in replacements:
        body, count = pattern.subn(line, body)
        if count != 1:
            raise BlockError(f"{name}: {count} lines match {pattern.pattern!r}, expected one")
    lines = [title, f".include {header}"] + [f".include {cell}" for cell in cells]
    return "\n".join(lines) + "\n" + body


def log_errors(log):
    return [line.strip() for line in log.splitlines() if LOG_ERROR.search(line)]


def values(log, names, deck_name):
    """Each named value printed once as 'name = number'."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", log, re.MULTILINE)
        if len(matches) != 1:
            raise BlockError(f"{deck_name}: {len(matches)} lines give {name}, expected one")
        try:
            number = float(matches[0])
        except ValueError:
            raise BlockError(f"{deck_name}: {name} = {matches[0]!r} is not a number") from None
        if not math.isfinite(number):
            raise BlockError(f"{deck_name}: {name} is {number}")
        found[name] = number
    return found


def simulate(name, text, folder):
    """Run one deck on one thread and return its log and CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = log_path.read_text()
    errors = log_errors(log)
    if result.returncode != 0 or errors:
        raise BlockError(f"{name}: {errors[0] if errors else 'ngspice exited with ' + str(result.returncode)}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, seconds


# --------------------------------------------------------------------------
#  Fits
# --------------------------------------------------------------------------

def window_and_trip(found):
    """Ladder window and static trip points from the trip deck."""
    vr_hi, vr_lo = found["window_hi"], found["window_lo"]
    if not 0 < vr_hi < 1 or not 0 < vr_lo < 1:
        raise BlockError(f"trip: ladder window {vr_hi:.4g} V and {vr_lo:.4g} V")
    return {
        "vr_hi": vr_hi,
        "vr_lo": vr_lo,
        "trip_hi": found["crossing_hi"] - vr_hi,
        "trip_lo": -found["crossing_lo"] - vr_lo,
    }


def capacitance(found, index):
    """Feedback of one range from its ramp and its two landings.

    The second ramp runs from the first landing to the second flip, so its
    charge over its swing is the feedback averaged over the window. Each
    flip gives a landing ratio, and the packet is the feedback times the
    swing from landing to trip.
    """
    current = found[f"current_{index}"]
    swing = found[f"before_back_{index}"] - found[f"after_{index}"]
    if current <= 0 or swing <= 0:
        raise BlockError(f"capacitance: run {index} has a current of {current:.3g} A and a swing of {swing:.3g} V")
    feedback = current * found[f"second_{index}"] / swing
    ratios = []
    for before, after in (("before", "after"), ("before_back", "after_back")):
        flipped_from = found[f"{before}_{index}"]
        if flipped_from <= 0:
            raise BlockError(f"capacitance: run {index} flips at {flipped_from:.3g} V")
        ratios.append(-found[f"{after}_{index}"] / flipped_from)
    ratio = sum(ratios) / 2
    if not -1 < ratio < 1:
        raise BlockError(f"capacitance: run {index} lands at {ratio:.3g} of its flip")
    flipped = feedback * (1 + ratio) / 2
    return {"flipped": flipped, "fixed": feedback - flipped, "ratio": ratio, "ratios": ratios}


def delays(found, count):
    """Slopes in ascending order with the delay of each comparator."""
    rows = []
    for index in range(count):
        slope = found[f"slope_{index}"]
        upper, lower = found[f"delay_hi_{index}"], found[f"delay_lo_{index}"]
        if slope <= 0:
            raise BlockError(f"delay: slope {slope:.3g} V/s")
        for label, delay in (("upper", upper), ("lower", lower)):
            if not DELAY_WINDOW[0] < delay < DELAY_WINDOW[1]:
                raise BlockError(f"delay: {label} delay of {delay:.3g} s at {slope:.3g} V/s, "
                                 "so the switch did not break on this crossing")
        rows.append((slope, upper, lower))
    rows.sort()
    if any(later[0] == earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BlockError("delay: a slope is repeated")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def leakage(found, feedback, count=3):
    """Mean zero-input current of the start points, each calibrated by the
    known current, in A and positive when it counts up. Each calibration
    must agree with the low-range feedback that the capacitance deck gave
    within 30%."""
    currents = []
    for index in range(count):
        zero, known = found[f"slope_zero_{index}"], found[f"slope_known_{index}"]
        per_amp = (known - zero) / CALIBRATION_CURRENT
        if per_amp <= 0 or abs(1 / per_amp - feedback) > 0.3 * feedback:
            feedback = 1e12 / per_amp if per_amp else math.inf
            raise BlockError(f"leakage: start {index} calibrates to {feedback:.3g} pF of feedback")
        currents.append(zero / per_amp)
    return sum(currents) / count, currents


def noise(found):
    result = {}
    for index, label in enumerate(RANGES):
        value = found[f"noise_{index}"]
        if value <= 0:
            raise BlockError(f"noise: {label} range gives {value:.3g} A rms")
        result[f"noise_{label}"] = value
    return result


def flip_rate(path, expected, threshold):
    """Rate of a positioned run from its first to its last flip up, which
    must be exactly the expected number of flips."""
    try:
        times, ups, downs = fliprate.read_toggles(path)
    except fliprate.WaveformError as error:
        raise BlockError(str(error)) from None
    flips = fliprate.signed_flips(times, ups, downs, threshold)
    if len(flips) != expected or any(sign != 1 for _, sign in flips):
        signs = "".join("+" if sign > 0 else "-" for _, sign in flips)
        raise BlockError(f"{path}: flips {signs or 'none'}, expected {expected} up")
    span = flips[-1][0] - flips[0][0]
    if span <= 0:
        raise BlockError(f"{path}: flips share one time")
    return (expected - 1) / span


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------

def environment():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDDL")
        settings = {name: os.environ[name] for name in names}
    except KeyError as missing:
        raise BlockError(f"{missing.args[0]} is not set; run this through signoff") from None
    try:
        vddl = float(settings["SIGNOFF_VDDL"])
    except ValueError:
        raise BlockError("SIGNOFF_VDDL must be a number") from None
    return settings, vddl


def measure(header, netlist, folder, vddl):
    leaves = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
    for path in [header, netlist, *leaves]:
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    cells = [netlist, *leaves]
    cpu = {}
    result = {}

    # Window and trip points
    log, cpu["trip"] = simulate("trip", deck("trip", header, cells), folder)
    result.update(window_and_trip(values(log, ["window_hi", "window_lo", "crossing_hi", "crossing_lo"], "trip")))

    # Capacitance and offset
    log, cpu["capacitance"] = simulate("capacitance", deck("capacitance", header, cells), folder)
    names = [f"{stem}_{index}" for index in range(2)
             for stem in ("current", "second", "offset", "before", "after", "before_back", "after_back")]
    found = values(log, names, "capacitance")
    high, low = capacitance(found, 0), capacitance(found, 1)
    result["c_hi"] = high["flipped"]
    result["c_lo"] = low["flipped"]
    result["c_fix"] = low["fixed"]
    result["vos"] = found["offset_0"]

    # Loop delay and blanking
    trip_line = f".param trip_hi={result['trip_hi']:.6e} trip_lo={result['trip_lo']:.6e}"
    log, cpu["delay"] = simulate("delay", deck("delay", header, cells, [(TRIP_LINE, trip_line)]), folder)
    names = [f"{stem}_{index}" for index in range(4) for stem in ("slope", "delay_hi", "delay_lo")]
    found = values(log, names + ["blanking"], "delay")
    result["slopes"], result["delay_hi"], result["delay_lo"] = delays(found, 4)
    if found["blanking"] <= 0:
        raise BlockError(f"delay: blanking of {found['blanking']:.3g} s")
    result["blanking"] = found["blanking"]

    # Zero-input current
    log, cpu["leakage"] = simulate("leakage", deck("leakage", header, cells), folder)
    names = [f"{stem}_{index}" for index in range(3) for stem in ("slope_zero", "slope_known")]
    result["ileak"], _ = leakage(values(log, names, "leakage"), result["c_lo"] + result["c_fix"])

    # Noise
    log, cpu["noise"] = simulate("noise", deck("noise", header, cells), folder)
    result.update(noise(values(log, ["noise_0", "noise_1"], "noise")))

    # Transistor flip rates
    capacitance_line = (f".param c_hi_run={result['c_hi']:.6e} c_lo_run={result['c_lo']:.6e} "
                        f"c_fix_run={result['c_fix']:.6e}")
    result["rates"], cpu["rates"] = {}, 0.0
    for index, point in enumerate(RATE_POINTS):
        name = f"rates_run_{index}"
        replacements = [(CAPACITANCE_LINE, capacitance_line), (RATE_FIRST, f"let k = {index}"),
                        (RATE_BOUND, f"while k lt {index + 1}")]
        log, seconds = simulate(name, deck("rates", header, cells, replacements), folder)
        cpu["rates"] += seconds
        expected = values(log, [f"flips_expected_{index}"], name)
        result["rates"][point] = flip_rate(folder / f"rates_{index}", int(expected[f"flips_expected_{index}"]),
                                           vddl / 2)
    return result, cpu


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: model_blocks.py OUT.json", file=sys.stderr)
        return 2
    output = Path(argv[0])
    try:
        settings, vddl = environment()
        result, cpu = measure(Path(settings["SIGNOFF_HEADER"]), Path(settings["SIGNOFF_NETLIST"]),
                              Path(settings["SIGNOFF_DIR"]), vddl)
    except (BlockError, OSError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1

    ordered = {"corner": settings["SIGNOFF_CORNER"]}
    for key in ("c_hi", "c_lo", "c_fix", "vr_hi", "vr_lo", "trip_hi", "trip_lo", "slopes",
                "delay_hi", "delay_lo", "blanking", "vos", "ileak", "noise_hi", "noise_lo", "rates"):
        ordered[key] = result[key]
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(ordered, indent=2) + "\n")
    partial.replace(output)

    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"c_hi_pf = {result['c_hi'] * 1e12:.5g}")
    print(f"c_lo_pf = {result['c_lo'] * 1e12:.5g}")
    print(f"c_fix_pf = {result['c_fix'] * 1e12:.5g}")
    print(f"trip_hi_mv = {result['trip_hi'] * 1e3:.4g}")
    print(f"trip_lo_mv = {result['trip_lo'] * 1e3:.4g}")
    print(f"blanking_ns = {result['blanking'] * 1e9:.4g}")
    for point, rate in result["rates"].items():
        print(f"rate_{point}_khz = {rate / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
