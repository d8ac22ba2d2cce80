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
PHASES = {
    1: {"predictive": 1, "main": 2},
    2: {"predictive": 2, "main": 3},
    3: {"main": 4},
    4: {"main": 5},
    5: {"main": 6},
    6: {"main": 7},
}

OUTPUTS = [f"s{stage}{half}" for stage in PHASES for half in HALVES]
COLUMNS = ["time", "clock"] + OUTPUTS + conversion.BIT_NAMES


def ramp_instants(falls):
    """Falling clk edges that sample the ramp's levels."""
    instants = falls[falls > RAMP_START + PERIOD / 4][:LEVELS]
    if instants.size < LEVELS:
        raise MeasureError(f"the record samples {instants.size} of the {LEVELS} ramp levels")
    return instants


def phase_ends(instants, delay, rises, falls, stage):
    """Measured clk edges that end the phase `delay` half periods after each falling clk edge in instants."""
    edges = rises if delay % 2 else falls
    wanted = instants + delay * PERIOD / 2
    if edges.size == 0 or wanted[-1] > edges[-1] + PERIOD / 4:
        raise MeasureError(f"the record ends before stage {stage} amplifies the last sample")
    nearest = edges[np.abs(edges[None, :] - wanted[:, None]).argmin(axis=1)]
    if np.max(np.abs(nearest - wanted)) > PERIOD / 4:
        raise MeasureError(f"no clk edge ends a phase of stage {stage} where one is expected")
    return nearest


def settled_outputs(table, instants, rises, falls):
    """Output of each stage, phase and half, read SETTLE_LEAD before the end of each amplifying phase."""
    settled = {}
    for stage, phases in PHASES.items():
        for phase, delay in phases.items():
            reads = phase_ends(instants, delay, rises, falls, stage) - SETTLE_LEAD
            settled[stage, phase] = {half: sample(table["time"], table[f"s{stage}{half}"], reads) for half in HALVES}
    return settled


def measure(table, vdd):
    """Settled outputs of each stage, phase and half, one for each ramp level, and the ramp's codes."""
    time = table["time"]
    rises = crossings(time, table["clock"], vdd / 2, rising=True)
    falls = crossings(time, table["clock"], vdd / 2, rising=False)
    instants = ramp_instants(falls)
    settled = settled_outputs(table, instants, rises, falls)

    bits = [table[name] for name in conversion.BIT_NAMES]
    codes = conversion.read_codes(time, bits, table["clock"], vdd, instants)
    if codes.size < LEVELS:
        raise MeasureError(f"the record holds codes for {codes.size} of the {LEVELS} ramp levels")
    return settled, codes


def stage_peaks(settled):
    """Highest and lowest output of each stage over its halves and amplifying phases."""
    peaks = {}
    for stage, phases in PHASES.items():
        outputs = np.concatenate([settled[stage, phase][half] for phase in phases for half in HALVES])
        peaks[stage] = (float(outputs.max()), float(outputs.min()))
    return peaks


def stage_common_modes(settled):
    """Mean output common mode of each stage over its amplifying phases."""
    return {stage: float(np.mean(np.concatenate([(settled[stage, phase]["p"] + settled[stage, phase]["n"]) / 2
                                                 for phase in phases])))
            for stage, phases in PHASES.items()}


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "ramp_peaks.txt", COLUMNS)
    settled, codes = measure(table, conversion.supply())

    with open(folder / "peaks.csv", "w") as out:
        out.write("stage,phase,p_high_v,p_low_v,n_high_v,n_low_v,cm_mean_v,cm_low_v\n")
        for (stage, phase), outputs in settled.items():
            common = (outputs["p"] + outputs["n"]) / 2
            values = [outputs["p"].max(), outputs["p"].min(), outputs["n"].max(), outputs["n"].min(),
                      common.mean(), common.min()]
            out.write(f"{stage},{phase}," + ",".join(f"{value:.4f}" for value in values) + "\n")

    print("codes: " + " ".join(map(str, codes)))
    peaks = stage_peaks(settled)
    for stage, (high, low) in peaks.items():
        emit(f"stage{stage}_high_v", high)
        emit(f"stage{stage}_low_v", low)
    emit("window_high_v", max(high for high, _ in peaks.values()))
    emit("window_low_v", min(low for _, low in peaks.values()))


if __name__ == "__main__":
    main(run)
