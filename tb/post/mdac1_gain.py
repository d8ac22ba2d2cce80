import os
from pathlib import Path

import numpy as np

from wave import MeasureError, crossings, emit, main, read_table, sample

COLUMNS = ["time", "vin", "residue", "mgate", "phase1", "phase1a", "phase1b", "high", "low", "measured"]
READ_AHEAD = 0.2e-9  # residue read this long before its phase 1 ends
LEAST_POINTS = 4
GROUPS = [(main_set, code) for main_set in ("a", "b") for code in (-1, 0, 1)]
CODE_NAMES = {-1: "minus", 0: "zero", 1: "plus"}


def main_residues(table):
    """Input, main residue, main set and code of every sample taken inside the measured window.

    A sample is taken when mgate falls. Its main residue is amplified in the next phase 1, so it
    is read just before the first phase-1 falling edge that lies half a period after the sample.
    Main set A amplifies while phase1b is high and set B while phase1a is high.
    """
    time = table["time"]
    logic = np.max(table["phase1"]) / 2
    if logic < 0.2:
        raise MeasureError("phase1 never rises")
    instants = crossings(time, table["mgate"], logic, rising=False)
    ends = crossings(time, table["phase1"], logic, rising=False)
    if ends.size < 3:
        raise MeasureError("fewer than three phase-1 edges in the record")
    period = np.median(np.diff(ends))

    instants = instants[sample(time, table["measured"], instants) > 0.5] if instants.size else instants
    if instants.size == 0:
        raise MeasureError("no sample falls inside the measured window")
    reads = []
    for instant in instants:
        later = ends[ends > instant + period / 2]
        if later.size == 0:
            raise MeasureError(f"the record ends before the main residue of the sample at {instant:.4g} s")
        reads.append(later[0] - READ_AHEAD)

    vin = sample(time, table["vin"], instants)
    residue = sample(time, table["residue"], reads)
    set_a = sample(time, table["phase1b"], reads) > logic
    set_b = sample(time, table["phase1a"], reads) > logic
    if np.any(set_a == set_b):
        raise MeasureError("a main residue is read while neither or both main sets amplify")
    high = sample(time, table["high"], reads) > logic
    low = sample(time, table["low"], reads) > logic
    if np.any(high & ~low):
        raise MeasureError("the +125 mV comparator is high while the -125 mV one is low")
    code = np.where(high, 1, np.where(low, 0, -1))
    return vin, residue, np.where(set_a, "a", "b"), code


def group_errors(vin, residue, main_set, code):
    """Gain error in percent, |slope/2 - 1| x 100, of each main set and decision region."""
    errors = {}
    for group in GROUPS:
        chosen = (main_set == group[0]) & (code == group[1])
        if chosen.sum() < LEAST_POINTS:
            raise MeasureError(f"set {group[0].upper()}, code {group[1]:+d} has {chosen.sum()} points, "
                               f"at least {LEAST_POINTS} are needed")
        slope = np.polyfit(vin[chosen], residue[chosen], 1)[0]
        errors[group] = abs(slope / 2 - 1) * 100
    return errors


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "mdac1_gain.txt", COLUMNS)
    errors = group_errors(*main_residues(table))
    for (main_set, code), error in errors.items():
        emit(f"gain_error_{main_set}_{CODE_NAMES[code]}_pct", error)
    emit("gain_error_pct", max(errors.values()))


if __name__ == "__main__":
    main(run)
