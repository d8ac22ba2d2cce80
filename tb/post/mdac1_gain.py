import os
from pathlib import Path

import numpy as np

from wave import MeasureError, crossings, emit, main, read_table, sample

COLUMNS = ["time", "vin", "s1p", "s1n", "mgate", "phase1", "phase1a", "phase1b", "high", "low", "measured"]
READ_AHEAD = 0.2e-9  # outputs read this long before their phase ends
LEAST_POINTS = 4
REFERENCE_STEP = 0.5  # residue subtracted per code, in volts
RESIDUE_RANGE = 0.5
GROUPS = [(main_set, code) for main_set in ("a", "b") for code in (-1, 0, 1)]
CODE_NAMES = {-1: "minus", 0: "zero", 1: "plus"}


def main_residues(table):
    """Input, main residue, main set and code of every sample taken inside the measured window,
    and the outputs of both halves at the end of each phase that amplifies it.

    A sample is taken when mgate falls. Its predictive residue is amplified in the phase 2 that
    follows and its main residue in the next phase 1, so they are read just before the first
    rising and the first falling phase-1 edge that follow the sample. Main set A amplifies while
    phase1b is high and set B while phase1a is high.
    """
    time = table["time"]
    logic = np.max(table["phase1"]) / 2
    if logic < 0.2:
        raise MeasureError("phase1 never rises")
    instants = crossings(time, table["mgate"], logic, rising=False)
    starts = crossings(time, table["phase1"], logic, rising=True)
    ends = crossings(time, table["phase1"], logic, rising=False)
    if ends.size < 3:
        raise MeasureError("fewer than three phase-1 edges in the record")
    period = np.median(np.diff(ends))

    instants = instants[sample(time, table["measured"], instants) > 0.5] if instants.size else instants
    if instants.size == 0:
        raise MeasureError("no sample falls inside the measured window")
    reads, predictive_reads = [], []
    for instant in instants:
        later = ends[ends > instant + period / 2]
        rise = starts[starts > instant]
        if later.size == 0 or rise.size == 0:
            raise MeasureError(f"the record ends before the main residue of the sample at {instant:.4g} s")
        reads.append(later[0] - READ_AHEAD)
        predictive_reads.append(rise[0] - READ_AHEAD)

    vin = sample(time, table["vin"], instants)
    residue = sample(time, table["s1p"] - table["s1n"], reads)
    set_a = sample(time, table["phase1b"], reads) > logic
    set_b = sample(time, table["phase1a"], reads) > logic
    if np.any(set_a == set_b):
        raise MeasureError("a main residue is read while neither or both main sets amplify")
    high = sample(time, table["high"], reads) > logic
    low = sample(time, table["low"], reads) > logic
    if np.any(high & ~low):
        raise MeasureError("the +125 mV comparator is high while the -125 mV one is low")
    code = np.where(high, 1, np.where(low, 0, -1))
    outputs = np.concatenate([sample(time, table[half], points)
                              for half in ("s1p", "s1n") for points in (reads, predictive_reads)])
    return vin, residue, np.where(set_a, "a", "b"), code, outputs


def slope_error(vin, residue):
    """Gain error in percent, |slope/2 - 1| x 100, of one decision region."""
    slope = np.polyfit(vin, residue, 1)[0]
    return abs(slope / 2 - 1) * 100


def offset_deviation(vin, residue, code, middle):
    """Largest deviation from 2 Vin - 0.5 V x code, in percent of the residue range.

    The offset is the mean deviation of the code-0 samples chosen by middle, where no reference
    is switched in, so that a reference step other than 0.5 V at codes +1 and -1 stays in the figure.
    """
    deviation = residue - (2 * vin - REFERENCE_STEP * code)
    return np.max(np.abs(deviation - deviation[middle].mean())) / RESIDUE_RANGE * 100


def group_errors(vin, residue, main_set, code):
    """Gain error of each main set and decision region."""
    errors = {}
    for group in GROUPS:
        chosen = (main_set == group[0]) & (code == group[1])
        if chosen.sum() < LEAST_POINTS:
            raise MeasureError(f"set {group[0].upper()}, code {group[1]:+d} has {chosen.sum()} points, "
                               f"at least {LEAST_POINTS} are needed")
        errors[group] = slope_error(vin[chosen], residue[chosen])
    return errors


def residue_deviations(vin, residue, main_set, code):
    """Largest deviation of each main set from 2 Vin - 0.5 V x code, after its own offset."""
    worst = {}
    for name in ("a", "b"):
        members = main_set == name
        middle = code[members] == 0
        if middle.sum() < LEAST_POINTS:
            raise MeasureError(f"set {name.upper()} has {middle.sum()} code-0 points for its offset, "
                               f"at least {LEAST_POINTS} are needed")
        worst[name] = offset_deviation(vin[members], residue[members], code[members], middle)
    return worst


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "mdac1_gain.txt", COLUMNS)
    vin, residue, main_set, code, outputs = main_residues(table)
    slopes = group_errors(vin, residue, main_set, code)
    deviations = residue_deviations(vin, residue, main_set, code)

    for (name, region), error in slopes.items():
        emit(f"gain_error_{name}_{CODE_NAMES[region]}_pct", error)
    for name, error in deviations.items():
        emit(f"residue_deviation_{name}_pct", error)
    emit("slope_error_pct", max(slopes.values()))
    emit("residue_deviation_pct", max(deviations.values()))
    emit("gain_error_pct", max(max(slopes.values()), max(deviations.values())))
    emit("stage1_high_v", float(outputs.max()))
    emit("stage1_low_v", float(outputs.min()))


if __name__ == "__main__":
    main(run)
