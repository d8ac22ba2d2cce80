import numpy as np
import pytest

import wake
from synthetic import square, write_table
from wave import MeasureError, read_table

PERIOD = 25e-9
VDD = 1.2
ASLEEP = 360e-9
RELEASE = 456e-9
END = RELEASE + 804e-9


def record(tail, stop=END, reference=240, current=-8e-6, before=lambda t: 0):
    """Codes along before(t) until power-down, then codes that reach `reference` after the release along tail(t) in LSB."""
    time = np.arange(0, stop, 100e-12)
    clock = square(time, PERIOD, 12.5e-9, VDD)
    powerdown = np.where((time < 5e-9) | ((time >= ASLEEP) & (time < RELEASE)), VDD, 0.0)
    code = np.zeros_like(time)
    for edge in 12.5e-9 + PERIOD * np.arange(int(stop / PERIOD) + 1):
        after = time >= edge + 1e-9
        if 200e-9 < edge < ASLEEP:
            code[after] = reference + np.round(before(edge))
        elif edge > RELEASE:
            code[after] = reference + np.round(tail(edge - RELEASE))
        else:
            code[after] = 0
    idda = np.where((time >= ASLEEP) & (time < RELEASE), current, -3e-3)
    return {"time": time, "clock": clock, "powerdown": powerdown, "code": code, "idda": idda}


def test_slow_tail_counts_until_it_settles():
    # 20 LSB decaying with 150 ns rounds to 1 LSB after 150 ns * ln(20 / 1.5) = 389 ns, so the
    # first good code is read at the edge 406.5 ns after the release.
    reference, result, _ = wake.measure(record(lambda t: 20 * np.exp(-t / 150e-9)), VDD)
    assert reference == 240
    assert result == pytest.approx(406.5, abs=1)


def test_tail_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError, match="no steady code"):
        wake.measure(record(lambda t: 40 * np.exp(-t / 400e-9)), VDD)


def test_fast_wake_reads_its_time_from_the_release():
    _, result, _ = wake.measure(record(lambda t: 0 if t > 300e-9 else 50), VDD)
    assert 300 < result < 330


def test_steady_state_is_read_at_the_end_of_the_record():
    reference, result, _ = wake.measure(record(lambda t: 5 if t > 100e-9 else -30), VDD)
    assert reference == 245
    assert 100 < result < 130


def test_code_below_the_steady_state_counts_too():
    _, result, _ = wake.measure(record(lambda t: 0 if t > 200e-9 else -2), VDD)
    assert 200 < result < 230


def test_truncated_record_fails():
    with pytest.raises(MeasureError, match="record ends"):
        wake.measure(record(lambda t: 0, stop=RELEASE + 600e-9), VDD)


def test_record_a_cycle_short_of_the_window_fails():
    with pytest.raises(MeasureError, match="record ends"):
        wake.measure(record(lambda t: 0, stop=RELEASE + 780e-9), VDD)


def test_power_down_current_is_a_magnitude():
    _, _, current = wake.measure(record(lambda t: 0, current=-8e-6), VDD)
    assert current == pytest.approx(8, rel=1e-6)
    _, _, current = wake.measure(record(lambda t: 0, current=8e-6), VDD)
    assert current == pytest.approx(8, rel=1e-6)


def test_alternating_end_has_no_steady_code():
    with pytest.raises(MeasureError, match="no steady code"):
        wake.measure(record(lambda t: 3 * (int(t / PERIOD) % 2)), VDD)


def test_codes_before_power_down_do_not_set_the_steady_state():
    reference, result, _ = wake.measure(record(lambda t: 0, before=lambda t: 3 * (int(t / PERIOD) % 2)), VDD)
    assert reference == 240
    assert result < 10


def test_power_down_must_be_asserted_once():
    table = record(lambda t: 0)
    table["powerdown"] = np.where(table["time"] < 5e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="must fall, rise and fall"):
        wake.measure(table, VDD)


def test_missing_column_fails(tmp_path):
    table = record(lambda t: 0)
    del table["powerdown"]
    write_table(tmp_path / "wake.txt", table)
    with pytest.raises(MeasureError, match="no column powerdown"):
        read_table(tmp_path / "wake.txt", ["time", "clock", "powerdown", "code", "idda"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="no such file"):
        wake.run([str(tmp_path)])
