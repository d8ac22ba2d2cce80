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


def record(aperture, code_error=None, idda=-2e-3, iddd=-0.5e-3, cycles=43):
    """A converter that samples `aperture` after each falling clk edge and codes ideally."""
    time = np.arange(0, cycles * PERIOD, 50e-12)
    vin = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    clock = square(time, PERIOD, 12.5e-9, VDD)
    gate = square(time - aperture, PERIOD, 12.5e-9, VDD)
    code = np.full_like(time, 128.0)
    rising = 12.5e-9 + PERIOD * np.arange(cycles + 1)
    for index, edge in enumerate(rising[:-1]):
        instant = edge + PERIOD / 2 + aperture
        value = conversion.ideal_code(AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * instant + 0.3))
        if code_error and index == code_error[0]:
            value += code_error[1]
        shown = rising[index + conversion.LATENCY_EDGES] if index + conversion.LATENCY_EDGES < len(rising) else np.inf
        code[time >= shown + 1e-9] = value
    return {"time": time, "vin": vin, "mgate": gate, "clock": clock, "code": code,
            "idda": np.full_like(time, idda), "iddd": np.full_like(time, iddd)}


def test_ideal_converter_sampled_late_scores_zero_at_measured_instants():
    assert sine.measure(record(1e-9), VDD, PERIOD)["error"] <= 0.5


def test_clock_edge_instead_of_measured_instant_costs_two_lsb():
    table = record(1e-9)
    table["mgate"] = table["clock"]
    assert sine.measure(table, VDD, PERIOD)["error"] >= 2


def test_single_wrong_code_is_reported_with_its_size():
    result = sine.measure(record(0.5e-9, code_error=(20, 3)), VDD, PERIOD)
    assert result["error"] == 3


def test_power_is_a_magnitude_of_both_supplies():
    assert sine.measure(record(0.5e-9), VDD, PERIOD)["power_mw"] == pytest.approx(3.0, rel=1e-3)
    assert sine.measure(record(0.5e-9, idda=2e-3, iddd=0.5e-3), VDD, PERIOD)["power_mw"] == pytest.approx(3.0, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="samples have a code"):
        sine.measure(record(0.5e-9, cycles=30), VDD, PERIOD)


def test_missing_probe_fails(tmp_path):
    table = record(0.5e-9)
    del table["mgate"]
    write_table(tmp_path / "sine.txt", table)
    with pytest.raises(MeasureError, match="no column mgate"):
        read_table(tmp_path / "sine.txt", ["time", "vin", "mgate", "clock", "code", "idda", "iddd"])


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
    assert "power_mw = 2.99" in printed
    assert (tmp_path / "codes.csv").read_text().count("\n") == 33


def test_missing_supply_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        sine.run([str(tmp_path)])
