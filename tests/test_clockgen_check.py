import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import clockgen_check
from wave import MeasureError

VDD = 1.2
PERIOD = 25e-9
RAMP = 100e-12
STEP = 20e-12
P1 = (0.5e-9, 12.3e-9)           # phase 1 rises and falls this long after the rising clk edge
P1E = (0.4e-9, 12.0e-9)
P2 = (12.8e-9, 24.6e-9)
P2E = (12.9e-9, 24.3e-9)
MASTER_FALL = 12.10e-9           # mgate
MASTER_B_RISE = 12.15e-9         # mgate_b, the later half, so the switch opens here
SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "post" / "clockgen_check.py"


def write_table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments="")


def trapezoids(time, starts, stops, peak=VDD):
    """Pulses that ramp up over RAMP centred on each start and down centred on each stop."""
    values = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        rise = np.clip((time - start) / RAMP + 0.5, 0, 1)
        fall = np.clip((stop - time) / RAMP + 0.5, 0, 1)
        values = np.maximum(values, peak * np.minimum(rise, fall))
    return values


def record(stop, release, p1_width=None, p1_peak=VDD, master_shift=0.0, enable=None):
    """Phases of a clockgen with pd high until release; only phases that begin after enable
    (the release unless given) have pulses.

    p1_width and p1_peak change the first p1 pulse after the release, master_shift moves the
    master-switch edges of every cycle."""
    enable = release if enable is None else enable
    time = np.arange(0, stop, STEP)
    cycles = [k * PERIOD for k in range(int(stop / PERIOD) + 1)]
    first = [start for start in cycles if start + P1[0] > enable]
    second = [start for start in cycles if start + P2[0] > enable]
    columns = {"time": time}
    columns["clk"] = trapezoids(time, [start + RAMP / 2 for start in cycles], [start + 12.55e-9 for start in cycles])
    columns["pd"] = VDD * np.clip((release - time) / RAMP + 0.5, 0, 1)
    p1_stops = [start + P1[1] for start in first]
    if first and p1_width is not None:
        p1_stops[0] = first[0] + P1[0] + p1_width
    columns["p1"] = np.zeros_like(time)
    for index, start in enumerate(first):
        peak = p1_peak if index == 0 else VDD
        columns["p1"] = np.maximum(columns["p1"], trapezoids(time, [start + P1[0]], [p1_stops[index]], peak))
    columns["p1e"] = trapezoids(time, [s + P1E[0] for s in first], [s + P1E[1] for s in first])
    columns["p2"] = trapezoids(time, [s + P2[0] for s in second], [s + P2[1] for s in second])
    columns["p2e"] = trapezoids(time, [s + P2E[0] for s in second], [s + P2E[1] for s in second])
    even = [s for s in first if round(s / PERIOD) % 2 == 0]
    odd = [s for s in first if round(s / PERIOD) % 2 == 1]
    columns["p1a"] = trapezoids(time, [s + P1[0] for s in even], [s + P1[1] for s in even])
    columns["p1b"] = trapezoids(time, [s + P1[0] for s in odd], [s + P1[1] for s in odd])
    columns["master_gate"] = trapezoids(time, [s + P1E[0] + 0.3e-9 for s in first],
                                        [s + MASTER_FALL + master_shift for s in first])
    columns["master_gate_b"] = VDD - trapezoids(time, [s + P1E[0] + 0.3e-9 for s in first],
                                                [s + MASTER_B_RISE + master_shift for s in first])
    return columns


def release_instant(edge, offset_ps):
    return 12.55e-9 + (12.5e-9 if edge == "rise" else 0.0) + offset_ps * 1e-12


def write_run(folder, changes=None):
    """The reference record and the ten release records; changes maps (edge, offset) to record options."""
    changes = changes or {}
    write_table(folder / "release_reference.txt", without_master(record(115e-9, 6.3e-9)))
    for edge in clockgen_check.EDGES:
        for offset_ps in clockgen_check.OFFSETS_PS:
            options = changes.get((edge, offset_ps), {})
            columns = record(115e-9, release_instant(edge, offset_ps), **options)
            write_table(folder / f"release_{edge}_{offset_ps}.txt", without_master(columns))


def without_master(columns):
    return {name: values for name, values in columns.items() if not name.startswith("master")}


def margin_run(folder, shifts=()):
    """A margin record released at 56 ns, with the master edges of the listed cycles moved."""
    columns = record(300e-9, 56.05e-9)
    time = columns["time"]
    for cycle, shift in shifts:
        start = cycle * PERIOD
        inside = (time > start + 6e-9) & (time < start + 18e-9)
        moved = record(300e-9, 56.05e-9, master_shift=shift)
        for name in ("master_gate", "master_gate_b"):
            columns[name][inside] = moved[name][inside]
    write_table(folder / "clockgen_check.txt", columns)


def figures(folder):
    return clockgen_check.measure_release(folder)


def test_known_margin_is_p1_fall_less_the_later_master_half(tmp_path):
    margin_run(tmp_path)
    assert clockgen_check.measure_margin(tmp_path) == pytest.approx(150, abs=2)


def test_master_after_p1_gives_a_negative_margin_picked_in_both_orders(tmp_path):
    margin_run(tmp_path, [(4, 0.25e-9), (7, 0.05e-9)])
    one = clockgen_check.measure_margin(tmp_path)
    margin_run(tmp_path, [(4, 0.05e-9), (7, 0.25e-9)])
    two = clockgen_check.measure_margin(tmp_path)
    assert one == pytest.approx(-100, abs=2)
    assert two == pytest.approx(-100, abs=2)


def test_p1_fall_while_pd_is_high_is_left_out(tmp_path):
    columns = record(300e-9, 56.05e-9)
    time = columns["time"]
    entry = (time > 180e-9) & (time < 200e-9)
    columns["pd"][entry] = VDD
    shifted = record(300e-9, 56.05e-9, master_shift=1e-9)
    late = (time > 181e-9) & (time < 195e-9)
    for name in ("master_gate", "master_gate_b"):
        columns[name][late] = shifted[name][late]
    write_table(tmp_path / "clockgen_check.txt", columns)
    assert clockgen_check.measure_margin(tmp_path) == pytest.approx(150, abs=2)


def test_master_switch_that_never_opens_fails(tmp_path):
    columns = record(300e-9, 56.05e-9)
    columns["master_gate"] = np.full_like(columns["time"], VDD)
    write_table(tmp_path / "clockgen_check.txt", columns)
    with pytest.raises(MeasureError, match="master switch never opens"):
        clockgen_check.measure_margin(tmp_path)


def test_clean_phases_give_no_runt(tmp_path):
    write_run(tmp_path)
    cases = figures(tmp_path)
    assert all(case["runts"] == 0 for case in cases)
    assert min(case["width_pct"] for case in cases) == pytest.approx(100, abs=0.5)
    assert min(case["peak_pct"] for case in cases) == pytest.approx(100, abs=0.1)


def test_measured_offsets_follow_the_file_names(tmp_path):
    write_run(tmp_path)
    cases = figures(tmp_path)
    assert [round(case["offset_ps"]) for case in cases] == [-100, -50, 0, 50, 100] * 2
    assert [case["edge"] for case in cases] == ["fall"] * 5 + ["rise"] * 5


def test_short_first_pulse_is_a_runt(tmp_path):
    write_run(tmp_path, {("rise", 50): {"p1_width": 6e-9}})
    cases = figures(tmp_path)
    assert cases[8]["runts"] == 1
    assert cases[8]["width_pct"] == pytest.approx(100 * 6 / 11.8, abs=0.5)
    assert sum(case["runts"] for case in cases) == 1


def test_slightly_short_pulse_is_a_runt_and_a_normal_one_is_not(tmp_path):
    write_run(tmp_path, {("fall", 50): {"p1_width": 11.8e-9 * 0.97}, ("fall", 0): {"p1_width": 11.8e-9 * 0.99}})
    cases = figures(tmp_path)
    assert cases[3]["runts"] == 1
    assert cases[2]["runts"] == 0


def test_pulse_below_the_rail_is_a_runt(tmp_path):
    write_run(tmp_path, {("fall", -100): {"p1_peak": 0.7 * VDD}})
    cases = figures(tmp_path)
    assert cases[0]["runts"] == 1
    assert cases[0]["peak_pct"] == pytest.approx(70, abs=0.5)


def test_glitch_below_half_is_a_runt_of_zero_width(tmp_path):
    write_run(tmp_path, {("rise", 0): {"p1_peak": 0.3 * VDD}})
    cases = figures(tmp_path)
    assert cases[7]["runts"] == 1
    assert cases[7]["width_pct"] == 0


def test_shortest_pulse_wins_in_both_orders(tmp_path):
    write_run(tmp_path, {("rise", -100): {"p1_width": 8e-9}, ("rise", 100): {"p1_width": 10e-9}})
    one = min(case["width_pct"] for case in figures(tmp_path))
    write_run(tmp_path, {("rise", -100): {"p1_width": 10e-9}, ("rise", 100): {"p1_width": 8e-9}})
    two = min(case["width_pct"] for case in figures(tmp_path))
    assert one == pytest.approx(100 * 8 / 11.8, abs=0.5)
    assert two == pytest.approx(one, abs=0.01)


def test_offset_that_disagrees_with_the_name_fails(tmp_path):
    write_run(tmp_path)
    columns = record(115e-9, release_instant("fall", 100))
    write_table(tmp_path / "release_rise_100.txt", without_master(columns))
    with pytest.raises(MeasureError, match="from the nearest rise edge"):
        figures(tmp_path)


def test_missing_release_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "release_fall_-50.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "release_reference.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "1.2.3")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable row"):
        figures(tmp_path)


def test_phase_that_never_restarts_fails(tmp_path):
    write_run(tmp_path)
    columns = without_master(record(115e-9, release_instant("rise", 0)))
    columns["p1b"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "release_rise_0.txt", columns)
    with pytest.raises(MeasureError, match="p1b gives no whole pulse"):
        figures(tmp_path)


def test_script_prints_figures_and_fails_without_its_mode_or_records(tmp_path):
    write_run(tmp_path)
    margin_run(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), "release", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "release_runts = 0" in done.stdout
    assert (tmp_path / "release.csv").is_file()
    done = subprocess.run([sys.executable, str(SCRIPT), "margin", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "master_margin_ps = 150" in done.stdout
    bare = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert bare.returncode == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    failed = subprocess.run([sys.executable, str(SCRIPT), "margin", str(empty)], capture_output=True, text=True)
    assert failed.returncode == 1
    assert "error:" in failed.stderr


EDGE_CENTRES = {"fall": 12.55e-9, "rise": 25.05e-9}
LATER_PHASE = {"fall": 12.81e-9, "rise": 25.51e-9}   # just after the present phase would begin


def write_boundary(folder, gap=0.1e-12, changes=None, swap=False):
    """Records released 30 ps before each edge, caught, and gap later, skipped."""
    changes = changes or {}
    write_table(folder / "release_reference.txt", without_master(record(115e-9, 6.3e-9)))
    for edge, centre in EDGE_CENTRES.items():
        caught = record(65e-9, centre - 30e-12, **changes.get(edge, {}))
        skipped = record(65e-9, centre - 30e-12 + gap, enable=LATER_PHASE[edge])
        if swap:
            caught, skipped = skipped, caught
        write_table(folder / f"boundary_{edge}_caught.txt", without_master(caught))
        write_table(folder / f"boundary_{edge}_skipped.txt", without_master(skipped))


def test_boundary_pair_gives_its_offset_and_no_runt(tmp_path):
    write_boundary(tmp_path)
    cases = clockgen_check.measure_boundary(tmp_path)
    assert [(case["edge"], case["caught"]) for case in cases] == [
        ("fall", True), ("fall", False), ("rise", True), ("rise", False)]
    assert all(case["runts"] == 0 for case in cases)
    assert cases[0]["offset_ps"] == pytest.approx(-30, abs=1)
    assert cases[2]["offset_ps"] == pytest.approx(-30, abs=1)


def test_boundary_runt_is_counted(tmp_path):
    write_boundary(tmp_path, changes={"rise": {"p1_width": 3e-9}})
    cases = clockgen_check.measure_boundary(tmp_path)
    assert cases[2]["runts"] == 1
    assert cases[2]["width_pct"] == pytest.approx(100 * 3 / 11.8, abs=0.5)


def test_boundary_records_swapped_fail(tmp_path):
    write_boundary(tmp_path, swap=True)
    with pytest.raises(MeasureError, match="boundary fall caught: the present phase waits"):
        clockgen_check.measure_boundary(tmp_path)


def test_boundary_search_that_did_not_converge_fails(tmp_path):
    write_boundary(tmp_path, gap=10e-12)
    with pytest.raises(MeasureError, match="boundary fall: the caught release"):
        clockgen_check.measure_boundary(tmp_path)


def test_boundary_script_prints_both_edges(tmp_path):
    write_boundary(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), "boundary", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "boundary_runts = 0" in done.stdout
    assert "boundary_fall_ps = -29.9" in done.stdout
    assert "boundary_rise_ps = -29.9" in done.stdout
