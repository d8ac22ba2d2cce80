import numpy as np
import pytest

import conversion
import sine
from synthetic import square, write_table
from wave import MeasureError, read_table

PERIOD = 25e-9
VDD = 1.2
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
FREQUENCY = 3 / 32 / PERIOD
PHASE = 0.3
HELD = 0.25     # plate voltage while a set amplifies


def input_at(instant):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * np.asarray(instant) + PHASE)


def ramp_square(time, delay, edge=100e-12):
    """A clock of PERIOD with linear edges, rising at delay + k * PERIOD, so that crossings are exact."""
    within = np.mod(time - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    return VDD * np.clip(0.5 + np.minimum(within, PERIOD / 2 - within) / edge, 0, 1)


def record(aperture, lag=0.8e-9, plate_lag=None, code_error=None, idda=-2e-3, iddd=-0.5e-3, cycles=43):
    """A converter whose main sets take turns, sample `aperture` after each falling clk edge
    through a network that delays the input by `lag`, and code ideally."""
    plate_lag = lag if plate_lag is None else plate_lag
    time = np.arange(0, cycles * PERIOD, 50e-12)
    clock = square(time, PERIOD, 12.5e-9, VDD)
    gate = ramp_square(time, 12.5e-9 + aperture)
    cycle = np.floor((time - aperture - 12.5e-9) / PERIOD)
    tracking = square(time - aperture - 0.3e-9, PERIOD, 12.5e-9, VDD) > 0
    tracking_cycle = np.floor((time - aperture - 0.3e-9 - 12.5e-9) / PERIOD)
    top_a = np.where(cycle % 2 == 0, gate, 0.0)
    top_b = np.where(cycle % 2 == 1, gate, 0.0)
    plate = input_at(time - plate_lag)
    plate_a = np.where(tracking & (tracking_cycle % 2 == 0), plate, HELD)
    plate_b = np.where(tracking & (tracking_cycle % 2 == 1), plate, HELD)

    code = np.full_like(time, 128.0)
    rising = 12.5e-9 + PERIOD * np.arange(cycles + 1)
    for index, edge in enumerate(rising[:-1]):
        instant = edge + PERIOD / 2 + aperture
        value = conversion.ideal_code(input_at(instant - lag))
        if code_error and index == code_error[0]:
            value += code_error[1]
        shown = rising[index + conversion.LATENCY_EDGES] if index + conversion.LATENCY_EDGES < len(rising) else np.inf
        code[time >= shown + 1e-9] = value
    return {"time": time, "vin": input_at(time), "top_a": top_a, "top_b": top_b, "plate_a": plate_a,
            "plate_b": plate_b, "clock": clock, "code": code,
            "idda": np.full_like(time, idda), "iddd": np.full_like(time, iddd)}


def test_ideal_converter_scores_zero_at_its_effective_instants():
    result = sine.measure(record(1e-9), VDD, PERIOD)
    assert result["error"] <= 0.5
    assert result["lag"] == pytest.approx(0.8e-9, abs=20e-12)


def test_lag_is_read_from_the_plates():
    assert sine.measure(record(0.5e-9, lag=0.3e-9), VDD, PERIOD)["lag"] == pytest.approx(0.3e-9, abs=20e-12)
    assert sine.measure(record(0.5e-9, lag=1.6e-9), VDD, PERIOD)["lag"] == pytest.approx(1.6e-9, abs=20e-12)


def test_codes_later_than_the_plates_cost_two_lsb():
    assert sine.measure(record(1e-9, lag=1e-9, plate_lag=0.0), VDD, PERIOD)["error"] >= 2


def test_swapped_main_sets_fail():
    table = record(1e-9)
    table["top_a"], table["top_b"] = table["top_b"], table["top_a"]
    with pytest.raises(MeasureError, match="span less than"):
        sine.measure(table, VDD, PERIOD)


def test_plates_ahead_of_the_input_fail():
    table = record(1e-9, plate_lag=-0.5e-9)
    with pytest.raises(MeasureError, match="lead the input"):
        sine.measure(table, VDD, PERIOD)


def test_plates_that_do_not_follow_the_input_fail():
    table = record(1e-9)
    table["plate_a"] = table["plate_a"] * 0.5
    table["plate_b"] = table["plate_b"] * 0.5
    with pytest.raises(MeasureError, match="gain of 0.5"):
        sine.measure(table, VDD, PERIOD)


def test_gates_falling_together_fail():
    table = record(1e-9)
    table["top_b"] = table["top_a"] + table["top_b"]
    with pytest.raises(MeasureError, match="within half a sample period"):
        sine.measure(table, VDD, PERIOD)


def test_single_wrong_code_is_reported_with_its_size():
    assert sine.measure(record(0.5e-9, code_error=(20, 3)), VDD, PERIOD)["error"] == 3
    assert sine.measure(record(0.5e-9, code_error=(16, -3)), VDD, PERIOD)["error"] == 3


def test_power_is_a_magnitude_of_both_supplies():
    assert sine.measure(record(0.5e-9), VDD, PERIOD)["power_mw"] == pytest.approx(3.0, rel=1e-3)
    assert sine.measure(record(0.5e-9, idda=2e-3, iddd=0.5e-3), VDD, PERIOD)["power_mw"] == pytest.approx(3.0, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="samples have a code"):
        sine.measure(record(0.5e-9, cycles=30), VDD, PERIOD)


def test_missing_probe_fails(tmp_path):
    table = record(0.5e-9)
    del table["top_a"]
    write_table(tmp_path / "sine.txt", table)
    with pytest.raises(MeasureError, match="no column top_a"):
        read_table(tmp_path / "sine.txt", sine.COLUMNS)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sine.txt").write_text("time vin\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(tmp_path / "sine.txt", ["time", "vin"])


def test_script_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    sine.run([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "code_error_lsb = 0\n" in printed
    assert "tracking_lag_ns = 0.8\n" in printed
    assert "power_mw = 2.99" in printed
    assert (tmp_path / "codes.csv").read_text().count("\n") == 33


def test_missing_supply_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        sine.run([str(tmp_path)])
