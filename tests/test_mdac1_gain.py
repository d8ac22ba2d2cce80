import numpy as np
import pytest

import mdac1_gain
from synthetic import write_table
from wave import MeasureError, read_table

PERIOD = 25e-9
VDD = 1.2
LEVELS = -0.5 + np.arange(32) / 31


def record(slopes=None, levels=LEVELS, step=0.05e-9, offsets=None):
    """Stage 1 with ideal decisions whose main residue has the given slope in each group
    and the given offset in volts in each main set.

    Sample j is taken at the end of the phase 1 of cycle j and amplified in the phase 1 of
    cycle j + 1, by set A when that cycle is odd. The order repeats once with one extra sample
    so that each set amplifies every level.
    """
    slopes = slopes or {}
    offsets = offsets or {}
    order = np.concatenate([levels, [0.0], levels])
    time = np.arange(0, (len(order) + 2) * PERIOD, step)
    cycle = np.floor(time / PERIOD).astype(int)
    within = time - cycle * PERIOD
    phase1 = np.where(within < PERIOD / 2 - 0.2e-9, VDD, 0.0)
    mgate = np.where(within < PERIOD / 2 - 0.5e-9, VDD, 0.0)
    phase1a = np.where(cycle % 2 == 0, phase1, 0.0)
    phase1b = np.where(cycle % 2 == 1, phase1, 0.0)

    vin = np.zeros_like(time)
    residue = np.full_like(time, 0.9)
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
        amplified = (cycle == index + 1) & (within < PERIOD / 2)
        residue[amplified] = slope * level - 0.5 * code + offsets.get(main_set, 0.0)
    return {"time": time, "vin": vin, "residue": residue, "mgate": mgate, "phase1": phase1,
            "phase1a": phase1a, "phase1b": phase1b, "high": high, "low": low,
            "measured": np.where(time < len(order) * PERIOD, 1.0, 0.0)}


def worst(table):
    return max(mdac1_gain.group_errors(*mdac1_gain.main_residues(table)).values())


def test_ideal_stage_scores_zero():
    assert worst(record()) == pytest.approx(0.0, abs=1e-9)


def test_gain_of_1_99_gives_half_a_percent():
    slopes = {group: -0.5 for group in mdac1_gain.GROUPS}
    assert worst(record(slopes)) == pytest.approx(0.5, abs=1e-6)


def test_single_group_is_found_in_its_own_set_and_region():
    errors = mdac1_gain.group_errors(*mdac1_gain.main_residues(record({("b", 1): 0.3})))
    assert errors[("b", 1)] == pytest.approx(0.3, abs=1e-6)
    assert errors[("a", 1)] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.1, -0.6, 0.2), (0.2, -0.6, 0.1), (-0.6, 0.2, 0.1)])
def test_worst_is_picked_by_magnitude_in_any_order(errors):
    slopes = dict(zip([("a", -1), ("a", 0), ("b", 1)], errors))
    assert worst(record(slopes)) == pytest.approx(0.6, abs=1e-6)


def test_group_with_too_few_points_fails():
    narrow = LEVELS[np.abs(LEVELS) > 0.2].tolist() + [-0.1, 0.0, 0.1]
    with pytest.raises(MeasureError, match="code \\+0 has 3 points"):
        worst(record(levels=np.array(narrow)))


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


def test_record_from_file_gives_the_same_figure(tmp_path, capsys):
    write_table(tmp_path / "mdac1_gain.txt", record({("a", 0): 0.25}))
    mdac1_gain.run([str(tmp_path)])
    assert "gain_error_pct = 0.25" in capsys.readouterr().out
