import os
from pathlib import Path

import numpy as np

import conversion
from wave import MeasureError, crossings, emit, main, read_table, sample

PERIOD = 25e-9
RAMP_START = 12 * PERIOD   # levels are applied from a quarter period later
LEVELS = 32
SETTLE_LEAD = 0.5e-9       # output read this long before its phase ends
HALVES = ("p", "n")

# AMPLIFYING PHASES
# Half clock periods from a sampling instant (clk falling) to the end of each
# phase that amplifies that sample. Stages 1 and 2 amplify the predictive
# residue one half period ahead of the main one, and both count for headroom.
DELAYS = {1: (1, 2), 2: (2, 3), 3: (4,), 4: (5,), 5: (6,), 6: (7,)}

COLUMNS = ["time", "clock"] + [f"s{stage}{half}" for stage in DELAYS for half in HALVES] + ["code"]


def ramp_instants(falls):
    """Falling clk edges that sample the ramp's levels."""
    instants = falls[falls > RAMP_START + PERIOD / 4][:LEVELS]
    if instants.size < LEVELS:
        raise MeasureError(f"the record samples {instants.size} of the {LEVELS} ramp levels")
    return instants


def phase_ends(instants, delay, rises, falls, stage):
    """Measured clk edges that end the phase `delay` half periods after each instant."""
    edges = rises if delay % 2 else falls
    wanted = instants + delay * PERIOD / 2
    if edges.size == 0 or wanted[-1] > edges[-1] + PERIOD / 4:
        raise MeasureError(f"the record ends before stage {stage} amplifies the last ramp level")
    nearest = edges[np.abs(edges[None, :] - wanted[:, None]).argmin(axis=1)]
    if np.max(np.abs(nearest - wanted)) > PERIOD / 4:
        raise MeasureError(f"no clk edge ends a phase of stage {stage} where one is expected")
    return nearest


def measure(table, vdd):
    time = table["time"]
    rises = crossings(time, table["clock"], vdd / 2, rising=True)
    falls = crossings(time, table["clock"], vdd / 2, rising=False)
    instants = ramp_instants(falls)

    peaks = {}
    for stage, delays in DELAYS.items():
        ends = np.concatenate([phase_ends(instants, delay, rises, falls, stage) for delay in delays])
        for half in HALVES:
            settled = sample(time, table[f"s{stage}{half}"], ends - SETTLE_LEAD)
            peaks[stage, half] = (float(settled.max()), float(settled.min()))

    codes = conversion.read_codes(time, table["code"], table["clock"], vdd, instants)
    if codes.size < LEVELS:
        raise MeasureError(f"the record holds codes for {codes.size} of the {LEVELS} ramp levels")
    return peaks, codes


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "ramp_peaks.txt", COLUMNS)
    peaks, codes = measure(table, conversion.supply())

    with open(folder / "peaks.csv", "w") as out:
        out.write("stage,half,high_v,low_v\n")
        for (stage, half), (high, low) in peaks.items():
            out.write(f"{stage},{half},{high:.4f},{low:.4f}\n")

    print("codes: " + " ".join(map(str, codes)))
    for stage in DELAYS:
        emit(f"stage{stage}_high_v", max(peaks[stage, half][0] for half in HALVES))
        emit(f"stage{stage}_low_v", min(peaks[stage, half][1] for half in HALVES))
    emit("window_high_v", max(high for high, _ in peaks.values()))
    emit("window_low_v", min(low for _, low in peaks.values()))


if __name__ == "__main__":
    main(run)
