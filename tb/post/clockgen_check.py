import csv
import os
from pathlib import Path

import numpy as np

from wave import MeasureError, crossings, emit, main, read_table

PHASES = ["p1", "p1e", "p2", "p2e", "p1a", "p1b"]
RELEASE_COLUMNS = ["time", "clk", "pd"] + PHASES
MARGIN_COLUMNS = RELEASE_COLUMNS + ["master_gate", "master_gate_b"]
EDGES = ("fall", "rise")
OFFSETS_PS = (-100, -50, 0, 50, 100)
STEADY = (50e-9, 115e-9)    # the reference record's phases after its mid-phase release
NOISE = 0.1                 # an excursion above this share of the supply is a pulse
RAIL = 0.9                  # every pulse must reach this share of the supply
SHORTFALL = 0.02            # and be at most this share shorter than its phase's steady width
OFFSET_TOLERANCE = 25e-12   # measured release offset against the one in the file name
OUTCOMES = ("caught", "skipped")
BOUNDARY_WINDOW = 200e-12   # a decision point further than this from its clk edge is an error
CONVERGED = 1e-12           # the caught and skipped releases of one edge lie at most this far apart
CAUGHT = 5e-9               # a phase that starts this soon after the release was caught by it
BOUNDARY_PHASES = ("p1", "p1e", "p2", "p2e")   # a 40 ns boundary record may hold only one of p1a and p1b
PAIRING = 12e-9             # how far from a p1 fall its master-switch edge may lie, under half a period


def supply(table):
    vdd = float(np.max(table["clk"]))
    if vdd <= 0.5:
        raise MeasureError("clk never rises")
    return vdd


def pulses(time, values, vdd, start):
    """Complete excursions above NOISE * vdd that begin after start, as (rise, fall, peak).

    rise and fall are the crossings of half the supply; a pulse that never reaches half has
    rise equal to fall, so its width is zero."""
    above = values > NOISE * vdd
    begins = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    ends = np.flatnonzero(~above[1:] & above[:-1]) + 1
    found = []
    for begin in begins:
        later = ends[ends > begin]
        if later.size == 0 or time[begin] < start:
            continue
        end = later[0]
        segment = slice(begin - 1, end + 1)
        peak = float(np.max(values[segment]))
        rises = crossings(time[segment], values[segment], vdd / 2, rising=True)
        falls = crossings(time[segment], values[segment], vdd / 2, rising=False)
        if rises.size and falls.size:
            found.append((rises[0], falls[-1], peak))
        else:
            found.append((time[begin], time[begin], peak))
    return found


def steady_widths(table, vdd):
    time = table["time"]
    inside = (time >= STEADY[0]) & (time <= STEADY[1])
    widths = {}
    for name in PHASES:
        found = pulses(time[inside], table[name][inside], vdd, STEADY[0])
        if not found:
            raise MeasureError(f"{name} gives no whole pulse in the steady window")
        widths[name] = float(np.median([fall - rise for rise, fall, _ in found]))
        if widths[name] <= 0:
            raise MeasureError(f"{name} never reaches half the supply in the steady window")
    return widths


def master_openings(table, vdd):
    """Instants where both halves of the master switch are off: the later of mgate falling and mgate_b rising."""
    time = table["time"]
    falls = crossings(time, table["master_gate"], vdd / 2, rising=False)
    rises = crossings(time, table["master_gate_b"], vdd / 2, rising=True)
    openings = []
    for fall in falls:
        if rises.size == 0:
            raise MeasureError("mgate_b never rises")
        nearest = rises[np.argmin(np.abs(rises - fall))]
        if abs(nearest - fall) > PAIRING:
            raise MeasureError(f"mgate falls at {fall * 1e9:.2f} ns with no mgate_b edge near it")
        openings.append(max(fall, nearest))
    return np.array(openings)


def master_margins(table, vdd):
    """p1 falling edge less the master switch opening, for every p1 fall while pd is low."""
    time = table["time"]
    openings = master_openings(table, vdd)
    margins = []
    for fall in crossings(time, table["p1"], vdd / 2, rising=False):
        if np.interp(fall, time, table["pd"]) > vdd / 2:
            continue
        if openings.size == 0:
            raise MeasureError(f"p1 falls at {fall * 1e9:.2f} ns and the master switch never opens")
        nearest = openings[np.argmin(np.abs(openings - fall))]
        if abs(nearest - fall) > PAIRING:
            raise MeasureError(f"p1 falls at {fall * 1e9:.2f} ns with no master-switch edge within "
                               f"{PAIRING * 1e9:.0f} ns")
        margins.append(fall - nearest)
    if not margins:
        raise MeasureError("no p1 fall to compare with the master switch")
    return np.array(margins)


def release_case(table, vdd, edge, offset_ps, widths, label, required=PHASES):
    """Runts after one release. offset_ps is the release's planned offset from the clk edge, or
    None for a decision point, which need only lie within BOUNDARY_WINDOW of the edge. Every
    phase in required must give a whole pulse."""
    time = table["time"]
    releases = crossings(time, table["pd"], vdd / 2, rising=False)
    if releases.size != 1 or table["pd"][0] < vdd / 2:
        raise MeasureError(f"{label}: pd must start high and fall once")
    release = releases[0]
    edges = crossings(time, table["clk"], vdd / 2, rising=(edge == "rise"))
    if edges.size == 0:
        raise MeasureError(f"{label}: no {edge} edge of clk")
    offset = release - edges[np.argmin(np.abs(edges - release))]
    planned = BOUNDARY_WINDOW if offset_ps is None else OFFSET_TOLERANCE
    if abs(offset - (offset_ps or 0) * 1e-12) > planned:
        raise MeasureError(f"{label}: pd falls {offset * 1e12:.0f} ps from the nearest {edge} edge of clk")

    result = {"edge": edge, "offset_ps": offset * 1e12, "runts": 0}
    least_width = np.inf
    least_peak = np.inf
    for name in PHASES:
        found = pulses(time, table[name], vdd, release)
        if not found and name in required:
            raise MeasureError(f"{label}: {name} gives no whole pulse after the release")
        for rise, fall, peak in found:
            width = (fall - rise) / widths[name]
            least_width = min(least_width, width)
            least_peak = min(least_peak, peak / vdd)
            if width < 1 - SHORTFALL or peak < RAIL * vdd:
                result["runts"] += 1
    result["width_pct"] = 100 * least_width
    result["peak_pct"] = 100 * least_peak
    present = "p2" if edge == "fall" else "p1"
    result["caught"] = pulses(time, table[present], vdd, release)[0][0] - release < CAUGHT
    return result


def measure_margin(folder):
    table = read_table(Path(folder) / "clockgen_check.txt", MARGIN_COLUMNS)
    return 1e12 * master_margins(table, supply(table)).min()


def released(folder, name, edge, offset_ps, widths, label, phases=PHASES):
    table = read_table(Path(folder) / name, RELEASE_COLUMNS)
    return release_case(table, supply(table), edge, offset_ps, widths, label, phases)


def reference_widths(folder):
    reference = read_table(Path(folder) / "release_reference.txt", RELEASE_COLUMNS)
    return steady_widths(reference, supply(reference))


def measure_release(folder):
    widths = reference_widths(folder)
    cases = []
    for edge in EDGES:
        for offset_ps in OFFSETS_PS:
            label = f"release {edge} {offset_ps} ps"
            cases.append(released(folder, f"release_{edge}_{offset_ps}.txt", edge, offset_ps, widths, label))
    return cases


def measure_boundary(folder):
    """The records released just before and just after each edge's decision point."""
    widths = reference_widths(folder)
    cases = []
    for edge in EDGES:
        pair = []
        for outcome in OUTCOMES:
            label = f"boundary {edge} {outcome}"
            case = released(folder, f"boundary_{edge}_{outcome}.txt", edge, None, widths, label, BOUNDARY_PHASES)
            if case["caught"] != (outcome == "caught"):
                raise MeasureError(f"{label}: the present phase {'waits' if outcome == 'caught' else 'starts at once'}")
            pair.append(case)
        caught, skipped = pair
        if not 0 <= skipped["offset_ps"] - caught["offset_ps"] <= CONVERGED * 1e12:
            raise MeasureError(f"boundary {edge}: the caught release lies {caught['offset_ps']:.3f} ps and the "
                               f"skipped one {skipped['offset_ps']:.3f} ps from the edge")
        cases.extend(pair)
    return cases


def write_cases(path, cases):
    names = ["edge", "offset_ps", "caught", "runts", "width_pct", "peak_pct"]
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=names)
        writer.writeheader()
        for case in cases:
            writer.writerow({name: (f"{case[name]:.3f}" if isinstance(case[name], float) else case[name])
                             for name in names})


def run(arguments):
    if not arguments or arguments[0] not in ("margin", "release", "boundary"):
        raise MeasureError("usage: clockgen_check.py margin|release|boundary [folder]")
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    if arguments[0] == "margin":
        emit("master_margin_ps", measure_margin(folder))
        return
    name = arguments[0]
    cases = measure_release(folder) if name == "release" else measure_boundary(folder)
    write_cases(folder / f"{name}.csv", cases)
    emit(f"{name}_runts", sum(case["runts"] for case in cases))
    emit(f"{name}_width_pct", min(case["width_pct"] for case in cases))
    emit(f"{name}_peak_pct", min(case["peak_pct"] for case in cases))
    if name == "boundary":
        for edge in EDGES:
            emit(f"boundary_{edge}_ps", np.mean([case["offset_ps"] for case in cases if case["edge"] == edge]))


if __name__ == "__main__":
    main(run)
