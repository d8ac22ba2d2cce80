import io
from contextlib import redirect_stdout

import numpy as np
import pytest

import stage_check
from synthetic import write_table
from wave import MeasureError, read_table

PERIOD = 25e-9
VDD = 1.2
LEVELS = -0.5 + np.arange(16) / 15
ALTERNATE = [index for pair in range(8) for index in (pair, 15 - pair)]
COMMON = 0.55


def record(slopes=None, order=LEVELS[ALTERNATE], step=0.05e-9, offset=0.0, reference=None, bend=None,
           shifts=None, planted=None):
    """Stage 3 with ideal decisions whose residue has the given slope error in percent in each
    region, the given offset and reference step in volts, and the given output common-mode shift
    in volts at each code.

    Cycle 0 flushes at zero and is outside the measured window. Level j is sampled at the end of
    the sample phase of cycle j + 1, in the first half of the cycle, and amplified in its second
    half. bend maps a level to a change of its residue, planted maps (level index, half) to an
    output of that half.
    """
    slopes, reference, bend = slopes or {}, reference or {}, bend or {}
    shifts, planted = shifts or {}, planted or {}
    order = np.concatenate([[0.0], np.asarray(order)])
    time = np.arange(0, (len(order) + 1) * PERIOD, step)
    cycle = np.floor(time / PERIOD).astype(int)
    within = time - cycle * PERIOD
    sample_phase = np.where(within < PERIOD / 2 - 0.2e-9, VDD, 0.0)
    amplify = np.where((within >= PERIOD / 2) & (within < PERIOD - 0.2e-9), VDD, 0.0)

    vin = np.zeros_like(time)
    outputs = {"p": np.full_like(time, 1.1), "n": np.full_like(time, 0.05)}
    high = np.zeros_like(time)
    low = np.full_like(time, VDD)
    for index, level in enumerate(order):
        code = 1 if level > 0.125 else -1 if level < -0.125 else 0
        inside = cycle == index
        vin[inside] = level
        held = inside & (within >= PERIOD / 2)
        high[held] = VDD if code == 1 else 0.0
        low[held] = 0.0 if code == -1 else VDD
        slope = 2 * (1 + slopes.get(code, 0.0) / 100)
        residue = (slope * level - reference.get(code, 0.5) * code + offset
                   + bend.get(round(float(level), 6), 0.0))
        common = COMMON + shifts.get(code, 0.0)
        for half, sign in (("p", 1), ("n", -1)):
            outputs[half][held] = planted.get((index - 1, half), common + sign * residue / 2)
    return {"time": time, "vinp": COMMON + vin / 2, "vinn": COMMON - vin / 2, "s3p": outputs["p"],
            "s3n": outputs["n"], "amplify": amplify, "sample": sample_phase, "high": high, "low": low,
            "measured": np.where((time >= PERIOD) & (time < len(order) * PERIOD), 1.0, 0.0)}


def figures(table, folder):
    write_table(folder / "stage_check.txt", table)
    output = io.StringIO()
    with redirect_stdout(output):
        stage_check.run([str(folder)])
    return {name: float(value) for name, value in (line.split(" = ") for line in output.getvalue().splitlines())}


def test_ideal_stage_scores_zero(tmp_path):
    result = figures(record(), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["cm_shift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["high_v"] == pytest.approx(COMMON + 0.25, abs=1e-6)
    assert result["low_v"] == pytest.approx(COMMON - 0.25, abs=1e-6)


def test_every_level_is_read_once_with_its_code():
    points = stage_check.residues(record())
    assert np.allclose(np.sort(points["vin"]), LEVELS)
    assert list(np.bincount(points["code"] + 1)) == [6, 4, 6]
    assert np.all(np.diff(points["code"][:12]) != 0)


def test_gain_of_1_99_gives_half_a_percent(tmp_path):
    result = figures(record({-1: -0.5, 0: -0.5, 1: -0.5}), tmp_path)
    assert result["slope_error_pct"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.2, -0.6, 0.1), (0.1, 0.2, -0.6), (-0.6, 0.1, 0.2)])
def test_worst_region_is_picked_by_magnitude_in_any_order(errors, tmp_path):
    result = figures(record(dict(zip((-1, 0, 1), errors))), tmp_path)
    assert result["slope_error_pct"] == pytest.approx(0.6, abs=1e-6)
    assert result["gain_error_zero_pct"] == pytest.approx(abs(errors[1]), abs=1e-6)


def test_reference_step_of_496_mv_gives_0_8_percent(tmp_path):
    result = figures(record(reference={1: 0.496}), tmp_path)
    assert result["residue_deviation_pct"] == pytest.approx(0.8, abs=1e-6)
    assert result["slope_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("plus, minus", [(0.003, 0.005), (0.005, 0.003)])
def test_worst_deviation_is_picked_in_either_order(plus, minus, tmp_path):
    result = figures(record(reference={1: 0.5 - plus, -1: 0.5 - minus}), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_offset_is_taken_out(tmp_path):
    assert figures(record(offset=0.012), tmp_path)["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_compression_at_the_range_end_shows(tmp_path):
    result = figures(record(bend={0.5: -0.005}), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_common_mode_shift_keeps_its_sign_per_code(tmp_path):
    result = figures(record(shifts={1: 0.003, -1: -0.005}), tmp_path)
    assert result["cm_shift_mv"] == pytest.approx(5.0, abs=1e-6)
    assert result["cm_shift_plus_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["cm_shift_minus_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert result["cm_shift_zero_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_extremes_over_both_halves(tmp_path):
    result = figures(record(planted={(3, "n"): 0.91, (12, "p"): 0.17}), tmp_path)
    assert result["high_v"] == pytest.approx(0.91, abs=1e-6)
    assert result["low_v"] == pytest.approx(0.17, abs=1e-6)


def test_region_with_too_few_points_fails(tmp_path):
    order = LEVELS[ALTERNATE][:-2]
    with pytest.raises(MeasureError, match="code \\+0 has 2 points"):
        figures(record(order=order), tmp_path)


def test_missing_column_fails(tmp_path):
    table = record()
    del table["amplify"]
    write_table(tmp_path / "stage_check.txt", table)
    with pytest.raises(MeasureError, match="no column amplify"):
        read_table(tmp_path / "stage_check.txt", stage_check.COLUMNS)


def test_garbled_record_exits_with_an_error(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "stage_check.txt", record())
    text = (tmp_path / "stage_check.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "stage_check.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setattr("sys.argv", ["stage_check.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        stage_check.main(stage_check.run)
    assert stop.value.code == 1
    assert "unreadable row" in capsys.readouterr().err


def test_missing_record_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["stage_check.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        stage_check.main(stage_check.run)
    assert stop.value.code == 1
    assert "no such file" in capsys.readouterr().err
