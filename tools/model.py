#!/usr/bin/env python3
# ==========================================================================
#  model.py -- fit, run and judge the real-number model
# ==========================================================================
"""Fit heron_model from block simulations and print the model's figures.

Inside signoff (bench model) the block simulations of tools/model_blocks.py
run first at the corner. With --blocks the fitted values of an earlier run
are taken, which is how the long records of make model-records are made.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "rtl" / "heron_model.sv"
BENCHES = {"rate": ROOT / "model" / "flip_rate_tb.sv",
           "words": ROOT / "model" / "word_record_tb.sv"}

FULL_SCALE = 5e-6
FRAME = 0.1
WORDS = 100
SWEEP_POINTS = 20
NOMINAL_PACKET_LO = 0.5e-12 * 1.0

# Transistor check points: name, range, current
AGREEMENT = [("hi_50n", 1, 50e-9), ("hi_2u", 1, 2e-6),
             ("lo_5n", 0, 5e-9), ("lo_200n", 0, 200e-9)]

SCALARS = ["c_hi", "c_lo", "c_fix", "vr_hi", "vr_lo", "trip_hi", "trip_lo",
           "blanking", "vos", "ileak", "noise_hi", "noise_lo"]


class ModelError(Exception):
    pass


# --------------------------------------------------------------------------
#  Parameters
# --------------------------------------------------------------------------

def read_blocks(path):
    try:
        blocks = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read {path}: {error}")
    missing = [key for key in SCALARS + ["slopes", "delay_hi", "delay_lo", "rates"]
               if key not in blocks]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    for key in SCALARS:
        value = blocks[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {key} is not a number")
    slopes, high, low = blocks["slopes"], blocks["delay_hi"], blocks["delay_lo"]
    if not (len(slopes) == len(high) == len(low) >= 2):
        raise ModelError(f"{path}: the delay table needs two or more points")
    if any(b <= a for a, b in zip(slopes, slopes[1:])) or slopes[0] <= 0:
        raise ModelError(f"{path}: delay table slopes must be positive and ascend")
    for name, _, _ in AGREEMENT:
        rate = blocks["rates"].get(name)
        if not isinstance(rate, (int, float)) or not rate > 0:
            raise ModelError(f"{path}: transistor rate {name} is missing")
    for key in ("c_hi", "c_lo", "c_fix", "vr_hi", "vr_lo", "blanking"):
        if blocks[key] <= 0:
            raise ModelError(f"{path}: {key} must be positive")
    return blocks


def write_parameters(blocks, path):
    lines = [f"{key:<12s}{blocks[key]:.9e}" for key in SCALARS]
    for slope, high, low in zip(blocks["slopes"], blocks["delay_hi"], blocks["delay_lo"]):
        lines.append(f"delay       {slope:.9e} {high:.9e} {low:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def packet_lo(blocks):
    """Mean low-range packet of a slow crossing, one count."""
    window = blocks["vr_hi"] + blocks["trip_hi"] + blocks["vr_lo"] + blocks["trip_lo"]
    return blocks["c_lo"] * window


# --------------------------------------------------------------------------
#  Icarus runs
# --------------------------------------------------------------------------

def compile_benches(folder):
    images = {}
    for name, bench in BENCHES.items():
        image = folder / f"model_{name}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(bench)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not image.exists():
            raise ModelError(f"iverilog failed on {bench.name}:\n{result.stderr}")
        images[name] = image
    return images


def run(image, arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "VVP ERROR" in result.stdout + result.stderr:
        raise ModelError(f"vvp {' '.join(arguments)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def model_rate(images, parameters, range_value, current):
    """Steady flip rate without noise."""
    text = run(images["rate"], [f"+params={parameters}", f"+iin={current:.9e}",
                                f"+rng={range_value}", "+noise_hi=0", "+noise_lo=0"])
    match = re.search(r"^rate = (\S+)$", text, re.MULTILINE)
    if not match:
        raise ModelError(f"no rate at {current:g} A:\n{text}")
    return float(match.group(1))


def word_record(images, parameters, current, words, seed, extra=()):
    """Low-range zero-input words of 100 ms, the first dropped."""
    arguments = [f"+params={parameters}", "+iin=0", "+rng=0", f"+frame={FRAME}",
                 f"+words={words + 1}", f"+seed={seed}"] + list(extra)
    if current is not None:
        arguments.append(f"+izero={current:.9e}")
    text = run(images["words"], arguments)
    values = [int(v) for v in re.findall(r"^word \d+ (-?\d+)$", text, re.MULTILINE)]
    if len(values) != words + 1 or "record done" not in text:
        raise ModelError(f"word record ended after {len(values)} words:\n{text}")
    return values[1:]


def rms(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def dynamic_range(word_rms, packet):
    return 20.0 * math.log10(FULL_SCALE / (word_rms * packet / FRAME))


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------

def agreement(images, parameters, blocks):
    figures = {}
    worst = 0.0
    for name, range_value, current in AGREEMENT:
        rate = model_rate(images, parameters, range_value, current)
        error = 100.0 * (rate / blocks["rates"][name] - 1.0)
        figures[f"rate_{name}_hz"] = rate
        figures[f"agreement_{name}_pct"] = error
        worst = max(worst, abs(error))
    figures["agreement_pct"] = worst
    return figures


def sweep(images, parameters, blocks):
    """Lowest dynamic range over zero-input currents of 0 to 1 count a word.

    A point whose words never differ gives no figure, and a sweep in which
    no point does fails, so a model that hardly flips cannot pass.
    """
    packet = packet_lo(blocks)
    one_count = packet / FRAME
    results = []
    for k in range(SWEEP_POINTS + 1):
        current = one_count * k / SWEEP_POINTS
        values = word_record(images, parameters, current, WORDS, seed=k + 1)
        spread = rms(values)
        if spread > 0:
            results.append((dynamic_range(spread, packet), current, spread))
    if not results:
        raise ModelError("no zero-input current of the sweep gave words that differ")
    lowest = min(results)
    figures = {"dr_db": lowest[0], "dr_worst_izero_pa": lowest[1] * 1e12,
               "dr_worst_rms_counts": lowest[2]}

    own = blocks["ileak"] + blocks["vos"] / 1e9
    values = word_record(images, parameters, None, WORDS, seed=101)
    figures["izero_pa"] = own * 1e12
    spread = rms(values)
    if spread > 0:
        figures["dr_own_db"] = dynamic_range(spread, packet)
    figures["packet_lo_pc"] = packet * 1e12
    figures["packet_lo_ratio"] = packet / NOMINAL_PACKET_LO
    scale = float(os.environ.get("SIGNOFF_MIM_SCALE", "1"))
    figures["packet_lo_growth_pct"] = 100.0 * (packet / (NOMINAL_PACKET_LO * scale) - 1.0)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--blocks", help="fitted block values of an earlier run (JSON)")
    parser.add_argument("--folder", help="work folder (default: SIGNOFF_DIR)")
    args = parser.parse_args()

    try:
        folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("model: SIGNOFF_DIR is not set and no --folder was given", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if args.blocks:
            blocks_file = Path(args.blocks)
        else:
            blocks_file = folder / "blocks.json"
            result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_blocks.py"),
                                     str(blocks_file)], cwd=ROOT)
            if result.returncode != 0:
                raise ModelError("the block simulations failed")
        blocks = read_blocks(blocks_file)
        parameters = folder / "model.params"
        write_parameters(blocks, parameters)
        images = compile_benches(folder)
        figures = agreement(images, parameters, blocks)
        figures.update(sweep(images, parameters, blocks))
    except (ModelError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
