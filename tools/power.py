#!/usr/bin/env python3
# ==========================================================================
#  power.py -- supply power of the macro and of the logic gates
# ==========================================================================
"""Run the two power decks at one corner and print their sum.

The macro deck holds heron_afe with the drawn core as signoff extracted it
($SIGNOFF_NETLIST) and the leaf schematics from build/netlist. The logic
deck holds heron_logic mapped to the kit's standard cells, whose SPICE is
read from the kit under PDK_ROOT. Each runs alone, because the
gates at transistor level would otherwise be solved at every step of a flip.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAVES = ["ladder", "bias", "comparator_hi", "comparator_lo", "flip_control", "down_shifter"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class PowerError(Exception):
    pass


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def deck(bench, header, cells):
    """The bench's text with its includes made absolute, after the corner
    header and the cells."""
    text = (BENCHES / bench).read_text()
    title, _, body = text.partition("\n")
    body = INCLUDE.sub(lambda found: f".include {(BENCHES / found.group(1)).resolve()}", body)
    lines = [title, f".include {header}"] + [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n" + body


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise PowerError(f"{name}: {errors[0] if errors else 'ngspice exited with ' + str(result.returncode)}")
    for line in log.splitlines():
        if line.startswith("Transient timepoints"):
            print(line)
    return {key: float(value) for key, value in FIGURE.findall(log)}


def figure(figures, name, deck_name):
    if name not in figures:
        raise PowerError(f"{deck_name}: no {name} in its log")
    return figures[name]


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"power: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    try:
        leaves = [ROOT / "build" / "netlist" / f"{leaf}.spice" for leaf in LEAVES]
        kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        for path in [header, netlist, *leaves, kit_cells]:
            if not path.is_file():
                raise PowerError(f"{path} is missing")
        macro = simulate("macro", deck("power_macro.sp", header, [netlist, *leaves]), folder)
        logic = simulate("logic", deck("power_logic.sp", header, [kit_cells]), folder)
        analog = figure(macro, "analog_mw", "macro")
        shifter = figure(macro, "shifter_mw", "macro")
        reference = figure(macro, "reference_mw", "macro")
        gates = figure(logic, "logic_mw", "logic")
    except (PowerError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"analog_mw = {analog:.5g}")
    print(f"logic_mw = {shifter + gates:.5g}")
    print(f"logic_gates_mw = {gates:.5g}")
    print(f"logic_shifters_mw = {shifter:.5g}")
    print(f"reference_mw = {reference:.5g}")
    print(f"total_mw = {analog + shifter + gates + reference:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
