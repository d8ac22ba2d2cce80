import os
import subprocess
import sys
from pathlib import Path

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
FIRST_EDGE = 12.5e-9
STEADY = 200
WAKE_EDGE = 16       # first settled code, on the 16th rising edge after the release
VALID_EDGE = 26      # first flagged code
SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "post" / "wake.py"
COLUMNS = ["time", "clock", "powerdown", "code", "idda", "flag"]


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


# DATA-VALID FLAG
def edge_index(instant):
    """Index of the rising clk edge at FIRST_EDGE + k * PERIOD that follows an instant."""
    return int(np.ceil((instant - FIRST_EDGE) / PERIOD))


def flagged_record(planted=None, flags=None, valid_edge=VALID_EDGE):
    """A wake record whose codes settle to STEADY from WAKE_EDGE after the release and whose flag rises at
    valid_edge. planted maps an edge index to a code and flags an edge index to a flag level."""
    time = np.arange(0, END, 0.1e-9)
    within = np.mod(time - FIRST_EDGE + PERIOD / 4, PERIOD) - PERIOD / 4
    clock = VDD * np.clip(0.5 + np.minimum(within, PERIOD / 2 - within) / 100e-12, 0, 1)
    held = (time < 5e-9) | ((time >= ASLEEP) & (time < RELEASE))
    powerdown = np.where(held, VDD, 0.0)

    first = edge_index(RELEASE)
    count = edge_index(END) + 1
    codes = np.full(count, STEADY)
    codes[:edge_index(100e-9)] = 0
    codes[edge_index(ASLEEP):first + WAKE_EDGE - 1] = 0
    levels = np.zeros(count)
    levels[first + valid_edge - 1:] = 1.0
    for index, value in (planted or {}).items():
        codes[first + index - 1] = value
    for index, value in (flags or {}).items():
        levels[first + index - 1] = value

    shown = np.clip(np.floor((time - FIRST_EDGE - 1e-9) / PERIOD).astype(int), -1, count - 1)
    code = np.where(shown >= 0, codes[shown], 0)
    flag = np.where(shown >= 0, levels[shown], 0.0)
    idda = np.where(held, -1e-6, -2e-3)
    return {"time": time, "clock": clock, "powerdown": powerdown, "code": code, "idda": idda, "flag": flag}


def test_flag_after_a_settled_wake():
    table = flagged_record()
    reference, wake_ns, current = wake.measure(table, VDD)
    assert reference == STEADY
    assert wake_ns == pytest.approx((WAKE_EDGE - 1) * PERIOD * 1e9 + 6.5, abs=0.1)
    assert current == pytest.approx(1.0, rel=0.01)
    errors, flagged = wake.valid_errors(table, VDD, reference)
    assert errors == 0
    assert flagged == pytest.approx((VALID_EDGE - 1) * PERIOD * 1e9 + 6.5, abs=0.1)


def test_early_flag_counts_unsettled_codes():
    errors, flagged = wake.valid_errors(flagged_record(valid_edge=10), VDD, STEADY)
    assert errors == WAKE_EDGE - 10
    assert flagged == pytest.approx(9 * PERIOD * 1e9 + 6.5, abs=0.1)


@pytest.mark.parametrize("first, second", [(STEADY + 2, STEADY - 1), (STEADY - 2, STEADY + 1)])
def test_only_codes_beyond_one_lsb_count(first, second):
    errors, _ = wake.valid_errors(flagged_record({27: first, 28: second}), VDD, STEADY)
    assert errors == 1


@pytest.mark.parametrize("order", [(27, 29), (29, 27)])
def test_first_flagged_code_sets_the_delay(order):
    flags = {index: 0.0 for index in range(VALID_EDGE, 30)}
    flags[order[0]] = 1.0
    flags[order[1]] = 1.0
    _, flagged = wake.valid_errors(flagged_record(flags=flags), VDD, STEADY)
    assert flagged == pytest.approx((26 * PERIOD) * 1e9 + 6.5, abs=0.1)


def test_flag_in_power_down_counts():
    table = flagged_record()
    inside = (table["time"] > ASLEEP + 30e-9) & (table["time"] < RELEASE)
    table["flag"][inside] = 1.0
    errors, _ = wake.valid_errors(table, VDD, STEADY)
    assert errors == 3


def test_unknown_flag_fails():
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        wake.valid_errors(flagged_record(flags={27: 0.5}), VDD, STEADY)


def test_flag_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never rises"):
        wake.valid_errors(flagged_record(valid_edge=40), VDD, STEADY)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, env=environment)


def test_script_prints_every_figure(tmp_path):
    write_table(tmp_path / "wake.txt", flagged_record())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["reference_code"]) == STEADY
    assert float(figures["wake_ns"]) == pytest.approx(381.5, abs=0.1)
    assert float(figures["valid_errors"]) == 0
    assert float(figures["valid_ns"]) == pytest.approx(631.5, abs=0.1)


def test_missing_flag_column_fails(tmp_path):
    table = flagged_record()
    del table["flag"]
    write_table(tmp_path / "wake.txt", table)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no column flag" in result.stderr
    with pytest.raises(MeasureError):
        read_table(tmp_path / "wake.txt", COLUMNS)


def test_garbled_flag_fails(tmp_path):
    write_table(tmp_path / "wake.txt", flagged_record())
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[5000] = lines[5000].rsplit(" ", 1)[0] + " high"
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unreadable row" in result.stderr
