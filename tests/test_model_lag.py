import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.insert(0, str(MODEL))

import characterise  # noqa: E402
import measure  # noqa: E402
from measure import ModelError  # noqa: E402

AMPLITUDE = 0.5 * 10 ** (-1 / 20)
FREQUENCY = 3.75e6


def record(lag, weak, width, sign=1.0):
    """A source sine and the voltage across Cs at 32 gate edges, lagging by lag(v)."""
    time = np.arange(0, 900e-9, 20e-12)
    source = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time)
    instants = 62.1e-9 + 25e-9 * np.arange(32)
    level = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * instants)
    for _ in range(3):
        delayed = instants - measure.level_lag(level, lag, weak, width)
        level = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * delayed)
    return instants, sign * level, time, source


# LAG FIT
@pytest.mark.parametrize("lag, weak, width", [(1.4e-9, 1.1e-9, 0.22), (0.25e-9, 0.17e-9, 0.5), (0.8e-9, 0.0, 0.3)])
def test_known_lag_curve_is_recovered(lag, weak, width):
    fit = measure.lag_fit(*record(lag, weak, width))
    assert fit["lag"] == pytest.approx(lag, abs=0.03e-9)
    assert fit["weak"] == pytest.approx(weak, abs=0.05e-9)
    assert fit["gain"] == pytest.approx(1, abs=0.01)
    if weak:
        assert fit["width"] == pytest.approx(width, abs=0.03)


def test_mid_scale_lag_of_the_recovered_curve():
    fit = measure.lag_fit(*record(1.4e-9, 1.1e-9, 0.22))
    assert measure.level_lag(0.0, fit["lag"], fit["weak"], fit["width"]) == pytest.approx(2.5e-9, abs=0.03e-9)
    assert measure.level_lag(0.4, fit["lag"], fit["weak"], fit["width"]) == pytest.approx(1.44e-9, abs=0.05e-9)


def test_swapped_plates_fail():
    with pytest.raises(ModelError, match="gain"):
        measure.lag_fit(*record(1.0e-9, 0.5e-9, 0.25, sign=-1.0))


def test_capacitor_that_leads_the_input_fails():
    with pytest.raises(ModelError, match="0 to 3 ns"):
        measure.lag_fit(*record(-0.5e-9, 0.0, 0.25))


def test_too_few_or_garbled_samples_fail():
    instants, tracked, time, source = record(1.0e-9, 0.5e-9, 0.25)
    with pytest.raises(ModelError):
        measure.lag_fit(instants[:10], tracked[:10], time, source)
    tracked = tracked.copy()
    tracked[3] = np.nan
    with pytest.raises(ModelError):
        measure.lag_fit(instants, tracked, time, source)
    with pytest.raises(ModelError):
        measure.lag_fit(instants + 1e-6, tracked, time, source)


def test_samples_away_from_mid_scale_fail():
    instants, tracked, time, source = record(1.0e-9, 0.5e-9, 0.25)
    keep = np.abs(tracked) > 0.2
    with pytest.raises(ModelError, match="mid-scale"):
        measure.lag_fit(instants[keep], tracked[keep], time, source)


# DECK OUTPUT
def deck_file(path, rows=None):
    time = np.arange(0, 200e-9, 50e-12)
    gate = np.where((time % 25e-9) < 12e-9, 1.2, 0.0)
    rows = rows if rows is not None else np.column_stack([time, np.sin(time * 1e7), time * 0, time * 0, gate, gate])
    lines = ["time source plate_a plate_b top_a top_b"] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_gate_edges_after_start_up_are_read(tmp_path):
    columns = measure.read_columns(deck_file(tmp_path / "track.txt"), ["time", "source", "plate_a", "plate_b",
                                                                      "top_a", "top_b"])
    instants, tracked = measure.lag_samples(columns, 1.2)
    assert instants.size == 2 * 6 and np.all(instants > 45e-9)
    assert np.allclose(np.diff(instants)[::2], 0, atol=1e-12)


@pytest.mark.parametrize("text", ["time source\n1 2\n3 4\n", "time source plate_a plate_b top_a top_b\n"
                                  "0 0 0 0 0 0\n1 x 0 0 0 0\n", "time source plate_a plate_b top_a top_b\n0 0 0\n"])
def test_missing_column_or_garbled_row_fails(tmp_path, text):
    (tmp_path / "track.txt").write_text(text)
    with pytest.raises(ModelError):
        measure.read_columns(tmp_path / "track.txt", ["time", "source", "plate_a", "plate_b", "top_a", "top_b"])


def test_missing_deck_output_fails(tmp_path):
    with pytest.raises(ModelError):
        measure.read_columns(tmp_path / "track.txt", ["time"])


# MODEL
@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return characterise.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("slope, code", [(10e6, 125), (-10e6, 130)])
def test_model_takes_its_lag_against_the_slope(binary, tmp_path, slope, code):
    # 1 ns behind a 10 mV/ns input is 10 mV, between 2 and 3 LSB, below the value on a rising slope.
    params = tmp_path / "lag.params"
    params.write_text("track_lag_ns = 1.0\n")
    codes = characterise.convert_list(binary, params, tmp_path, [0.0] * 4, [slope] * 4)
    assert np.all(codes == code)


@pytest.mark.parametrize("level, code", [(0.0, 122), (0.4, 230)])
def test_weak_zone_lag_acts_at_mid_scale_only(binary, tmp_path, level, code):
    # 2 ns extra at 0 V behind 10 mV/ns is 20 mV (5 LSB); at 0.4 V the extra lag has fallen to 0.04 ns.
    params = tmp_path / "weak.params"
    params.write_text("track_weak_ns = 2.0\ntrack_width = 0.2\n")
    codes = characterise.convert_list(binary, params, tmp_path, [level + 1e-4] * 4, [10e6] * 4)
    assert np.all(codes == code)


def test_lag_outside_the_followed_window_stops_the_model(binary, tmp_path):
    params = tmp_path / "late.params"
    params.write_text("track_lag_ns = 3.5\n")
    with pytest.raises(ModelError):
        characterise.convert_list(binary, params, tmp_path, [0.0] * 4, [0.0] * 4)
