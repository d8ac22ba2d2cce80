import os
from pathlib import Path

import numpy as np

import conversion
from wave import MeasureError, crossings, emit, main, read_table, sample

SETTLED_CODES = 8        # last codes that must match the reference
REFERENCE_CODES = 4      # last codes before power-down is asserted
LEAST_WINDOW = 1.2e-6    # record after the release


def edge_codes(table, vdd):
    edges = crossings(table["time"], table["clock"], vdd / 2, rising=True)
    edges = edges[edges + conversion.CODE_SETTLE <= table["time"][-1]]
    return edges, np.round(sample(table["time"], table["code"], edges + conversion.CODE_SETTLE)).astype(int)


def measure(table, vdd):
    """(reference code, wake time in ns, power-down current in uA) of one record.

    The record powers up, converts until power-down is asserted once, and
    wakes when it is released again.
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
    before = codes[(edges > falls[0]) & (edges + conversion.CODE_SETTLE < asleep)]
    if before.size < REFERENCE_CODES:
        raise MeasureError("too few codes before power-down for a reference")
    last = before[-REFERENCE_CODES:]
    if last.max() - last.min() > 1:
        raise MeasureError(f"the codes before power-down hold no steady code: {list(last)}")
    reference = float(np.median(last))

    after = edges > release
    edges, codes = edges[after], codes[after]
    good = np.abs(codes - reference) <= 1
    if good.size < SETTLED_CODES or not good[-SETTLED_CODES:].all():
        wake = window
    else:
        bad = np.flatnonzero(~good)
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
    reference, wake, current = measure(read_table(folder / "wake.txt", ["time", "clock", "powerdown", "code", "idda"]), vdd)
    emit("reference_code", reference)
    emit("wake_ns", wake)
    emit("pd_current_ua", current)


if __name__ == "__main__":
    main(run)
