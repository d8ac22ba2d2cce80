import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.insert(0, str(MODEL))

import characterise  # noqa: E402
import measure  # noqa: E402
from measure import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RAMP = 8192


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return characterise.compile_model(tmp_path_factory.mktemp("model"))


def ramp_codes(binary, folder, params):
    path = folder / "model.params"
    path.write_text("".join(f"{key} = {value}\n" for key, value in params.items()))
    return characterise.convert(binary, path, folder / "ramp.txt", "+mode=ramp", f"+samples={RAMP}")


def ramp_inputs(samples):
    return -0.51 + 1.02 * np.arange(samples) / (samples - 1)


# MODEL
def test_ideal_parameters_give_the_ideal_quantizer(binary, tmp_path):
    codes = ramp_codes(binary, tmp_path, {"seed": 1})
    ideal = np.clip(np.floor(ramp_inputs(RAMP) * 256) + 128, 0, 255)
    assert np.array_equal(codes, ideal)


def test_stage_gain_of_1_9_misses_the_codes_of_hand_arithmetic(binary, tmp_path):
    # Residue 0.95 (2 vin - 0.5 d) gives code 128 + floor(243.2 vin + 3.2 d), so both
    # stage-1 thresholds jump by 3.2 codes: 94 to 97 at -125 mV and 158 to 161 at +125 mV.
    params = {"stage1_gain": 1.9, "stage1_dac": 0.475, "stage1_gain_b": 1.9, "stage1_dac_b": 0.475}
    codes = ramp_codes(binary, tmp_path, params)
    assert measure.missing_codes(codes) == [95, 96, 159, 160]


def test_offset_of_one_main_set_shows_at_half_the_sample_rate(binary, tmp_path):
    params = {"stage1_offset_b": 0.004}
    path = tmp_path / "model.params"
    path.write_text("".join(f"{key} = {value}\n" for key, value in params.items()))
    codes = characterise.convert(binary, path, tmp_path / "sine.txt", "+mode=sine", "+samples=1024", "+cycles=53")
    assert measure.tone_dbfs(codes, 512) > -60


@pytest.mark.parametrize("text", ["stage1_gain 1.9\n", "stage1_gain = two\n", "stage9_gain = 2\n",
                                  "sample_delay_ns = 0.5 ns\n", "# only a comment\n", ""])
def test_garbled_parameter_file_stops_the_model(binary, tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(ModelError):
        characterise.convert(binary, path, tmp_path / "codes.txt", "+mode=ramp", "+samples=16")


def test_missing_parameter_file_stops_the_model(binary, tmp_path):
    with pytest.raises(ModelError):
        characterise.convert(binary, tmp_path / "absent.params", tmp_path / "codes.txt", "+mode=ramp",
                             "+samples=16")


def test_committed_case_file_is_read(binary, tmp_path):
    codes = characterise.convert(binary, CASES / "model_ideal.params", tmp_path / "codes.txt", "+mode=ramp",
                                 f"+samples={RAMP}")
    assert measure.dnl_lsb(codes) < 0.05


# SPECTRUM
def test_sndr_of_a_sine_in_known_noise():
    rng = np.random.default_rng(1)
    samples, cycles = 4096, 211
    signal = 100 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    codes = 128 + signal + rng.normal(0, 1.0, samples)
    assert measure.sndr_db(codes, cycles) == pytest.approx(10 * np.log10(100 ** 2 / 2), abs=0.3)


def test_sndr_counts_a_harmonic_as_distortion():
    samples, cycles = 4096, 211
    n = np.arange(samples)
    codes = 128 + 100 * np.sin(2 * np.pi * cycles * n / samples) + 1 * np.sin(2 * np.pi * 3 * cycles * n / samples)
    assert measure.sndr_db(codes, cycles) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("cycles", [0, 2048, 211.5])
def test_sndr_refuses_a_bin_that_is_not_coherent(cycles):
    with pytest.raises(ModelError):
        measure.sndr_db(np.zeros(4096) + np.arange(4096) % 7, cycles)


def test_sndr_refuses_a_short_record():
    with pytest.raises(ModelError):
        measure.sndr_db(np.arange(32), 3)


def test_tone_level_against_full_scale():
    n = np.arange(1024)
    assert measure.tone_dbfs(128 + 128 * np.sin(2 * np.pi * 31 * n / 1024), 31) == pytest.approx(0, abs=0.01)
    assert measure.tone_dbfs(128 + 64 * np.sin(2 * np.pi * 31 * n / 1024), 31) == pytest.approx(-6.02, abs=0.01)
    assert measure.tone_dbfs(128 + 2 * (-1) ** n, 512) == pytest.approx(20 * np.log10(2 / 128), abs=0.01)


# LINEARITY
def ideal_ramp(hits=40):
    return np.repeat(np.arange(256), hits)


def test_dnl_of_an_ideal_ramp_is_zero():
    assert measure.dnl_lsb(ideal_ramp()) == pytest.approx(0, abs=1e-9)


def test_dnl_of_a_wide_and_a_missing_code():
    codes = np.concatenate([ideal_ramp(), np.full(40, 100)])
    assert measure.dnl_lsb(codes) == pytest.approx(1.0, abs=0.02)
    codes = ideal_ramp()
    codes = codes[codes != 77]
    assert measure.dnl_lsb(codes) == pytest.approx(1.0, abs=0.01)
    assert measure.missing_codes(codes) == [77]


def test_dnl_refuses_a_ramp_short_of_the_ends():
    with pytest.raises(ModelError):
        measure.dnl_lsb(np.repeat(np.arange(1, 256), 40))
    with pytest.raises(ModelError):
        measure.dnl_lsb(np.arange(256))


def test_agreement_within_one_code_in_both_orders():
    model = np.array([10, 11, 12, 13])
    codes = np.array([10, 13, 11, 15])
    assert measure.agree_pct(model, codes) == pytest.approx(50)
    assert measure.agree_pct(codes, model) == pytest.approx(50)
    with pytest.raises(ModelError):
        measure.agree_pct(model, codes[:3])
    with pytest.raises(ModelError):
        measure.agree_pct([], [])


# FITS
def linear_amplifier(gain, points=301):
    vin = np.linspace(-0.004, 0.004, points)
    return vin, 0.50 - gain * vin


def test_amplifier_gain_of_a_linear_transfer():
    fit = measure.amplifier_gain(*linear_amplifier(100))
    assert fit["amp_gain"] == pytest.approx(100, rel=0.01)
    assert abs(fit["amp_gain_slope"]) < 0.01 and abs(fit["amp_gain_curve"]) < 0.01
    assert measure.quiet_output(*linear_amplifier(100)) == pytest.approx(0.50)


def test_amplifier_gain_falls_towards_the_window_ends():
    vout = np.linspace(0.85, 0.25, 601)
    gain = 100 * (1 - 2 * (vout - 0.55) ** 2)
    vin = np.concatenate([[0], np.cumsum(-np.diff(vout) / ((gain[1:] + gain[:-1]) / 2))])
    fit = measure.amplifier_gain(vin, vout)
    assert fit["amp_gain"] == pytest.approx(100, rel=0.01)
    assert fit["amp_gain_curve"] == pytest.approx(-2, rel=0.05)
    assert fit["least_gain"] == pytest.approx(100 * (1 - 2 * 0.28 ** 2), rel=0.01)


def test_amplifier_sweep_short_of_the_window_fails():
    vin, vout = linear_amplifier(20)
    with pytest.raises(ModelError):
        measure.amplifier_gain(vin, vout)


def test_residue_fit_recovers_gain_dac_and_offset():
    inputs = [-0.37, -0.37, 0.10, 0.10, 0.37]
    decisions = [-1, -1, 0, 0, 1]
    residues = [1.99 * v - 0.498 * d + 0.001 for v, d in zip(inputs, decisions)]
    gain, dac, offset = measure.residue_fit(inputs, decisions, residues)
    assert (gain, dac, offset) == pytest.approx((1.99, 0.498, 0.001), abs=1e-9)


def test_residue_fit_needs_all_three_regions():
    with pytest.raises(ModelError):
        measure.residue_fit([-0.37, 0.10], [-1, 0], [-0.24, 0.20])


# NETLIST AND NGSPICE OUTPUT
NETLIST = """.subckt demo a b
XC1 a b cap_cmim w=7.05u l=7.05u $ unit
XC2 a b cap_cmim w=7.05u
+ l=7.05u
XR a b rppd w=1u l=2u
.ends
"""


def test_capacitance_of_two_units():
    bodies = measure.subcircuits(NETLIST.replace("XC2 a b cap_cmim w=7.05u\n+ l=7.05u", "XC2 a b cap_cmim w=7.05u l=7.05u"))
    assert measure.capacitance(bodies, "demo", r"XC\d") == pytest.approx(151.4e-15, rel=0.005)


def test_capacitance_joins_continuation_lines():
    assert measure.capacitance(measure.subcircuits(NETLIST), "demo", r"XC2") == pytest.approx(75.7e-15, rel=0.005)


def test_capacitance_of_a_missing_cell_or_unit_fails():
    bodies = measure.subcircuits(NETLIST)
    with pytest.raises(ModelError):
        measure.capacitance(bodies, "other", r"XC\d")
    with pytest.raises(ModelError):
        measure.capacitance(bodies, "demo", r"XCS\d")
    with pytest.raises(ModelError):
        measure.capacitance(measure.subcircuits(NETLIST.replace("w=7.05u l=7.05u", "w=7.05u")), "demo", r"XC1")


def test_printed_values_and_a_missing_one():
    log = "gm                  =  3.414853e-03\nnoise_frequency = 1.0e+07\n"
    assert measure.printed(log, ["gm"]) == {"gm": pytest.approx(3.414853e-3)}
    with pytest.raises(ModelError):
        measure.printed(log, ["gm", "cin"])


def test_sweep_file_garbled_or_missing(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(out)\n" + "".join(f"{i} {i * 2}\n" for i in range(12)))
    sweep, values = measure.read_sweep(path)
    assert values[5] == 10
    path.write_text("v-sweep v(out)\n0 1\n1 x\n")
    with pytest.raises(ModelError):
        measure.read_sweep(path)
    with pytest.raises(ModelError):
        measure.read_sweep(tmp_path / "absent.txt")


# PARAMETERS
def project_bodies(ratio_units=1):
    root = MODEL.parent / "ip"
    text = "".join((root / f"{cell}.sp").read_text() for cell in ("amp", "mdac_cds", "mdac", "comparator"))
    if ratio_units != 1:
        text = text.replace("XCR1P topp br1p cap_cmim w=2u l=2u", "XCR1P topp br1p cap_cmim w=1.414u l=1.414u")
    return measure.subcircuits(text)


AMP = {"amp_gain": 160.0, "amp_gain_slope": 0.0, "amp_gain_curve": 0.0, "amp_quiet": 0.5, "gm": 3.4e-3,
       "cin": 65e-15, "density": 8e-9}
SETS = {0: (2.0, 0.5, 0.0), 1: (1.98, 0.49, 0.001)}
CHANGES = {0: {0: -0.004, 1: 0.0}, 1: {0: -0.002, 1: 0.001}}
LAG = {"lag": 1.4e-9, "weak": 1.1e-9, "width": 0.22, "gain": 1.0, "offset": 0.0, "residue": 3e-4}


def test_parameters_from_the_project_capacitors():
    params = characterise.parameters(AMP, SETS, CHANGES, (0.26, 0.36), project_bodies(), 1, LAG)
    assert params["stage1_pred_beta"] == pytest.approx(0.29, abs=0.01)
    assert params["stage1_beta"] == pytest.approx(0.30, abs=0.01)
    assert params["stage3_gain"] == pytest.approx(2.0, abs=1e-9)
    assert params["threshold_scale"] == pytest.approx(1.0, abs=1e-9)
    assert params["sample_skew_ns"] == pytest.approx(0.10)
    assert params["stage1_gain_b"] == pytest.approx(1.98, rel=1e-3)
    assert params["stage1_offset_b"] == pytest.approx(0.001, rel=1e-3)
    assert params["stage2_gain"] == pytest.approx(params["stage1_gain"])
    assert params["stage1_change_low"] == pytest.approx(-0.003)
    assert params["stage2_change_high"] == pytest.approx(0.0005)
    assert 200e-6 < params["stage1_noise"] < 2e-3
    assert params["track_lag_ns"] == pytest.approx(1.4) and params["track_weak_ns"] == pytest.approx(1.1)
    assert params["track_width"] == pytest.approx(0.22)


def test_half_area_reference_capacitor_about_halves_the_thresholds():
    params = characterise.parameters(AMP, SETS, CHANGES, (0.26, 0.36), project_bodies(ratio_units=0.5), 1, LAG)
    assert params["threshold_scale"] == pytest.approx(0.51, rel=0.02)


def test_bench_without_its_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(MODEL / "characterise.py")], cwd=tmp_path, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


@pytest.mark.parametrize("start, shift", [(-0.2, (2, 3)), (0.2, (-3, -2))])
def test_code_change_of_a_main_set_moves_its_residue_with_the_sign_of_the_move(binary, tmp_path, start, shift):
    # 19.5 mV on the residue is 9.75 mV at the input, 2.5 LSB.
    params = tmp_path / "change.params"
    params.write_text("stage1_change_low = 0.0195\n")
    codes = characterise.convert_list(binary, params, tmp_path, [start, start, 0.0501, 0.0501, 0.0501, 0.0501])
    ideal = int(np.floor(0.0501 * 256) + 128)
    assert codes[2] - ideal in shift and codes[3] - ideal in shift
    assert codes[4] == ideal and codes[5] == ideal
