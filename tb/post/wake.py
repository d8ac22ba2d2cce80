import os
from pathlib import Path

import numpy as np

import conversion
from wave import MeasureError, crossings, emit, main, read_table, sample

SETTLED_CODES = 8        # last codes of the record, which must hold one steady code
REFERENCE_CODES = 4      # last codes, whose median is the steady state
LEAST_WINDOW = 800e-9    # record after the release


def edge_codes(table, vdd):
    edges = crossings(table["time"], table["clock"], vdd / 2, rising=True)
    edges = edges[edges + conversion.CODE_SETTLE <= table["time"][-1]]
    return edges, np.round(sample(table["time"], table["code"], edges + conversion.CODE_SETTLE)).astype(int)


def edge_flags(table, edges):
    """The data-valid flag read with each code, which must be 0 or 1.

    The output bridge drives an unknown flag to half its swing.
    """
    levels = sample(table["time"], table["flag"], edges + conversion.CODE_SETTLE)
    known = (np.abs(levels) < 0.05) | (np.abs(levels - 1) < 0.05)
    if not known.all():
        first = np.flatnonzero(~known)[0]
        raise MeasureError(f"valid reads {levels[first]:.2f} at {edges[first] * 1e9:.1f} ns, neither 0 nor 1")
    return levels > 0.5


def valid_errors(table, vdd, reference):
    """(codes flagged valid more than 1 LSB from the reference, ns from the last release to the first flagged code).

    Every code of the record counts, before power-down too. A flag that never
    rises after the release leaves nothing to judge, so it fails.
    """
    falls = crossings(table["time"], table["powerdown"], vdd / 2, rising=False)
    if falls.size == 0:
        raise MeasureError("power-down is never released")
    release = falls[-1]
    edges, codes = edge_codes(table, vdd)
    flags = edge_flags(table, edges)
    raised = np.flatnonzero(flags & (edges > release))
    if raised.size == 0:
        raise MeasureError("valid never rises after the release")
    errors = int(np.sum(flags & (np.abs(codes - reference) > 1)))
    return errors, (edges[raised[0]] - release) * 1e9


def measure(table, vdd):
    """(steady-state code, wake time in ns, power-down current in uA) of one record.

    The record powers up, converts until power-down is asserted once, and
    wakes when it is released again. The steady state is read at the end of
    the record, so a converter that has not settled by then fails.
    """
    rises = crossings(table["time"], table["powerdown"], vdd / 2, rising=True)
    falls = crossings(table["time"], table["powerdown"], vdd / 2, rising=False)
    if rises.size != 1 or falls.size != 2 or not falls[0] < rises[0] < falls[1]:
        raise MeasureError(f"power-down must fall, rise and fall again; it rose {rises.size} and fell {falls.size} times")
    asleep, release = rises[0], falls[1]
    window = table["time"][-1] - release
    if window < LEAST_WINDOW:
        raise MeasureError(f"the record ends {window * 1e9:.0f} ns after the release, {LEAST_WINDOW * 1e9:.0f} ns are needed")

    edges, codes = edge_codes(table, vdd)
    after = edges > release
    edges, codes = edges[after], codes[after]
    if codes.size < SETTLED_CODES:
        raise MeasureError(f"only {codes.size} codes after the release")
    last = codes[-SETTLED_CODES:]
    if last.max() - last.min() > 1:
        raise MeasureError(f"the record ends with no steady code: {list(last)}")
    reference = float(np.median(codes[-REFERENCE_CODES:]))

    bad = np.flatnonzero(np.abs(codes - reference) > 1)
    first_good = bad[-1] + 1 if bad.size else 0
    wake = edges[first_good] - release

    held = (table["time"] > (asleep + release) / 2) & (table["time"] < release - 5e-9)
    if held.sum() < 10:
        raise MeasureError("too little of the record lies in power-down")
    current = np.mean(table["idda"][held])
    return reference, wake * 1e9, abs(current) * 1e6


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    vdd = conversion.supply()
    table = read_table(folder / "wake.txt", ["time", "clock", "powerdown", "code", "idda", "flag"])
    reference, wake, current = measure(table, vdd)
    emit("reference_code", reference)
    emit("wake_ns", wake)
    emit("pd_current_ua", current)
    errors, flagged = valid_errors(table, vdd, reference)
    emit("valid_errors", errors)
    emit("valid_ns", flagged)


if __name__ == "__main__":
    main(run)
