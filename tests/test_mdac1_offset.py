import numpy as np
import pytest

import mdac1_offset
from synthetic import write_table
from test_mdac1_gain import record
from wave import MeasureError

ZERO = np.zeros(3)


def figures(tmp_path, capsys, table):
    write_table(tmp_path / "mdac1_offset.txt", table)
    mdac1_offset.run([str(tmp_path)])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("first, second", [(-2e-3, 1e-3), (1e-3, -2e-3)])
def test_larger_magnitude_and_difference_in_either_order(tmp_path, capsys, first, second):
    printed = figures(tmp_path, capsys, record(levels=ZERO, offsets={"a": first, "b": second}))
    assert printed["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert printed["set_difference_mv"] == pytest.approx(3.0, abs=1e-6)


def test_each_set_keeps_its_own_offset():
    offsets = mdac1_offset.set_offsets(record(levels=ZERO, offsets={"a": 0.5e-3, "b": -1.5e-3}))
    assert offsets["a"] == pytest.approx(0.5e-3, abs=1e-9)
    assert offsets["b"] == pytest.approx(-1.5e-3, abs=1e-9)


def test_decision_off_zero_fails():
    with pytest.raises(MeasureError, match="not code 0"):
        mdac1_offset.set_offsets(record(levels=np.array([0.0, 0.3, 0.0])))


def test_single_sample_leaves_one_set_empty():
    table = record(levels=ZERO)
    table["measured"][:] = 0.0
    table["measured"][(table["time"] > 10e-9) & (table["time"] < 20e-9)] = 1.0
    with pytest.raises(MeasureError, match="main set"):
        mdac1_offset.set_offsets(table)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        mdac1_offset.run([str(tmp_path)])
