import os
from pathlib import Path

import numpy as np

import conversion
from wave import MeasureError, crossings, emit, main, read_table, sample

SETTLED_CODES = 8        # last codes that must match the reference
REFERENCE_CODES = 4      # last codes of the reference run
LEAST_WINDOW = 1.2e-6    # record after the release


def edge_codes(table, vdd):
    edges = crossings(table["time"], table["clock"], vdd / 2, rising=True)
    edges = edges[edges + conversion.CODE_SETTLE <= table["time"][-1]]
    return edges, np.round(sample(table["time"], table["code"], edges + conversion.CODE_SETTLE)).astype(int)


def reference_code(table, vdd):
    _, codes = edge_codes(table, vdd)
    if codes.size < REFERENCE_CODES:
        raise MeasureError("the reference run holds too few codes")
    last = codes[-REFERENCE_CODES:]
    if last.max() - last.min() > 1:
        raise MeasureError(f"the reference run has no steady code: {list(last)}")
    return float(np.median(last))


def measure(reference, table, vdd):
    falls = crossings(table["time"], table["powerdown"], vdd / 2, rising=False)
    if falls.size != 1:
        raise MeasureError(f"power-down falls {falls.size} times, once is expected")
    release = falls[0]
    window = table["time"][-1] - release
    if window < LEAST_WINDOW:
        raise MeasureError(f"the record ends {window * 1e9:.0f} ns after the release, {LEAST_WINDOW * 1e9:.0f} ns are needed")

    edges, codes = edge_codes(table, vdd)
    after = edges > release
    edges, codes = edges[after], codes[after]
    good = np.abs(codes - reference) <= 1
    if good.size < SETTLED_CODES or not good[-SETTLED_CODES:].all():
        wake = window
    else:
        bad = np.flatnonzero(~good)
        first_good = bad[-1] + 1 if bad.size else 0
        wake = edges[first_good] - release

    held = (table["time"] > release / 2) & (table["time"] < release - 5e-9)
    if held.sum() < 10:
        raise MeasureError("too little of the record lies in power-down")
    current = np.mean(table["idda"][held])
    return wake * 1e9, abs(current) * 1e6


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    vdd = conversion.supply()
    reference = reference_code(read_table(folder / "wake_reference.txt", ["time", "clock", "code"]), vdd)
    wake, current = measure(reference, read_table(folder / "wake.txt", ["time", "clock", "powerdown", "code", "idda"]), vdd)
    emit("reference_code", reference)
    emit("wake_ns", wake)
    emit("pd_current_ua", current)


if __name__ == "__main__":
    main(run)
