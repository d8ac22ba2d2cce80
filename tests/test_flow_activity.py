import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import activity  # noqa: E402


@pytest.mark.parametrize("vin, expected", [(0.2, 179), (-0.2, 76), (1e-4, 128), (-1e-4, 127), (0.499, 255), (-0.499, 0)])
def test_codes_of_the_ideal_converter(vin, expected):
    assert activity.code(activity.decisions(np.array([vin])))[0] == expected


def test_codes_follow_the_ideal_quantizer_over_the_range():
    vin = np.linspace(-0.4999, 0.4999, 2001)
    codes = activity.code(activity.decisions(vin))
    assert np.array_equal(codes, np.floor(vin * 256 + 128))


def test_steady_input_does_not_toggle():
    table = activity.activities(activity.decisions(np.full(32, 0.2)))
    assert all(toggles == 0 for toggles, _ in table.values())
    assert table["hi[0]"] == (0.0, 1.0)
    assert table["lo[2]"] == (0.0, 0.0)


def test_alternating_input_toggles_the_first_stage_every_cycle():
    vin = np.tile([0.3, -0.3], 16)
    table = activity.activities(activity.decisions(vin))
    assert table["hi[0]"] == (1.0, 0.5)
    assert table["lo[0]"] == (1.0, 0.5)


def test_sine_toggles_the_first_stage_twice_a_period():
    # three periods in 32 samples, each crossing +125 mV and -125 mV once up and once down
    table = activity.activities(activity.decisions(activity.sine()))
    assert table["hi[0]"][0] == pytest.approx(6 / 32)
    assert table["lo[0]"][0] == pytest.approx(6 / 32)
    assert table["hi[0]"][1] < 0.5 < table["lo[0]"][1]
    assert table["flash[0]"][1] > table["flash[1]"][1] > table["flash[2]"][1]
    assert set(table) == {f"{side}[{stage}]" for side in ("hi", "lo") for stage in range(6)} | {"flash[0]", "flash[1]", "flash[2]"}


def test_sine_record_matches_the_bench():
    vin = activity.sine()
    assert vin.size == 32
    assert np.max(np.abs(vin)) == pytest.approx(0.5 * 10 ** (-1 / 20), rel=0.02)
    assert vin[0] == pytest.approx(activity.AMPLITUDE * np.sin(np.radians(20)))


def test_tcl_table_lists_every_input():
    text = activity.tcl({"hi[0]": (0.1875, 0.40625), "flash[1]": (0.4375, 0.5)})
    assert "set input_activity {" in text
    assert "{hi[0]} {0.187500 0.406250}" in text
    assert "{flash[1]} {0.437500 0.500000}" in text
