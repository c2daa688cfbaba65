# ==========================================================================
#  test_gates2spice.py -- kit-cell netlist writer on a small design
# ==========================================================================

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import gates2spice  # noqa: E402

KIT = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def design(cells):
    return {"modules": {"top": {
        "ports": {"a": {"bits": [2]}, "b": {"bits": [3, 4]}, "y": {"bits": [5]}},
        "netnames": {"inner": {"bits": [6]}},
        "cells": cells,
    }}}


def test_pins_follow_the_kit_order():
    cells = {"u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [6]}},
             "u2": {"type": "sg13g2_inv_1", "connections": {"A": [6], "Y": [5]}}}
    text, count = gates2spice.convert(design(cells), KIT, "top", "VDD", "VSS")
    lines = text.splitlines()
    assert count == 2
    assert lines[0] == ".subckt top a b_0 b_1 y VDD VSS"
    assert "x0 n6_inner a b_0 VDD VSS sg13g2_nand2_1" in lines
    assert "x1 y n6_inner VDD VSS sg13g2_inv_1" in lines


def test_constants_go_to_the_rails():
    cells = {"u1": {"type": "sg13g2_nand2_1", "connections": {"A": ["1"], "B": ["0"], "Y": [5]}}}
    text, _ = gates2spice.convert(design(cells), KIT, "top", "VDD", "VSS")
    assert "x0 y VDD VSS VDD VSS sg13g2_nand2_1" in text


@pytest.mark.parametrize("cells", [
    {"u1": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "Y": [5]}}},
    {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}},
    {"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["x"], "Y": [5]}}},
])
def test_bad_cells_are_refused(cells):
    with pytest.raises(ValueError):
        gates2spice.convert(design(cells), KIT, "top", "VDD", "VSS")


def test_missing_json_exits_non_zero(tmp_path):
    assert gates2spice.main([str(tmp_path / "absent.json"), str(tmp_path / "kit.spice"), str(tmp_path / "out.spice")]) == 1
