import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import bias_start
from synthetic import write_table
from wave import MeasureError, read_table

VDD = 1.2
FIRST_RELEASE = 1.05e-6
ASSERT = 1.55e-6
SECOND_RELEASE = 1.70e-6
FINALS = {"vbp": 0.72, "vbpc": 0.52, "vbnc": 0.48, "vx": 0.50}
SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "post" / "bias_start.py"


def record(taus=None, stop=4e-6, hold=True, ibias_on=-300e-6, ibias_off=-8e-6, iload_on=-2.88e-3):
    """Outputs that rise from zero to FINALS after each release with time constants taus[name] = (first, second)."""
    taus = taus or {}
    time = np.arange(0, stop, 1e-9)
    supply = np.clip(time / 1e-6, 0, 1) * VDD
    held = (time < FIRST_RELEASE) if hold else np.zeros_like(time, dtype=bool)
    held |= (time >= ASSERT) & (time < SECOND_RELEASE)
    columns = {"time": time, "supply": supply, "powerdown": np.where(held, supply, 0.0)}
    for name, final in FINALS.items():
        first, second = taus.get(name, (1e-9, 1e-9))
        values = np.zeros_like(time)
        if not hold:
            values[time < ASSERT] = final
        for release, end, tau in ((FIRST_RELEASE, ASSERT, first), (SECOND_RELEASE, stop, second)):
            if release == FIRST_RELEASE and not hold:
                continue
            inside = (time >= release) & (time < end)
            values[inside] = final * (1 - np.exp(-(time[inside] - release) / tau))
        columns[name] = values
    columns["ibias"] = np.where(held, ibias_off, ibias_on)
    columns["iload"] = np.where(held, 0.0, iload_on)
    return columns


def measure(columns, tmp_path):
    write_table(tmp_path / "bias_start.txt", columns)
    return bias_start.measure(read_table(tmp_path / "bias_start.txt", bias_start.COLUMNS))


def test_exponential_settles_at_ln_100_tau(tmp_path):
    settle, _, _, _, _ = measure(record({"vbp": (100e-9, 20e-9)}), tmp_path)
    assert settle == pytest.approx(100 * np.log(100), abs=2)


def test_slowest_output_wins_in_both_orders(tmp_path):
    one, _, _, _, _ = measure(record({"vbp": (40e-9, 20e-9), "vx": (60e-9, 20e-9)}), tmp_path)
    two, _, _, _, _ = measure(record({"vbp": (60e-9, 20e-9), "vx": (40e-9, 20e-9)}), tmp_path)
    assert one == pytest.approx(60 * np.log(100), abs=2)
    assert two == pytest.approx(one, abs=0.5)


def test_slowest_release_wins_in_both_orders(tmp_path):
    one, _, _, _, _ = measure(record({"vbnc": (30e-9, 60e-9)}), tmp_path)
    two, _, _, _, _ = measure(record({"vbnc": (60e-9, 30e-9)}), tmp_path)
    assert one == pytest.approx(60 * np.log(100), abs=2)
    assert two == pytest.approx(one, abs=0.5)


def test_output_that_does_not_settle_in_its_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="vbpc does not settle within the 50[01] ns from 10[45][09] ns"):
        measure(record({"vbpc": (200e-9, 50e-9)}), tmp_path)


def test_final_values_need_2_us_after_the_release(tmp_path):
    with pytest.raises(MeasureError, match="ends 2001 ns after the last release, 2100 ns are needed"):
        measure(record(stop=3.7e-6 + 1e-9), tmp_path)
    settle, _, _, _, finals = measure(record({"vx": (20e-9, 150e-9)}, stop=4e-6), tmp_path)
    assert finals["vx"] == pytest.approx(FINALS["vx"], rel=1e-5)
    assert settle == pytest.approx(150 * np.log(100), abs=2)


def test_record_that_never_settles_fails(tmp_path):
    with pytest.raises(MeasureError, match="ends before vbnc settles"):
        measure(record({"vbnc": (50e-9, 2e-6)}), tmp_path)


def test_currents_are_magnitudes(tmp_path):
    _, power, current, amplifier, _ = measure(record(ibias_on=-300e-6, ibias_off=-8e-6, iload_on=-2.88e-3), tmp_path)
    assert power == pytest.approx(0.36, rel=1e-6)
    assert current == pytest.approx(8, rel=1e-6)
    assert amplifier == pytest.approx(240, rel=1e-6)
    _, power, current, amplifier, _ = measure(record(ibias_on=300e-6, ibias_off=8e-6, iload_on=2.88e-3), tmp_path)
    assert power == pytest.approx(0.36, rel=1e-6)
    assert current == pytest.approx(8, rel=1e-6)
    assert amplifier == pytest.approx(240, rel=1e-6)


def test_ramp_with_powerdown_low(tmp_path):
    columns = record(hold=False)
    columns["vx"] = np.where(columns["time"] < 1.2e-6, 0.45, FINALS["vx"])
    write_table(tmp_path / "bias_ramp.txt", columns)
    table = read_table(tmp_path / "bias_ramp.txt", bias_start.COLUMNS)
    assert bias_start.ramp_settle(table, FINALS) == pytest.approx(1.2e-6 * 1e9 - 990, abs=1.5)


def test_ramp_that_does_not_settle_before_power_down_fails(tmp_path):
    columns = record(hold=False)
    columns["vbnc"] = np.where(columns["time"] < 1.6e-6, 0.40, FINALS["vbnc"])
    write_table(tmp_path / "bias_ramp.txt", columns)
    table = read_table(tmp_path / "bias_ramp.txt", bias_start.COLUMNS)
    with pytest.raises(MeasureError, match="vbnc does not settle"):
        bias_start.ramp_settle(table, FINALS)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures_of(folder):
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_script_prints_figures(tmp_path):
    write_table(tmp_path / "bias_start.txt", record({"vbp": (100e-9, 20e-9)}))
    write_table(tmp_path / "bias_ramp.txt", record(hold=False))
    figures = figures_of(tmp_path)
    assert figures["settle_ns"] == pytest.approx(100 * np.log(100), abs=2)
    assert figures["release_settle_ns"] == pytest.approx(100 * np.log(100), abs=2)
    assert figures["ramp_settle_ns"] < 20
    assert set(figures) >= {"settle_ns", "bias_power_mw", "pd_current_ua"}


@pytest.mark.parametrize("release_tau, ramp_until", [(60e-9, 1.3e-6), (90e-9, 1.1e-6)])
def test_settle_is_the_worse_of_release_and_ramp(release_tau, ramp_until, tmp_path):
    write_table(tmp_path / "bias_start.txt", record({"vbp": (release_tau, 20e-9)}))
    ramp = record(hold=False)
    ramp["vbpc"] = np.where(ramp["time"] < ramp_until, 0.45, FINALS["vbpc"])
    write_table(tmp_path / "bias_ramp.txt", ramp)
    figures = figures_of(tmp_path)
    release = release_tau * 1e9 * np.log(100)
    ramp_settle = ramp_until * 1e9 - 990
    assert figures["release_settle_ns"] == pytest.approx(release, abs=2)
    assert figures["ramp_settle_ns"] == pytest.approx(ramp_settle, abs=1.5)
    assert figures["settle_ns"] == pytest.approx(max(release, ramp_settle), abs=2)


def test_missing_file_fails(tmp_path):
    write_table(tmp_path / "bias_start.txt", record())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "bias_ramp.txt: no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_table(tmp_path / "bias_ramp.txt", record(hold=False))
    (tmp_path / "bias_start.txt").write_text("time supply powerdown vbp\n0 0 0 0\n1e-9 x 0 0\n2e-9 0 0 0\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unreadable row" in result.stderr


def test_missing_column_fails(tmp_path):
    columns = record()
    del columns["vbnc"]
    write_table(tmp_path / "bias_start.txt", columns)
    with pytest.raises(MeasureError, match="no column vbnc"):
        read_table(tmp_path / "bias_start.txt", bias_start.COLUMNS)
