#!/usr/bin/env python3
# ==========================================================================
#  merge_fingers.py -- extracted core with parallel fingers merged
# ==========================================================================
"""Merge the parallel MOS fingers of a Magic extraction into one device each.

Magic writes every finger of a drawn transistor as a device of its own, so
the extracted core holds 231 transistors where the schematic has 58. Fingers
with the same model, gate, bulk, width, length and drain-source pair become
one device with m set to their number. The drain and source areas and
perimeters are averaged per terminal, so the junction capacitance is exactly
that of the fingers. The kit scales the mismatch of a device with m, so a
merged device keeps the spread of its fingers' mean. Dummies with every
terminal on one net carry no current and no charge and are dropped. Every
other line, wiring capacitance included, is copied as it is.
"""

import argparse
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    text = text.strip().lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"unreadable value '{text}'") from None


# --------------------------------------------------------------------------
#  Grouping
# --------------------------------------------------------------------------

def is_mos(fields):
    return (len(fields) > 5 and fields[0][0] in "Xx"
            and fields[5].startswith(("sg13_hv_", "sg13_lv_")))


def merge_subckt(lines):
    groups = {}
    order = []
    others = []
    dropped = 0

    for line in lines:
        fields = line.split()
        if not is_mos(fields):
            others.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        params = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise NetlistError(f"{fields[0]}: no {key}")
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise NetlistError(f"{fields[0]}: m or ng already set")
        if drain == gate == source == bulk:
            dropped += 1
            continue

        first, second = sorted((drain, source))
        key = (model, gate, bulk, params["w"], params["l"], first, second)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((fields[0], drain, params))

    merged = []
    for key in order:
        model, gate, bulk, width, length, first, second = key
        fingers = groups[key]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, drain, params in fingers:
            same = drain == first
            total["ad"] += value(params["ad"] if same else params["as"])
            total["as"] += value(params["as"] if same else params["ad"])
            total["pd"] += value(params["pd"] if same else params["ps"])
            total["ps"] += value(params["ps"] if same else params["pd"])
        count = len(fingers)
        merged.append(
            f"{fingers[0][0]} {first} {gate} {second} {bulk} {model} "
            f"w={width} l={length} m={count} "
            f"ad={total['ad'] / count:.6g} as={total['as'] / count:.6g} "
            f"pd={total['pd'] / count:.6g} ps={total['ps'] / count:.6g} "
            f"pre_layout=0")

    return merged, others, dropped


# --------------------------------------------------------------------------
#  Whole file
# --------------------------------------------------------------------------

def merge_netlist(text):
    out = []
    body = None
    report = []

    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected")
        if keyword == ".subckt":
            body = []
            out.append(line)
            continue
        if keyword == ".ends":
            if body is None:
                raise NetlistError(".ends without .subckt")
            merged, others, dropped = merge_subckt(body)
            devices = sum(1 for item in body if is_mos(item.split()))
            report.append((devices, len(merged), dropped))
            out.extend(merged)
            out.extend(others)
            out.append(line)
            body = None
            continue
        if body is not None:
            body.append(line)
        else:
            out.append(line)

    if body is not None:
        raise NetlistError("missing .ends")
    if not report:
        raise NetlistError("no subcircuit found")
    return "\n".join(out) + "\n", report


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()

    try:
        with open(args.extracted) as handle:
            text, report = merge_netlist(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    with open(args.merged, "w") as handle:
        handle.write("* written by tools/merge_fingers.py from "
                     f"{args.extracted}\n")
        handle.write(text)
    for devices, merged, dropped in report:
        print(f"{devices} transistors, {merged} after merging, "
              f"{dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
