import os
from pathlib import Path

import numpy as np

from wave import MeasureError, emit, main, read_table

CASES = ["stage1_predictive", "stage1_main", "stage2_predictive", "stage6_flash"]
INJECTIONS = ["differential", "common", "common_zero"]
COLUMNS = ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"]


def loop_gain(tv, ti):
    """Loop gain from the voltage and current return ratios of one break point (Middlebrook)."""
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain that is positive at low frequency."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = low / (low - high)
    crossing = np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1]))
    at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + at, crossing


def measure(folder):
    results = {}
    for case in CASES:
        for injection in INJECTIONS:
            table = read_table(folder / f"loop_{case}_{injection}.txt", COLUMNS)
            gain = loop_gain(table["tv_re"] + 1j * table["tv_im"], table["ti_re"] + 1j * table["ti_im"])
            results[(case, injection)] = margin(table["frequency"], gain)
    return results


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    results = measure(folder)
    for (case, injection), (degrees, crossing) in results.items():
        emit(f"{case}_{injection}_margin_deg", degrees)
        emit(f"{case}_{injection}_tau_ns", 1e9 / (2 * np.pi * crossing))
    emit("phase_margin_deg", min(degrees for degrees, _ in results.values()))


if __name__ == "__main__":
    main(run)
