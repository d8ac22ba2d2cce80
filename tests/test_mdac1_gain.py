import io
from contextlib import redirect_stdout

import numpy as np
import pytest

import mdac1_gain
from synthetic import write_table
from wave import MeasureError, read_table

PERIOD = 25e-9
VDD = 1.2
LEVELS = -0.5 + np.arange(32) / 31
MIXED = [index for pair in range(16)
         for index in ((pair, 31 - pair) if pair % 2 == 0 else (31 - pair, pair))]
COMMON = 0.55


def record(slopes=None, levels=LEVELS[MIXED], step=0.05e-9, offsets=None, reference=None, bend=None,
           planted=None):
    """Stage 1 with ideal decisions whose main residue has the given slope in each group, the given
    offset in volts in each main set, and the given reference step in volts for codes +1 and -1.
    levels are given in the order they are sent.

    bend maps a level to a change of its main residue in volts. planted maps (sample, half, phase)
    to an output of one half. Sample j is taken at the end of the phase 1 of cycle j, amplified
    by the predictive set in the phase 2 of that cycle, and by main set A in the phase 1 of cycle
    j + 1 when that cycle is odd.
    """
    slopes, offsets, reference = slopes or {}, offsets or {}, reference or {}
    bend, planted = bend or {}, planted or {}
    order = np.asarray(levels)
    time = np.arange(0, (len(order) + 2) * PERIOD, step)
    cycle = np.floor(time / PERIOD).astype(int)
    within = time - cycle * PERIOD
    phase1 = np.where(within < PERIOD / 2 - 0.2e-9, VDD, 0.0)
    mgate = np.where(within < PERIOD / 2 - 0.5e-9, VDD, 0.0)
    phase1a = np.where(cycle % 2 == 0, phase1, 0.0)
    phase1b = np.where(cycle % 2 == 1, phase1, 0.0)

    vin = np.zeros_like(time)
    outputs = {"p": np.full_like(time, 1.1), "n": np.full_like(time, 0.05)}
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    for index, level in enumerate(order):
        code = 1 if level > 0.125 else -1 if level < -0.125 else 0
        main_set = "a" if (index + 1) % 2 == 1 else "b"
        slope = 2 * (1 + slopes.get((main_set, code), 0.0) / 100)
        vin[(time >= (index - 0.5) * PERIOD) & (time < (index + 0.5) * PERIOD)] = level
        decided = (time >= (index + 0.5) * PERIOD) & (time < (index + 1.5) * PERIOD)
        high[decided] = VDD if code == 1 else 0.0
        low[decided] = 0.0 if code == -1 else VDD
        main = (slope * level - reference.get(code, 0.5) * code + offsets.get(main_set, 0.0)
                + bend.get(round(float(level), 6), 0.0))
        phases = {"predictive": ((cycle == index) & (within >= PERIOD / 2), 2 * level - 0.5 * code),
                  "main": ((cycle == index + 1) & (within < PERIOD / 2), main)}
        for phase, (inside, residue) in phases.items():
            for half, sign in (("p", 1), ("n", -1)):
                outputs[half][inside] = planted.get((index, half, phase), COMMON + sign * residue / 2)
    return {"time": time, "vin": vin, "s1p": outputs["p"], "s1n": outputs["n"], "mgate": mgate,
            "phase1": phase1, "phase1a": phase1a, "phase1b": phase1b, "high": high, "low": low,
            "measured": np.where(time < len(order) * PERIOD, 1.0, 0.0)}


def figures(table, folder):
    write_table(folder / "mdac1_gain.txt", table)
    output = io.StringIO()
    with redirect_stdout(output):
        mdac1_gain.run([str(folder)])
    return {name: float(value) for name, value in (line.split(" = ") for line in output.getvalue().splitlines())}


def worst(table):
    return max(mdac1_gain.group_errors(*mdac1_gain.main_residues(table)[:4]).values())


def test_ideal_stage_scores_zero():
    assert worst(record()) == pytest.approx(0.0, abs=1e-9)


def test_gain_of_1_99_gives_half_a_percent():
    slopes = {group: -0.5 for group in mdac1_gain.GROUPS}
    assert worst(record(slopes)) == pytest.approx(0.5, abs=1e-6)


def test_single_group_is_found_in_its_own_set_and_region():
    errors = mdac1_gain.group_errors(*mdac1_gain.main_residues(record({("b", 1): 0.3}))[:4])
    assert errors[("b", 1)] == pytest.approx(0.3, abs=1e-6)
    assert errors[("a", 1)] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.1, -0.6, 0.2), (0.2, -0.6, 0.1), (-0.6, 0.2, 0.1)])
def test_worst_is_picked_by_magnitude_in_any_order(errors):
    slopes = dict(zip([("a", -1), ("a", 0), ("b", 1)], errors))
    assert worst(record(slopes)) == pytest.approx(0.6, abs=1e-6)


def test_group_with_too_few_points_fails():
    # level 12 is the first code-0 level that set A gets; a code -1 level keeps the order's parity
    order = [0 if index == 12 else index for index in MIXED]
    with pytest.raises(MeasureError, match="set A, code \\+0 has 3 points"):
        worst(record(levels=LEVELS[order]))


def test_each_set_gets_both_ends_and_four_points_a_region():
    vin, _, main_set, code, _ = mdac1_gain.main_residues(record())
    for name in "ab":
        assert vin[main_set == name].min() < -0.45 and vin[main_set == name].max() > 0.45
        for region in (-1, 0, 1):
            assert np.sum((main_set == name) & (code == region)) >= 4


def test_rising_order_gives_the_same_figures(tmp_path):
    mixed = figures(record({("a", 1): 0.2}, reference={1: 0.498}), tmp_path)
    rising = figures(record({("a", 1): 0.2}, levels=LEVELS, reference={1: 0.498}), tmp_path)
    assert rising["gain_error_pct"] == pytest.approx(mixed["gain_error_pct"], abs=0.02)
    assert rising["gain_error_a_plus_pct"] == pytest.approx(0.2, abs=1e-6)


def test_reference_step_of_496_mv_gives_0_8_percent(tmp_path):
    result = figures(record(reference={1: 0.496}), tmp_path)
    assert result["residue_deviation_pct"] == pytest.approx(0.8, abs=1e-6)
    assert result["slope_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.8, abs=1e-6)
    result = figures(record(reference={-1: 0.504}), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(0.8, abs=1e-6)


def test_offset_of_each_set_is_taken_out(tmp_path):
    result = figures(record(offsets={"a": 0.01, "b": -0.004}), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_compression_at_the_range_end_shows(tmp_path):
    result = figures(record(bend={0.5: -0.005}), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["slope_error_pct"] < 0.8


@pytest.mark.parametrize("plus, minus", [(0.003, -0.005), (0.005, -0.003)])
def test_worst_deviation_is_picked_in_either_order(plus, minus, tmp_path):
    result = figures(record(reference={1: 0.5 - plus, -1: 0.5 + minus}), tmp_path)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["residue_deviation_a_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["residue_deviation_b_pct"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.004, 0.006), (0.006, 0.004)])
def test_worst_set_is_picked_in_either_order(first, second, tmp_path):
    # level 31 goes to set B and level 0 to set A in the mixed order
    result = figures(record(bend={0.5: -first, -0.5: second}), tmp_path)
    assert result["residue_deviation_b_pct"] == pytest.approx(first / 0.5 * 100, abs=1e-6)
    assert result["residue_deviation_a_pct"] == pytest.approx(second / 0.5 * 100, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(1.2, abs=1e-6)


def test_stage_1_extremes_over_both_halves_and_phases(tmp_path):
    result = figures(record(), tmp_path)
    assert result["stage1_high_v"] == pytest.approx(COMMON + 0.25, abs=1e-6)
    assert result["stage1_low_v"] == pytest.approx(COMMON - 0.25, abs=1e-6)
    planted = {(7, "n", "predictive"): 0.91, (20, "p", "main"): 0.17}
    result = figures(record(planted=planted), tmp_path)
    assert result["stage1_high_v"] == pytest.approx(0.91, abs=1e-6)
    assert result["stage1_low_v"] == pytest.approx(0.17, abs=1e-6)


def test_missing_column_fails(tmp_path):
    table = record()
    del table["phase1b"]
    write_table(tmp_path / "mdac1_gain.txt", table)
    with pytest.raises(MeasureError, match="no column phase1b"):
        read_table(tmp_path / "mdac1_gain.txt", mdac1_gain.COLUMNS)


def test_missing_record_exits_with_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["mdac1_gain.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        mdac1_gain.main(mdac1_gain.run)
    assert stop.value.code == 1
    assert "no such file" in capsys.readouterr().err


def test_record_from_file_gives_the_same_figure(tmp_path):
    assert figures(record({("a", 0): 0.25}), tmp_path)["slope_error_pct"] == pytest.approx(0.25, abs=1e-6)
