import numpy as np
import pytest

import conversion
import ramp_peaks
from synthetic import code_bits, square, write_table
from wave import MeasureError

PERIOD = ramp_peaks.PERIOD
VDD = 1.14
STEP = 100e-12

# half periods from the sampling edge to the end of each amplifying phase
AMPLIFYING = {1: {"predictive": 1, "main": 2}, 2: {"predictive": 2, "main": 3},
              3: {"main": 4}, 4: {"main": 5}, 5: {"main": 6}, 6: {"main": 7}}


def record(planted=(), end=1250e-9):
    """Stage outputs that settle in every amplifying phase and sit near a rail while a plain stage samples.

    `planted` maps (stage, half, level, phase) to the settled output of that phase,
    where level counts ramp samples from 0 and phase is a key of AMPLIFYING.
    """
    planted = dict(planted)
    time = np.arange(0, end, STEP)
    table = {"time": time, "clock": square(time, PERIOD, PERIOD / 2, VDD)}
    for stage, phases in AMPLIFYING.items():
        for half in "pn":
            sign = 1 if half == "p" else -1
            output = np.full_like(time, 0.55 + sign * (0.5 if stage > 2 else 0.0))
            for name, delay in phases.items():
                first = PERIOD / 2 if delay % 2 else PERIOD
                for end_of_phase in np.arange(first, end + PERIOD, PERIOD):
                    level = int(round((end_of_phase - delay * PERIOD / 2 - ramp_peaks.RAMP_START) / PERIOD)) - 1
                    final = planted.get((stage, half, level, name), 0.55 + sign * 0.1 * np.sin(level + stage))
                    inside = (time >= end_of_phase - PERIOD / 2) & (time < end_of_phase)
                    kick = 0.55 + sign * 0.4
                    output[inside] = final + (kick - final) * np.exp(-(time[inside] - end_of_phase + PERIOD / 2) / 0.5e-9)
            table[f"s{stage}{half}"] = output
    table.update(code_bits(np.clip(np.floor(time / PERIOD), 0, 255), conversion.BIT_NAMES))
    return table


def figures(table):
    settled, _ = ramp_peaks.measure(table, VDD)
    halves = {}
    for (stage, phase), outputs in settled.items():
        for half, values in outputs.items():
            high, low = halves.get((stage, half), (0.0, np.inf))
            halves[stage, half] = (max(high, values.max()), min(low, values.min()))
    return halves, ramp_peaks.stage_peaks(settled)


def test_settled_outputs_of_amplifying_phases_only():
    _, stages = figures(record())
    for stage in AMPLIFYING:
        assert 0.65 - 0.02 < stages[stage][0] <= 0.65 + 1e-6
        assert 0.45 - 1e-6 <= stages[stage][1] < 0.45 + 0.02


def test_planted_peaks_are_found_in_their_half():
    planted = {(3, "p", 31, "main"): 0.812, (3, "n", 0, "main"): 0.283, (6, "n", 30, "main"): 0.791, (6, "p", 1, "main"): 0.302}
    peaks, _ = figures(record(planted))
    assert peaks[3, "p"][0] == pytest.approx(0.812, abs=1e-5)
    assert peaks[3, "n"][1] == pytest.approx(0.283, abs=1e-5)
    assert peaks[6, "n"][0] == pytest.approx(0.791, abs=1e-5)
    assert peaks[6, "p"][1] == pytest.approx(0.302, abs=1e-5)
    assert peaks[3, "n"][0] < 0.66 and peaks[6, "p"][0] < 0.66


@pytest.mark.parametrize("two, five", [(0.80, 0.84), (0.84, 0.80)])
def test_each_stage_keeps_its_own_peak_in_either_order(two, five, tmp_path, monkeypatch, capsys):
    planted = {(2, "p", 31, "main"): two, (5, "n", 0, "main"): five, (2, "n", 31, "main"): 1.1 - two, (5, "p", 0, "main"): 1.1 - five}
    write_table(tmp_path / "ramp_peaks.txt", record(planted))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    ramp_peaks.run([str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["stage2_high_v"]) == pytest.approx(two, abs=1e-5)
    assert float(printed["stage5_high_v"]) == pytest.approx(five, abs=1e-5)
    assert float(printed["stage2_low_v"]) == pytest.approx(1.1 - two, abs=1e-5)
    assert float(printed["stage5_low_v"]) == pytest.approx(1.1 - five, abs=1e-5)
    assert float(printed["window_high_v"]) == pytest.approx(0.84, abs=1e-5)
    assert float(printed["window_low_v"]) == pytest.approx(0.26, abs=1e-5)


def test_predictive_phase_counts_in_the_first_two_stages():
    planted = {(1, "p", 12, "predictive"): 0.861, (2, "n", 20, "predictive"): 0.247}
    _, stages = figures(record(planted))
    assert stages[1][0] == pytest.approx(0.861, abs=1e-5)
    assert stages[2][1] == pytest.approx(0.247, abs=1e-5)


def test_phases_outside_the_ramp_are_ignored():
    planted = {(1, "p", -2, "main"): 0.95, (4, "n", -1, "main"): 0.1, (6, "p", 32, "main"): 0.95}
    _, stages = figures(record(planted))
    assert stages[1][0] < 0.66 and stages[4][1] > 0.44 and stages[6][0] < 0.66


def test_record_shorter_than_the_ramp_fails():
    with pytest.raises(MeasureError, match="before stage 6 amplifies"):
        ramp_peaks.measure(record(end=1180e-9), VDD)
    with pytest.raises(MeasureError, match="codes for 31 of the 32"):
        ramp_peaks.measure(record(end=1230e-9), VDD)
    with pytest.raises(MeasureError, match="samples 20 of the 32"):
        ramp_peaks.measure(record(end=820e-9), VDD)


def test_script_writes_both_halves(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "ramp_peaks.txt", record({(4, "n", 7, "main"): 0.333}))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    ramp_peaks.run([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "stage4_low_v = 0.333" in printed
    assert printed.count("_v = ") == 14
    assert len(printed.splitlines()[0].split()) == 1 + ramp_peaks.LEVELS
    rows = {tuple(row.split(",")[:2]): row.split(",")[2:] for row in (tmp_path / "peaks.csv").read_text().splitlines()}
    assert len(rows) == 9
    assert rows["4", "main"][3] == "0.3330"
    assert rows["1", "predictive"] and rows["2", "predictive"]


def test_missing_column_fails(tmp_path, monkeypatch):
    table = record()
    del table["s4n"]
    write_table(tmp_path / "ramp_peaks.txt", table)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="no column s4n"):
        ramp_peaks.run([str(tmp_path)])


def test_garbled_table_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "ramp_peaks.txt", record())
    lines = (tmp_path / "ramp_peaks.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "ramp_peaks.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="unreadable"):
        ramp_peaks.run([str(tmp_path)])


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="no such file"):
        ramp_peaks.run([str(tmp_path)])
