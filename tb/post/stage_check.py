import os
from pathlib import Path

import numpy as np

from mdac1_gain import CODE_NAMES, offset_deviation, slope_error
from wave import MeasureError, crossings, emit, main, read_table, sample

COLUMNS = ["time", "vinp", "vinn", "s3p", "s3n", "amplify", "sample", "high", "low", "measured"]
READ_AHEAD = 0.5e-9  # residues read this long before their amplify phase ends
INPUT_AHEAD = 1e-9  # input read this long before its sample phase ends
LEAST_POINTS = 3


def residues(table):
    """Differential and common-mode input, residue, output common mode, code and both outputs of
    every sample whose phase ends inside the measured window.

    A sample is taken when the sample phase falls, and its residue is read just before the
    amplify phase that follows it ends.
    """
    time = table["time"]
    logic = np.max(table["amplify"]) / 2
    if logic < 0.2:
        raise MeasureError("the amplify phase never rises")
    instants = crossings(time, table["sample"], logic, rising=False)
    ends = crossings(time, table["amplify"], logic, rising=False)
    if instants.size:
        instants = instants[sample(time, table["measured"], instants) > 0.5]
    if instants.size == 0:
        raise MeasureError("no sample falls inside the measured window")

    reads = []
    for instant in instants:
        later = ends[ends > instant]
        if later.size == 0:
            raise MeasureError(f"the record ends before the residue of the sample at {instant:.4g} s")
        reads.append(later[0] - READ_AHEAD)
    inputs = instants - INPUT_AHEAD

    vinp = sample(time, table["vinp"], inputs)
    vinn = sample(time, table["vinn"], inputs)
    outp = sample(time, table["s3p"], reads)
    outn = sample(time, table["s3n"], reads)
    high = sample(time, table["high"], reads) > logic
    low = sample(time, table["low"], reads) > logic
    if np.any(high & ~low):
        raise MeasureError("the +125 mV comparator is high while the -125 mV one is low")
    code = np.where(high, 1, np.where(low, 0, -1))
    return {"vin": vinp - vinn, "cm_in": (vinp + vinn) / 2, "residue": outp - outn,
            "cm_out": (outp + outn) / 2, "code": code, "outputs": np.concatenate([outp, outn])}


def slope_errors(vin, residue, code):
    """Gain error of each decision region."""
    errors = {}
    for region in (-1, 0, 1):
        chosen = code == region
        if chosen.sum() < LEAST_POINTS:
            raise MeasureError(f"code {region:+d} has {chosen.sum()} points, at least {LEAST_POINTS} are needed")
        errors[region] = slope_error(vin[chosen], residue[chosen])
    return errors


def residue_deviation(vin, residue, code):
    """Largest deviation from 2 Vin - 0.5 V x code after the offset of the code-0 samples."""
    middle = code == 0
    if middle.sum() < LEAST_POINTS:
        raise MeasureError(f"code +0 has {middle.sum()} points, at least {LEAST_POINTS} are needed")
    return offset_deviation(vin, residue, code, middle)


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "stage_check.txt", COLUMNS)
    points = residues(table)
    slopes = slope_errors(points["vin"], points["residue"], points["code"])
    deviation = residue_deviation(points["vin"], points["residue"], points["code"])
    shift = points["cm_out"] - points["cm_in"]

    for region, error in slopes.items():
        emit(f"gain_error_{CODE_NAMES[region]}_pct", error)
    for region in (-1, 0, 1):
        emit(f"cm_shift_{CODE_NAMES[region]}_mv", 1000 * shift[points["code"] == region].mean())
    emit("slope_error_pct", max(slopes.values()))
    emit("residue_deviation_pct", deviation)
    emit("gain_error_pct", max(max(slopes.values()), deviation))
    emit("cm_shift_mv", 1000 * np.max(np.abs(shift)))
    emit("high_v", float(points["outputs"].max()))
    emit("low_v", float(points["outputs"].min()))


if __name__ == "__main__":
    main(run)
