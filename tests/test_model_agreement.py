import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.insert(0, str(MODEL))

import characterise  # noqa: E402
import sine  # noqa: E402
from measure import ModelError  # noqa: E402
from wave import MeasureError  # noqa: E402

RUN = """* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1 method=gear reltol=1e-4 noopiter
.temp 27
.param vdd=1.2
.include cells.spice
vdda vdda 0 {vdd}
"""


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return characterise.compile_model(tmp_path_factory.mktemp("model"))


def test_header_is_the_deck_ahead_of_its_cells(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    header = characterise.header_of_run(tmp_path / "run.sp", tmp_path / "header.spice").read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in header and ".param vdd=1.2" in header
    assert "cells.spice" not in header and "vdda" not in header


@pytest.mark.parametrize("text", [RUN.replace(".include cells.spice\n", ""), RUN.replace(".lib", "*.lib")])
def test_header_without_cells_or_models_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(ModelError):
        characterise.header_of_run(tmp_path / "run.sp", tmp_path / "header.spice")


def test_header_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(ModelError):
        characterise.header_of_run(tmp_path / "run.sp", tmp_path / "header.spice")


def test_ideal_model_converts_a_list_as_the_ideal_quantizer(binary, tmp_path):
    vin = 0.445 * np.sin(2 * np.pi * 3 / 32 * np.arange(32) + 0.3)
    params = tmp_path / "ideal.params"
    params.write_text("seed = 1\n")
    codes = characterise.convert_list(binary, params, tmp_path, vin)
    assert np.array_equal(codes, np.floor(vin * 256) + 128)


@pytest.mark.parametrize("first_set", [0, 1])
def test_first_set_picks_the_main_set_of_the_first_sample(binary, tmp_path, first_set):
    # 20 mV on the set-B residue is 10 mV at the input, between 2 and 3 LSB.
    params = tmp_path / "offset.params"
    params.write_text(f"stage1_offset_b = 0.02\nfirst_set = {first_set}\n")
    codes = characterise.convert_list(binary, params, tmp_path, [0.1001] * 4)
    ideal = int(np.floor(0.1001 * 256) + 128)
    shifted = [ideal + 2, ideal + 3]
    if first_set == 0:
        assert codes[0] == ideal and codes[2] == ideal and codes[1] in shifted and codes[3] in shifted
    else:
        assert codes[1] == ideal and codes[3] == ideal and codes[0] in shifted and codes[2] in shifted


def test_agreement_without_the_run_deck_fails_in_the_post_script(tmp_path):
    result = {"vin": np.zeros(32), "codes": np.full(32, 128), "owners": np.zeros(32, dtype=int),
              "instants": np.arange(32) * 25e-9}
    with pytest.raises(MeasureError, match="model agreement"):
        sine.agreement(tmp_path, result)


@pytest.mark.parametrize("slope", [10e6, -10e6])
def test_input_line_gives_value_and_slope_at_the_instant_past_its_kick(slope):
    time = np.arange(0, 40e-9, 10e-12)
    vin = 0.1 + slope * (time - 20e-9)
    vin[(time > 19.9e-9) & (time < 20.3e-9)] += 0.005
    values, slopes = sine.input_lines(time, vin, np.array([20e-9]))
    assert values[0] == pytest.approx(0.1, abs=1e-6)
    assert slopes[0] == pytest.approx(slope, rel=1e-3)


def test_input_line_from_a_coarse_record():
    time = np.arange(0, 40e-9, 1e-9)
    values, slopes = sine.input_lines(time, 0.2 - 5e6 * (time - 20e-9), np.array([20.3e-9]))
    assert values[0] == pytest.approx(0.2 - 5e6 * 0.3e-9, abs=1e-6)
    assert slopes[0] == pytest.approx(-5e6, rel=1e-3)


def test_input_line_without_a_record_before_the_instant_fails():
    time = np.arange(10e-9, 40e-9, 1e-9)
    with pytest.raises(MeasureError):
        sine.input_lines(time, np.zeros_like(time), np.array([11e-9]))
