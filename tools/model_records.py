#!/usr/bin/env python3
# ==========================================================================
#  model_records.py -- long transfer and zero-input records of the model
# ==========================================================================
"""Run heron_model over records too long for the transistors.

Each CORNER=BLOCKS argument names the fitted block values of a model run.
The transfer is taken from 5 nA to 5 uA in both ranges, and the zero-input
record holds 1,000 low-range words of 100 ms at the corner's own zero-input
current. Results go to OUT/records.json and OUT/transfer_CORNER.csv.
"""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

CURRENTS = [5e-9 * 10 ** (k / 8) for k in range(25)]
SPAN = {1: (50e-9, 5e-6), 0: (5e-9, 250e-9)}
LONG_WORDS = 1000


def gain_through_zero(points):
    """Least-squares gain through zero of (current, rate) pairs."""
    return sum(i * f for i, f in points) / sum(i * i for i, _ in points)


def transfer(images, parameters):
    rows = []
    for range_value in (1, 0):
        rates = [(i, model.model_rate(images, parameters, range_value, i)) for i in CURRENTS]
        low, high = SPAN[range_value]
        inside = [(i, f) for i, f in rates if low * 0.999 <= i <= high * 1.001]
        gain = gain_through_zero(inside)
        for i, f in rates:
            rows.append({"range": range_value, "iin": i, "rate": f, "gain": gain,
                         "deviation_pct": 100.0 * (f / (gain * i) - 1.0),
                         "inside": low * 0.999 <= i <= high * 1.001})
    return rows


def zero_input(images, parameters, blocks):
    values = model.word_record(images, parameters, None, LONG_WORDS, seed=7)
    packet = model.packet_lo(blocks)
    spread = model.rms(values)
    result = {"words": len(values), "mean_counts": sum(values) / len(values),
              "rms_counts": spread, "histogram": {}}
    for v in values:
        result["histogram"][str(v)] = result["histogram"].get(str(v), 0) + 1
    result["dr_db"] = model.dynamic_range(spread, packet) if spread > 0 else None
    result["izero_pa"] = 1e12 * (blocks["ileak"] + blocks["vos"] / 1e9)
    return result, values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder for the records")
    parser.add_argument("runs", nargs="+", help="CORNER=BLOCKS.json")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = {}
    try:
        for argument in args.runs:
            corner, _, path = argument.partition("=")
            if not path:
                raise model.ModelError(f"{argument}: expected CORNER=BLOCKS.json")
            blocks = model.read_blocks(path)
            folder = out / corner
            folder.mkdir(exist_ok=True)
            parameters = folder / "model.params"
            model.write_parameters(blocks, parameters)
            images = model.compile_benches(folder)

            rows = transfer(images, parameters)
            with open(out / f"transfer_{corner}.csv", "w") as handle:
                handle.write("range,iin_a,rate_hz,deviation_pct,inside_span\n")
                for row in rows:
                    handle.write(f"{row['range']},{row['iin']:.6e},{row['rate']:.9e},"
                                 f"{row['deviation_pct']:.5f},{int(row['inside'])}\n")
            record, values = zero_input(images, parameters, blocks)
            (out / f"zero_input_{corner}.txt").write_text("\n".join(map(str, values)) + "\n")

            summary[corner] = {
                "blocks": str(path),
                "deviation_hi_pct": max(abs(r["deviation_pct"]) for r in rows
                                        if r["range"] == 1 and r["inside"]),
                "deviation_lo_pct": max(abs(r["deviation_pct"]) for r in rows
                                        if r["range"] == 0 and r["inside"]),
                "gain_hi_khz_per_ua": rows[0]["gain"] * 1e-9,
                "gain_lo_khz_per_ua": [r for r in rows if r["range"] == 0][0]["gain"] * 1e-9,
                "zero_input": record,
            }
    except (model.ModelError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    (out / "records.json").write_text(json.dumps(summary, indent=2) + "\n")
    for corner, result in summary.items():
        record = result["zero_input"]
        dr = "none, no word differs" if record["dr_db"] is None else f"{record['dr_db']:.2f} dB"
        print(f"{corner}: deviation {result['deviation_hi_pct']:.3f}% high, "
              f"{result['deviation_lo_pct']:.3f}% low; {record['words']} zero-input words at "
              f"{record['izero_pa']:.3f} pA, rms {record['rms_counts']:.3f} counts, {dr}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
