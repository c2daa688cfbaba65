# ==========================================================================
#  test_model.py -- real-number model, its fit and its figures
# ==========================================================================

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402


NOMINAL = {
    "corner": "tt", "c_hi": 10e-12, "c_lo": 0.5e-12, "c_fix": 0.5e-12,
    "vr_hi": 0.5, "vr_lo": 0.5, "trip_hi": 0.0, "trip_lo": 0.0,
    "slopes": [1e3, 1e6], "delay_hi": [30e-9, 30e-9], "delay_lo": [30e-9, 30e-9],
    "blanking": 600e-9, "vos": 0.0, "ileak": 0.0, "noise_hi": 0.0, "noise_lo": 0.0,
    "rates": {"hi_50n": 5000.0, "hi_2u": 2e5, "lo_5n": 1e4, "lo_200n": 4e5},
}


def write(folder, blocks):
    path = folder / "blocks.json"
    path.write_text(json.dumps(blocks))
    return path


@pytest.fixture
def fitted(tmp_path):
    blocks = model.read_blocks(write(tmp_path, NOMINAL))
    parameters = tmp_path / "model.params"
    model.write_parameters(blocks, parameters)
    return blocks, parameters, model.compile_benches(tmp_path)


# --------------------------------------------------------------------------
#  Block values
# --------------------------------------------------------------------------

def test_missing_key_fails(tmp_path):
    blocks = dict(NOMINAL)
    del blocks["c_lo"]
    with pytest.raises(model.ModelError):
        model.read_blocks(write(tmp_path, blocks))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{c_hi: 10p")
    with pytest.raises(model.ModelError):
        model.read_blocks(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path / "none.json")


def test_descending_slopes_fail(tmp_path):
    blocks = dict(NOMINAL, slopes=[1e6, 1e3])
    with pytest.raises(model.ModelError):
        model.read_blocks(write(tmp_path, blocks))


def test_missing_transistor_rate_fails(tmp_path):
    blocks = dict(NOMINAL, rates={"hi_50n": 5000.0})
    with pytest.raises(model.ModelError):
        model.read_blocks(write(tmp_path, blocks))


# --------------------------------------------------------------------------
#  Equations
# --------------------------------------------------------------------------

def test_dynamic_range_of_half_a_count():
    # 5 uA over 0.5 count of 5 pA is 2e6, 126.02 dB
    assert model.dynamic_range(0.5, 0.5e-12) == pytest.approx(126.0206, abs=1e-3)
    assert model.dynamic_range(0.5, 1.0e-12) == pytest.approx(126.0206 - 6.0206, abs=1e-3)


def test_gain_through_zero():
    assert model_records.gain_through_zero([(1.0, 2.0), (2.0, 4.0)]) == pytest.approx(2.0)
    assert model_records.gain_through_zero([(1.0, 1.0), (3.0, 3.3)]) == pytest.approx(
        (1.0 + 9.9) / 10.0)


def test_rate_follows_packet_and_delay(fitted):
    blocks, parameters, images = fitted
    # period = 2 C u / I with u = 0.5 V + slope x 30 ns
    current = 2e-6
    slope = current / 10.5e-12
    expected = current / (2 * 10e-12 * (0.5 + slope * 30e-9))
    rate = model.model_rate(images, parameters, 1, current)
    assert rate == pytest.approx(expected, rel=1e-6)
    low = model.model_rate(images, parameters, 0, 100e-9)
    assert low == pytest.approx(100e-9 / (2 * 0.5e-12 * (0.5 + 1e5 * 30e-9)), rel=1e-6)


@pytest.mark.parametrize("delay", [-3e-9, 6e-9])
def test_rate_follows_a_delay_of_either_sign(tmp_path, delay):
    blocks = model.read_blocks(write(tmp_path, dict(NOMINAL, delay_hi=[delay, delay],
                                                    delay_lo=[delay, delay])))
    parameters = tmp_path / "signed.params"
    model.write_parameters(blocks, parameters)
    images = model.compile_benches(tmp_path)
    current = 2e-6
    slope = current / 10.5e-12
    expected = current / (2 * 10e-12 * (0.5 + slope * delay))
    assert model.model_rate(images, parameters, 1, current) == pytest.approx(expected, rel=1e-6)


def test_negative_current_flips_down(fitted):
    blocks, parameters, images = fitted
    words = model.word_record(images, parameters, -2.5e-12 * 20, 4, seed=1)
    assert all(w < 0 for w in words[1:])


def test_half_count_alternates(fitted):
    blocks, parameters, images = fitted
    words = model.word_record(images, parameters, 2.5e-12, 20, seed=1)
    assert set(words) == {0, 1}
    assert model.rms(words) == pytest.approx(0.5)


def test_sweep_finds_half_count(fitted):
    blocks, parameters, images = fitted
    figures = model.sweep(images, parameters, blocks)
    assert figures["dr_db"] == pytest.approx(126.02, abs=0.05)
    assert figures["dr_worst_izero_pa"] == pytest.approx(2.5, abs=0.3)


def test_doubled_low_capacitor_moves_range(fitted, tmp_path):
    blocks = dict(NOMINAL, c_lo=1.0e-12)
    parameters = tmp_path / "doubled.params"
    model.write_parameters(blocks, parameters)
    _, _, images = fitted
    figures = model.sweep(images, parameters, blocks)
    assert figures["dr_db"] == pytest.approx(126.02 - 6.02, abs=0.05)


def test_agreement_takes_worst_of_either_sign(fitted):
    blocks, parameters, images = fitted
    rates = {name: model.model_rate(images, parameters, rng, i)
             for name, rng, i in model.AGREEMENT}
    for high, low in ((1.03, 0.99), (0.99, 1.03)):
        measured = dict(rates)
        measured["hi_2u"] = rates["hi_2u"] / high
        measured["lo_5n"] = rates["lo_5n"] / low
        figures = model.agreement(images, parameters, dict(blocks, rates=measured))
        assert figures["agreement_pct"] == pytest.approx(3.0, rel=1e-3)


# --------------------------------------------------------------------------
#  Datasheet tables
# --------------------------------------------------------------------------

def test_worst_takes_least_margin_in_both_orders():
    row = {"min": 19.4, "max": 20.6}
    assert datasheet.worst(row, [20.1, 19.5]) == 19.5
    assert datasheet.worst(row, [19.5, 20.1]) == 19.5
    assert datasheet.worst({"max": 1.0}, [0.2, 0.9]) == 0.9
    assert datasheet.worst({"min": 60}, [72.0, 65.0]) == 65.0


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nlinearity,tt,abc\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_values(tmp_path / "none.csv")
