import os
from pathlib import Path

import numpy as np

from wave import MeasureError, crossings, emit, main, read_table

OUTPUTS = ["vbp", "vbpc", "vbnc", "vx"]
COLUMNS = ["time", "supply", "powerdown"] + OUTPUTS + ["ibias", "iload"]
AMPLIFIERS = 12
TOLERANCE = 0.01         # settled within 1% of the final value
STEADY = 0.001           # largest drift over the last TAIL of the record
TAIL = 100e-9
FINAL_DELAY = 2e-6       # final values read no earlier than this after the last release
POWERDOWN_AVERAGE = 10e-9
EDGE_GUARD = 2e-9        # keeps the release edge out of the power-down average


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("an averaging window holds too few points")
    time, values = time[inside], values[inside]
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])


def final_values(table, release):
    time = table["time"]
    start = time[-1] - TAIL
    if start < release + FINAL_DELAY:
        raise MeasureError(f"the record ends {(time[-1] - release) * 1e9:.0f} ns after the last release, "
                           f"{(FINAL_DELAY + TAIL) * 1e9:.0f} ns are needed for the final values")
    tail = time >= start
    if tail.sum() < 3:
        raise MeasureError("the record is too short to find final values")
    finals = {}
    for name in OUTPUTS:
        values = table[name][tail]
        final = np.mean(values[-max(1, values.size // 4):])
        if final == 0 or np.ptp(values) > STEADY * abs(final):
            raise MeasureError(f"the record ends before {name} settles")
        finals[name] = final
    return finals


def settle_time(time, values, final, start, stop, name):
    """Time from start until values stay within TOLERANCE of final. An output still outside at stop fails."""
    inside = (time >= start) & (time <= stop)
    window_time, error = time[inside], np.abs(values[inside] - final) - TOLERANCE * abs(final)
    if window_time.size < 2:
        raise MeasureError("a settling window holds too few points")
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == window_time.size - 1:
        raise MeasureError(f"{name} does not settle within the {(stop - start) * 1e9:.0f} ns "
                           f"from {start * 1e9:.0f} ns")
    fraction = error[last] / (error[last] - error[last + 1])
    return window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start


def measure(table):
    time = table["time"]
    vdd = table["supply"][-1]
    if vdd <= 0:
        raise MeasureError("the supply never rises")
    releases = crossings(time, table["powerdown"], vdd / 2, rising=False)
    asserts = crossings(time, table["powerdown"], vdd / 2, rising=True)
    if releases.size == 0:
        raise MeasureError("power-down is never released")
    finals = final_values(table, releases[-1])

    settle = 0.0
    for release in releases:
        later = asserts[asserts > release]
        stop = later[0] if later.size else time[-1]
        for name in OUTPUTS:
            settle = max(settle, settle_time(time, table[name], finals[name], release, stop, name))

    power = abs(average(time, table["ibias"], time[-1] - TAIL, time[-1])) * vdd
    amplifier = abs(average(time, table["iload"], time[-1] - TAIL, time[-1])) / AMPLIFIERS
    held = [release for release in releases if (asserts < release).any()]
    if not held:
        raise MeasureError("no power-down interval ends inside the record")
    end = held[-1] - EDGE_GUARD
    current = abs(average(time, table["ibias"], end - POWERDOWN_AVERAGE, end))
    return settle * 1e9, power * 1e3, current * 1e6, amplifier * 1e6, finals


def ramp_settle(table, finals):
    """Time after the supply reaches 99% of its final value until every output is within 1% of finals."""
    time = table["time"]
    ramp_end = crossings(time, table["supply"], 0.99 * table["supply"][-1], rising=True)
    if ramp_end.size == 0:
        raise MeasureError("the supply never reaches its final value")
    stop = time[-1]
    asserts = crossings(time, table["powerdown"], table["supply"][-1] / 2, rising=True)
    later = asserts[asserts > ramp_end[0]]
    if later.size:
        stop = later[0]
    settle = max(settle_time(time, table[name], finals[name], ramp_end[0], stop, name) for name in OUTPUTS)
    return settle * 1e9


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    settle, power, current, amplifier, finals = measure(read_table(folder / "bias_start.txt", COLUMNS))
    ramp = ramp_settle(read_table(folder / "bias_ramp.txt", COLUMNS), finals)
    emit("settle_ns", max(settle, ramp))
    emit("release_settle_ns", settle)
    emit("ramp_settle_ns", ramp)
    emit("bias_power_mw", power)
    emit("pd_current_ua", current)
    emit("amp_current_ua", amplifier)
    for name in OUTPUTS:
        emit(f"{name}_v", abs(finals[name]))


if __name__ == "__main__":
    main(run)
