# ==========================================================================
#  test_model_blocks.py -- parsing and fits of the model block runs
# ==========================================================================

import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))

import model_blocks  # noqa: E402


# --------------------------------------------------------------------------
#  Logs
# --------------------------------------------------------------------------

LOG = """\
offset              =  -1.999620e-04 from=  2.000000e-06 to=  3.000553e-06
offset_0 = -0.000199962
window_hi = 0.499874
crossing_hi         =  5.001956e-01
"""


def test_values_read_the_echoed_lines_only():
    found = model_blocks.values(LOG, ["offset_0", "window_hi"], "deck")
    assert found == {"offset_0": -0.000199962, "window_hi": 0.499874}


def test_missing_value_fails():
    with pytest.raises(model_blocks.BlockError, match="0 lines give window_lo"):
        model_blocks.values(LOG, ["window_lo"], "deck")


def test_empty_value_of_a_failed_measure_fails():
    with pytest.raises(model_blocks.BlockError, match="not a number"):
        model_blocks.values("before_back_0 = \n", ["before_back_0"], "deck")


def test_garbled_value_fails():
    with pytest.raises(model_blocks.BlockError, match="not a number"):
        model_blocks.values("window_hi = 0.4x9\n", ["window_hi"], "deck")


def test_repeated_value_fails():
    with pytest.raises(model_blocks.BlockError, match="2 lines"):
        model_blocks.values("slope_0 = 2000\nslope_0 = 2000\n", ["slope_0"], "deck")


def test_nan_fails():
    with pytest.raises(model_blocks.BlockError, match="nan"):
        model_blocks.values("noise_0 = nan\n", ["noise_0"], "deck")


def test_errors_and_failed_measures_are_found_in_a_log():
    log = "Doing analysis\nError: &flop-0.2u: no such variable.\n meas tran x avg u from=1 to=2 failed!\n"
    assert len(model_blocks.log_errors(log)) == 2
    assert model_blocks.log_errors("Transient timepoints = 828\nerrors_total = 0\n") == []


def test_gmin_stepping_that_completes_is_no_error():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.xdut.xcore.x245.nsg13_hv_nmos#SI\n"
           "Note: Dynamic gmin stepping completed\n")
    assert model_blocks.log_errors(log) == []


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------

def test_deck_has_header_cells_and_absolute_includes():
    text = model_blocks.deck("rates", "/corner/header.spice", ["/cells/core.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("* heron-current model blocks")
    assert lines[1:3] == [".include /corner/header.spice", ".include /cells/core.spice"]
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert str((model_blocks.ROOT / "spice" / "heron_afe.spice").resolve()) in includes
    assert all(Path(path).is_absolute() for path in includes)


def test_each_rate_point_gets_a_deck_of_its_own():
    for index in range(len(model_blocks.RATE_POINTS)):
        replacements = [(model_blocks.RATE_FIRST, f"let k = {index}"),
                        (model_blocks.RATE_BOUND, f"while k lt {index + 1}")]
        lines = model_blocks.deck("rates", "/h", [], replacements).splitlines()
        assert f"let k = {index}" in lines and f"while k lt {index + 1}" in lines
        assert "while k lt 4" not in lines or index == 3


def test_trip_points_replace_the_delay_deck_line():
    line = ".param trip_hi=3.2e-04 trip_lo=-5.2e-04"
    text = model_blocks.deck("delay", "/h", [], [(model_blocks.TRIP_LINE, line)])
    assert line in text.splitlines()
    assert ".param trip_hi=0 trip_lo=0" not in text


def test_missing_replacement_line_fails():
    with pytest.raises(model_blocks.BlockError, match="0 lines match"):
        model_blocks.deck("noise", "/h", [], [(model_blocks.TRIP_LINE, ".param trip_hi=0 trip_lo=0")])


# --------------------------------------------------------------------------
#  Fits
# --------------------------------------------------------------------------

def landing_run(flipped, fixed, current=2e-6, second=4e-6, trip=0.5, index=0):
    """Values of the capacitance deck for known capacitors."""
    ratio = (flipped - fixed) / (flipped + fixed)
    landing = -ratio * trip
    before_back = landing + current * second / (flipped + fixed)
    return {
        f"current_{index}": current,
        f"second_{index}": second,
        f"before_{index}": trip,
        f"after_{index}": landing,
        f"before_back_{index}": before_back,
        f"after_back_{index}": -ratio * before_back,
    }


def test_capacitance_of_known_capacitors():
    fit = model_blocks.capacitance(landing_run(10e-12, 0.5e-12), 0)
    assert fit["flipped"] == pytest.approx(10e-12, rel=1e-9)
    assert fit["fixed"] == pytest.approx(0.5e-12, rel=1e-9)
    fit = model_blocks.capacitance(landing_run(0.5e-12, 0.5e-12, current=0.2e-6, second=2e-6, index=1), 1)
    assert fit["flipped"] == pytest.approx(0.5e-12, rel=1e-9)
    assert fit["fixed"] == pytest.approx(0.5e-12, rel=1e-9)


def test_capacitance_averages_the_two_landings():
    found = landing_run(10e-12, 0.5e-12)
    found["after_back_0"] *= 1.01
    fit = model_blocks.capacitance(found, 0)
    assert fit["ratios"][1] == pytest.approx(fit["ratios"][0] * 1.01)
    assert fit["ratio"] == pytest.approx(fit["ratios"][0] * 1.005)


def test_capacitance_with_a_swapped_landing_sign_fails():
    found = landing_run(10e-12, 0.5e-12)
    found["after_0"] = -found["after_0"]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.capacitance(found, 0)


def test_window_and_trip_signs():
    fit = model_blocks.window_and_trip({"window_hi": 0.5, "window_lo": 0.49,
                                        "crossing_hi": 0.503, "crossing_lo": -0.492})
    assert fit["vr_hi"] == 0.5 and fit["vr_lo"] == 0.49
    assert fit["trip_hi"] == pytest.approx(3e-3)
    assert fit["trip_lo"] == pytest.approx(2e-3)


def test_delays_come_back_in_ascending_slope_in_both_orders():
    found = {"slope_0": 5e5, "delay_hi_0": 24e-9, "delay_lo_0": 35e-9,
             "slope_1": 2e3, "delay_hi_1": 200e-9, "delay_lo_1": 90e-9}
    slopes, upper, lower = model_blocks.delays(found, 2)
    assert slopes == [2e3, 5e5]
    assert upper == [200e-9, 24e-9]
    assert lower == [90e-9, 35e-9]


def test_delay_outside_the_window_fails():
    found = {"slope_0": 2e3, "delay_hi_0": 200e-9, "delay_lo_0": -40e-9}
    with pytest.raises(model_blocks.BlockError, match="lower delay"):
        model_blocks.delays(found, 1)
    found = {"slope_0": 2e3, "delay_hi_0": 400e-9, "delay_lo_0": 5e-9}
    with pytest.raises(model_blocks.BlockError, match="upper delay"):
        model_blocks.delays(found, 1)


def test_lead_may_bring_the_break_before_the_crossing():
    found = {"slope_0": 5e5, "delay_hi_0": 4e-9, "delay_lo_0": -2e-9}
    slopes, upper, lower = model_blocks.delays(found, 1)
    assert lower == [-2e-9]


def test_leakage_of_known_currents():
    feedback = 1.1e-12
    found = {}
    for index, leak in enumerate([0.2e-12, -0.1e-12, 0.5e-12]):
        found[f"slope_zero_{index}"] = leak / feedback
        found[f"slope_known_{index}"] = (leak + 2e-12) / feedback
    mean, currents = model_blocks.leakage(found, 1.1e-12)
    assert currents == pytest.approx([0.2e-12, -0.1e-12, 0.5e-12])
    assert mean == pytest.approx(0.2e-12)


def test_leakage_off_calibration_fails():
    found = {f"slope_{kind}_{index}": value for index in range(3)
             for kind, value in (("zero", 0.0), ("known", 1.0))}
    with pytest.raises(model_blocks.BlockError, match="calibrates"):
        model_blocks.leakage(found, 1.0e-12)


def test_leakage_follows_measured_feedback():
    # A doubled low unit gives 1.5 pF, which must calibrate, not fail
    found = {}
    for index in range(3):
        found[f"slope_zero_{index}"] = 0.1e-12 / 1.5e-12
        found[f"slope_known_{index}"] = 2.1e-12 / 1.5e-12
    mean, _ = model_blocks.leakage(found, 1.5e-12)
    assert mean == pytest.approx(0.1e-12)
    with pytest.raises(model_blocks.BlockError, match="calibrates"):
        model_blocks.leakage(found, 1.0e-12)


def test_noise_must_be_positive():
    assert model_blocks.noise({"noise_0": 2.5e-13, "noise_1": 1.8e-13}) == {"noise_hi": 2.5e-13, "noise_lo": 1.8e-13}
    with pytest.raises(model_blocks.BlockError):
        model_blocks.noise({"noise_0": 2.5e-13, "noise_1": -1e-13})


# --------------------------------------------------------------------------
#  Flip rates
# --------------------------------------------------------------------------

def toggles(path, up_edges, down_edges, stop=30e-6, step=0.1e-6):
    rows = ["time v(flip_up) v(flip_dn)"]
    time = 0.0
    while time <= stop + 1e-12:
        up = 1.2 * (sum(edge <= time for edge in up_edges) % 2)
        down = 1.2 * (sum(edge <= time for edge in down_edges) % 2)
        rows.append(f"{time:.9e} {up} {down}")
        time += step
    path.write_text("\n".join(rows) + "\n")
    return path


def test_rate_of_a_known_train(tmp_path):
    path = toggles(tmp_path / "rates_0", [5.05e-6, 10.05e-6, 15.05e-6], [])
    assert model_blocks.flip_rate(path, 3, 0.6) == pytest.approx(200e3, rel=1e-6)


def test_rate_with_a_down_flip_fails(tmp_path):
    path = toggles(tmp_path / "rates_0", [5.05e-6, 15.05e-6], [10.05e-6])
    with pytest.raises(model_blocks.BlockError, match=r"\+-\+"):
        model_blocks.flip_rate(path, 3, 0.6)


def test_rate_with_a_missing_flip_fails(tmp_path):
    path = toggles(tmp_path / "rates_0", [5.05e-6], [])
    with pytest.raises(model_blocks.BlockError, match="expected 2"):
        model_blocks.flip_rate(path, 2, 0.6)


def test_rate_of_a_garbled_file_fails():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.flip_rate(HERE / "cases" / "garbled_toggles.txt", 2, 0.6)


def test_rate_of_a_missing_file_fails(tmp_path):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.flip_rate(tmp_path / "rates_9", 2, 0.6)


# --------------------------------------------------------------------------
#  Command line
# --------------------------------------------------------------------------

def test_run_outside_signoff_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    output = tmp_path / "blocks.json"
    assert model_blocks.main([str(output)]) == 1
    assert "signoff" in capsys.readouterr().err
    assert not output.exists()


def test_missing_netlist_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "none.spice", "SIGNOFF_DIR": tmp_path,
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDDL": "1.2", "SIGNOFF_MIM_SCALE": "1.0"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    output = tmp_path / "blocks.json"
    assert model_blocks.main([str(output)]) == 1
    assert "none.spice is missing" in capsys.readouterr().err
    assert not output.exists()
    assert not list(tmp_path.glob("*.json*"))


def test_json_keys(monkeypatch, tmp_path):
    result = {"c_hi": 10e-12, "c_lo": 0.5e-12, "c_fix": 0.5e-12, "vr_hi": 0.5, "vr_lo": 0.5,
              "trip_hi": 3e-4, "trip_lo": -5e-4, "slopes": [2e3, 5e5], "delay_hi": [2e-7, 2.4e-8],
              "delay_lo": [9e-8, 3.5e-8], "blanking": 6.1e-7, "vos": -2e-4, "ileak": 2e-14,
              "noise_hi": 2.6e-13, "noise_lo": 1.8e-13,
              "rates": {"hi_50n": 4.9e3, "hi_2u": 1.95e5, "lo_5n": 9.8e3, "lo_200n": 3.9e5}}
    monkeypatch.setattr(model_blocks, "environment", lambda: ({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                                                               "SIGNOFF_DIR": str(tmp_path),
                                                               "SIGNOFF_CORNER": "tt"}, 1.2))
    monkeypatch.setattr(model_blocks, "measure", lambda *arguments: (result, {"trip": 1.0}))
    output = tmp_path / "blocks.json"
    assert model_blocks.main([str(output)]) == 0
    written = json.loads(output.read_text())
    assert written == {"corner": "tt", **result}


def fake_simulator(tmp_path, monkeypatch, output, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_simulation_with_an_error_line_fails(monkeypatch, tmp_path):
    fake_simulator(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1e-06")
    with pytest.raises(model_blocks.BlockError, match="Timestep too small"):
        model_blocks.simulate("trip", "* title\n.end\n", tmp_path)


def test_simulation_exit_code_fails(monkeypatch, tmp_path):
    fake_simulator(tmp_path, monkeypatch, "window_hi = 0.5", code=1)
    with pytest.raises(model_blocks.BlockError, match="exited with 1"):
        model_blocks.simulate("trip", "* title\n.end\n", tmp_path)


def test_clean_simulation_returns_its_log(monkeypatch, tmp_path):
    fake_simulator(tmp_path, monkeypatch, "window_hi = 0.5")
    log, seconds = model_blocks.simulate("trip", "* title\n.end\n", tmp_path)
    assert model_blocks.values(log, ["window_hi"], "trip") == {"window_hi": 0.5}
    assert seconds >= 0
    assert (tmp_path / "trip.sp").read_text() == "* title\n.end\n"
