import os
from pathlib import Path

import numpy as np

from mdac1_gain import COLUMNS, main_residues
from wave import MeasureError, emit, main, read_table


def set_offsets(table):
    """Mean differential main residue of each main set at zero input, in volts."""
    _, residue, main_set, code, _ = main_residues(table)
    if np.any(code != 0):
        raise MeasureError("a decision at zero input is not code 0")
    offsets = {}
    for name in ("a", "b"):
        chosen = main_set == name
        if not chosen.any():
            raise MeasureError(f"main set {name.upper()} amplifies no sample in the measured window")
        offsets[name] = float(np.mean(residue[chosen]))
    return offsets


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    offsets = set_offsets(read_table(folder / "mdac1_offset.txt", COLUMNS))
    emit("offset_a_mv", abs(offsets["a"]) * 1e3)
    emit("offset_b_mv", abs(offsets["b"]) * 1e3)
    emit("offset_mv", max(abs(offsets["a"]), abs(offsets["b"])) * 1e3)
    emit("set_difference_mv", abs(offsets["a"] - offsets["b"]) * 1e3)


if __name__ == "__main__":
    main(run)
