import numpy as np
import pytest

import conversion
import ramp_peaks
import sine
from synthetic import code_bits, square, write_table
from wave import MeasureError, read_table

PERIOD = 25e-9
HALF = PERIOD / 2
VDD = 1.2
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
FREQUENCY = 3 / 32 / PERIOD
PHASE = 0.3
HELD = 0.25     # plate voltage while a set amplifies
IDLE = (1.15, 0.15)   # p and n outputs of stages 3 to 6 while they sample


def input_at(instant, frequency=FREQUENCY):
    return AMPLITUDE * np.sin(2 * np.pi * frequency * np.asarray(instant) + PHASE)


def ramp_square(time, delay, edge=100e-12):
    """A clock of PERIOD with linear edges, rising at delay + k * PERIOD, so that crossings are exact."""
    within = np.mod(time - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    return VDD * np.clip(0.5 + np.minimum(within, PERIOD / 2 - within) / edge, 0, 1)


def amplifying(stage, half_period):
    """Whether a stage amplifies in the half period [k, k + 1) x HALF; odd k have clk high."""
    delays = ramp_peaks.PHASES[stage].values()
    return any((half_period % 2 == 1) == (delay % 2 == 0) for delay in delays)


def stage_outputs(time, planted, common):
    """Outputs that settle in every amplifying half period, to planted[stage, half, k] where given."""
    index = np.floor(time / HALF).astype(int)
    columns = {}
    for stage in ramp_peaks.PHASES:
        for half, sign in (("p", 1), ("n", -1)):
            finals = np.array([planted.get((stage, half, k), common.get(stage, 0.55) + sign * 0.1 * np.sin(k + stage))
                               for k in range(index.max() + 1)])
            kick = 0.55 + sign * 0.4
            settled = finals[index] + (kick - finals[index]) * np.exp(-(time - index * HALF) / 0.5e-9)
            idle = IDLE[0] if half == "p" else IDLE[1]
            active = np.array([amplifying(stage, k) for k in range(index.max() + 1)])[index]
            columns[f"s{stage}{half}"] = np.where(active, settled, idle)
    return columns


def record(aperture, lag=0.8e-9, plate_lag=None, code_error=None, forced=None, idda=-2e-3, iddd=-0.5e-3,
           cycles=43, skew=0.0, frequency=FREQUENCY, planted=None, common=None):
    """A converter whose main sets take turns, sample `aperture` after each falling clk edge (set B
    `skew` later) through a network that delays the input by `lag`, and code ideally."""
    plate_lag = lag if plate_lag is None else plate_lag
    time = np.arange(0, cycles * PERIOD, 50e-12)
    clock = ramp_square(time, 12.5e-9)
    cycle = np.floor((time - aperture - 12.5e-9) / PERIOD)
    tracking = square(time - aperture - 0.3e-9, PERIOD, 12.5e-9, VDD) > 0
    tracking_cycle = np.floor((time - aperture - 0.3e-9 - 12.5e-9) / PERIOD)
    top_a = np.where(cycle % 2 == 0, ramp_square(time, 12.5e-9 + aperture), 0.0)
    top_b = np.where(cycle % 2 == 1, ramp_square(time, 12.5e-9 + aperture + skew), 0.0)
    plate = input_at(time - plate_lag, frequency)
    plate_a = np.where(tracking & (tracking_cycle % 2 == 0), plate, HELD)
    plate_b = np.where(tracking & (tracking_cycle % 2 == 1), plate, HELD)

    code = np.full_like(time, 128.0)
    rising = 12.5e-9 + PERIOD * np.arange(cycles + 1)
    for index, edge in enumerate(rising[:-1]):
        instant = edge + PERIOD / 2 + aperture + (skew if index % 2 else 0.0)
        value = conversion.ideal_code(input_at(instant - lag, frequency))
        if code_error and index == code_error[0]:
            value += code_error[1]
        if forced and index == forced[0]:
            value = forced[1]
        shown = rising[index + conversion.LATENCY_EDGES] if index + conversion.LATENCY_EDGES < len(rising) else np.inf
        code[time >= shown + 1e-9] = value
    table = {"time": time, "vin": input_at(time, frequency), "top_a": top_a, "top_b": top_b,
             "plate_a": plate_a, "plate_b": plate_b, "clock": clock,
             "idda": np.full_like(time, idda), "iddd": np.full_like(time, iddd)}
    table.update(code_bits(code, conversion.BIT_NAMES))
    table.update(stage_outputs(time, planted or {}, common or {}))
    return table


def printed_figures(table, folder, monkeypatch, capsys):
    write_table(folder / "sine.txt", table)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    sine.run([str(folder)])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_ideal_converter_scores_zero_at_its_effective_instants():
    result = sine.measure(record(1e-9), VDD, PERIOD)
    assert result["error"] <= 0.5
    assert result["lag"] == pytest.approx(0.8e-9, abs=20e-12)


def test_lag_is_read_from_the_plates():
    assert sine.measure(record(0.5e-9, lag=0.3e-9), VDD, PERIOD)["lag"] == pytest.approx(0.3e-9, abs=20e-12)
    assert sine.measure(record(0.5e-9, lag=1.6e-9), VDD, PERIOD)["lag"] == pytest.approx(1.6e-9, abs=20e-12)


def test_codes_later_than_the_plates_cost_two_lsb():
    assert sine.measure(record(1e-9, lag=1e-9, plate_lag=0.0), VDD, PERIOD)["error"] >= 2


def test_swapped_main_sets_fail():
    table = record(1e-9)
    table["top_a"], table["top_b"] = table["top_b"], table["top_a"]
    with pytest.raises(MeasureError, match="span less than"):
        sine.measure(table, VDD, PERIOD)


def test_plates_ahead_of_the_input_fail():
    table = record(1e-9, plate_lag=-0.5e-9)
    with pytest.raises(MeasureError, match="lead the input"):
        sine.measure(table, VDD, PERIOD)


def test_plates_that_do_not_follow_the_input_fail():
    table = record(1e-9)
    table["plate_a"] = table["plate_a"] * 0.5
    table["plate_b"] = table["plate_b"] * 0.5
    with pytest.raises(MeasureError, match="gain of 0.5"):
        sine.measure(table, VDD, PERIOD)


def test_gates_falling_together_fail():
    table = record(1e-9)
    table["top_b"] = table["top_a"] + table["top_b"]
    with pytest.raises(MeasureError, match="within half a sample period"):
        sine.measure(table, VDD, PERIOD)


def test_single_wrong_code_is_reported_with_its_size():
    assert sine.measure(record(0.5e-9, code_error=(20, 3)), VDD, PERIOD)["error"] == 3
    assert sine.measure(record(0.5e-9, code_error=(16, -3)), VDD, PERIOD)["error"] == 3


def test_power_is_a_magnitude_of_both_supplies():
    assert sine.measure(record(0.5e-9), VDD, PERIOD)["power_mw"] == pytest.approx(3.0, rel=1e-3)
    assert sine.measure(record(0.5e-9, idda=2e-3, iddd=0.5e-3), VDD, PERIOD)["power_mw"] == pytest.approx(3.0, rel=1e-3)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="samples have a code"):
        sine.measure(record(0.5e-9, cycles=30), VDD, PERIOD)


def test_missing_probe_fails(tmp_path):
    table = record(0.5e-9)
    del table["top_a"]
    write_table(tmp_path / "sine.txt", table)
    with pytest.raises(MeasureError, match="no column top_a"):
        read_table(tmp_path / "sine.txt", sine.COLUMNS)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sine.txt").write_text("time vin\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(tmp_path / "sine.txt", ["time", "vin"])


def test_script_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    sine.run([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "code_error_lsb = 0\n" in printed
    assert "tracking_lag_ns = 0.8\n" in printed
    assert "power_mw = 2.99" in printed
    assert (tmp_path / "codes.csv").read_text().count("\n") == 33


def test_codes_alone_print_no_agreement(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    sine.run_chosen(["codes", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "code_error_lsb = 0\n" in printed
    assert "agree_pct" not in printed


def test_agreement_is_asked_for_by_default(tmp_path, monkeypatch):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="model agreement"):
        sine.run_chosen([str(tmp_path)])


def test_missing_supply_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "sine.txt", record(0.5e-9))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        sine.run([str(tmp_path)])


def test_code_forced_to_zero_counts_in_full():
    assert sine.measure(record(0.66e-9, forced=(20, 0)), VDD, PERIOD)["error"] > 100
    assert sine.measure(record(0.66e-9, forced=(20, 255)), VDD, PERIOD)["error"] > 100


def test_clipped_codes_of_an_ideal_converter_score_zero():
    vin = np.linspace(-0.56, 0.56, 40)
    assert conversion.fitted_error(vin, conversion.ideal_code(vin))[0] == 0


def test_skew_between_the_main_sets_is_measured_and_costs_code_error():
    even = sine.measure(record(0.66e-9), VDD, PERIOD)
    skewed = sine.measure(record(0.66e-9, skew=50e-12), VDD, PERIOD)
    assert even["skew"] == pytest.approx(0, abs=3e-12)
    assert even["error"] == 0
    assert skewed["skew"] == pytest.approx(50e-12, abs=3e-12)
    assert skewed["delay"] == pytest.approx(0.685e-9, abs=3e-12)
    assert skewed["error"] >= 1
    assert sine.measure(record(0.66e-9, skew=1e-9), VDD, PERIOD)["error"] >= 2


def test_swapped_sets_give_the_same_skew():
    table = record(0.66e-9, skew=50e-12)
    table["top_a"], table["top_b"] = table["top_b"], table["top_a"]
    table["plate_a"], table["plate_b"] = table["plate_b"], table["plate_a"]
    result = sine.measure(table, VDD, PERIOD)
    assert result["skew"] == pytest.approx(50e-12, abs=3e-12)
    assert result["error"] >= 1


@pytest.mark.parametrize("name", ["bit7", "bit3", "bit0"])
def test_unknown_bit_of_a_judged_code_fails(name):
    table = record(0.66e-9)
    table[name] = np.where((table["time"] > 700e-9) & (table["time"] < 730e-9), 0.5, table[name])
    with pytest.raises(MeasureError, match=f"code bit {name[-1]} reads 0.50"):
        sine.measure(table, VDD, PERIOD)


def test_unknown_bit_during_the_warm_up_is_not_judged():
    table = record(0.66e-9)
    table["bit6"] = np.where(table["time"] < 200e-9, 0.5, table["bit6"])
    assert sine.measure(table, VDD, PERIOD)["error"] == 0


def test_stage_extremes_and_common_mode(tmp_path, monkeypatch, capsys):
    # half period k ends at k + 1; the judged samples are taken at the clk falls 125 ns to 900 ns
    planted = {(3, "p", 43): 0.83, (4, "n", 64): 0.21, (4, "p", 64): 0.79, (1, "p", 20): 0.88, (6, "n", 9): 0.01, (6, "p", 9): 1.19}
    figures = printed_figures(record(0.66e-9, planted=planted, common={4: 0.5}), tmp_path, monkeypatch, capsys)
    assert figures["stage3_high_v"] == pytest.approx(0.83, abs=1e-5)
    assert figures["stage4_low_v"] == pytest.approx(0.21, abs=1e-5)
    assert figures["stage1_high_v"] == pytest.approx(0.88, abs=1e-5)
    assert figures["window_high_v"] == pytest.approx(0.88, abs=1e-5)
    assert figures["window_low_v"] == pytest.approx(0.21, abs=1e-5)
    assert figures["stage6_low_v"] > 0.44 and figures["stage6_high_v"] < 0.66
    assert figures["stage4_cm_v"] == pytest.approx(0.5, abs=1e-5)
    assert figures["stage5_cm_v"] == pytest.approx(0.55, abs=1e-5)
    assert figures["stage2_cm_v"] == pytest.approx(0.55, abs=1e-5)


@pytest.mark.parametrize("two, five", [(0.80, 0.84), (0.84, 0.80)])
def test_each_stage_keeps_its_own_extremes_in_either_order(two, five, tmp_path, monkeypatch, capsys):
    # stage 2 predictive ends at clk rises (even k), stage 5 main at clk falls (odd k)
    planted = {(2, "p", 40): two, (2, "n", 40): 1.1 - two, (5, "p", 51): five, (5, "n", 51): 1.1 - five}
    figures = printed_figures(record(0.66e-9, planted=planted), tmp_path, monkeypatch, capsys)
    assert figures["stage2_high_v"] == pytest.approx(two, abs=1e-5)
    assert figures["stage5_high_v"] == pytest.approx(five, abs=1e-5)
    assert figures["stage2_low_v"] == pytest.approx(1.1 - two, abs=1e-5)
    assert figures["stage5_low_v"] == pytest.approx(1.1 - five, abs=1e-5)
    assert figures["window_high_v"] == pytest.approx(0.84, abs=1e-5)
    assert figures["window_low_v"] == pytest.approx(0.26, abs=1e-5)


def test_missing_stage_output_fails(tmp_path, monkeypatch):
    table = record(0.5e-9)
    del table["s5n"]
    write_table(tmp_path / "sine.txt", table)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="no column s5n"):
        sine.run([str(tmp_path)])
