import numpy as np
import pytest

import loop
from synthetic import write_table
from wave import MeasureError

FREQUENCY = np.logspace(6, 10, 401)


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(dc_gain, first, second):
    crossing = FREQUENCY[np.argmin(np.abs(np.abs(two_pole(dc_gain, first, second)) - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def return_ratios(gain, ratio=0.5):
    """Tv and Ti of a break point whose impedance ratio is `ratio`, from the true loop gain."""
    return gain * (1 + ratio) + ratio, gain * (1 + 1 / ratio) + 1 / ratio


def write_cases(folder, margins_by_case=None):
    for case in loop.CASES:
        for injection in loop.INJECTIONS:
            second = (margins_by_case or {}).get((case, injection), 2e9)
            tv, ti = return_ratios(two_pole(100, 2e6, second))
            write_table(folder / f"loop_{case}_{injection}.txt", {
                "frequency": FREQUENCY, "tv_re": tv.real, "tv_im": tv.imag, "ti_re": ti.real, "ti_im": ti.imag})


def test_loop_gain_is_recovered_from_both_return_ratios():
    gain = two_pole(100, 2e6, 1e9)
    assert np.allclose(loop.loop_gain(*return_ratios(gain)), gain)


def test_two_pole_loop_gives_its_margin_and_crossing():
    degrees, crossing = loop.margin(FREQUENCY, two_pole(100, 2e6, 400e6))
    assert degrees == pytest.approx(expected_margin(100, 2e6, 400e6), abs=0.5)
    assert degrees == pytest.approx(66.2, abs=0.5)
    assert crossing == pytest.approx(182e6, rel=0.03)


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        loop.margin(FREQUENCY, -two_pole(100, 2e6, 400e6))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never falls to 1"):
        loop.margin(FREQUENCY, two_pole(1e6, 1e9, 1e10))


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_over_cases_in_either_order(tmp_path, capsys, order):
    weak = [("stage6_flash", "differential"), ("stage1_predictive", "common_zero")]
    write_cases(tmp_path, {weak[order]: 300e6, weak[1 - order]: 600e6})
    loop.run([str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected_margin(100, 2e6, 300e6), abs=0.5)
    assert float(printed[f"{weak[order][0]}_{weak[order][1]}_margin_deg"]) < 61


def test_missing_case_fails(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "loop_stage2_predictive_common.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        loop.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_cases(tmp_path)
    (tmp_path / "loop_stage1_main_differential.txt").write_text("frequency tv_re\n1e6 nan\n2e6 x\n")
    with pytest.raises(MeasureError):
        loop.measure(tmp_path)
