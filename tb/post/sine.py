import os
import sys
from pathlib import Path

import numpy as np

import conversion
import ramp_peaks
from wave import MeasureError, crossings, emit, main, read_table, sample

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import characterise  # noqa: E402
from measure import ModelError  # noqa: E402

SAMPLES = 32
COLUMNS = (["time", "vin", "top_a", "top_b", "plate_a", "plate_b", "clock"] + conversion.BIT_NAMES
           + ramp_peaks.OUTPUTS + ["idda", "iddd"])


def clock_delays(falls, instants, period):
    """Falling clk edge ahead of each instant, and the delay of the instant after it."""
    ahead = np.searchsorted(falls, instants) - 1
    if np.any(ahead < 0):
        raise MeasureError("a top-plate gate falls before the first falling clk edge")
    edges = falls[ahead]
    delays = instants - edges
    if delays.max() > period / 2:
        raise MeasureError(f"a top-plate gate falls {delays.max() * 1e9:.2f} ns after clk, "
                           f"more than half a period")
    return edges, delays


def measure(table, vdd, period):
    time = table["time"]
    gates, owners = conversion.sampling_instants(time, [table["top_a"], table["top_b"]], vdd)
    rises = crossings(time, table["clock"], vdd / 2, rising=True)
    falls = crossings(time, table["clock"], vdd / 2, rising=False)
    if falls.size == 0:
        raise MeasureError("clk never falls")
    started = gates > falls[0]
    gates, owners = gates[started], owners[started]
    edges, delays = clock_delays(falls, gates, period)

    # COMMON SAMPLING INSTANT
    # Both main sets are compared with the input at one delay after the clk edge,
    # the mean of their own, so that a skew between them shows as code error.
    available = conversion.code_reads(time, table["clock"], vdd, edges + delays.mean()).size
    if available < SAMPLES:
        raise MeasureError(f"only {available} samples have a code in the record, {SAMPLES} are needed")
    chosen = slice(available - SAMPLES, available)
    gates, owners, edges, delays = gates[chosen], owners[chosen], edges[chosen], delays[chosen]
    if np.unique(owners).size != 2:
        raise MeasureError("one main set samples none of the chosen samples")
    delay = delays.mean()
    skew = abs(delays[owners == 0].mean() - delays[owners == 1].mean())

    bits = [table[name] for name in conversion.BIT_NAMES]
    codes = conversion.read_codes(time, bits, table["clock"], vdd, edges + delay)
    if codes.size != SAMPLES:
        raise MeasureError(f"{codes.size} of the {SAMPLES} chosen samples have a code")

    lag = conversion.tracking_lag(time, table["vin"], [table["plate_a"], table["plate_b"]], gates, owners)
    vin = sample(time, table["vin"], edges + delay - lag)
    error, gain, offset = conversion.fitted_error(vin, codes)

    settled = ramp_peaks.settled_outputs(table, edges, rises, falls)

    start = gates[0]
    stop = start + SAMPLES * period
    window = (time >= start) & (time <= stop)
    if stop > time[-1] or window.sum() < 10:
        raise MeasureError("the record does not cover the conversion window")
    current = np.trapezoid(table["idda"][window] + table["iddd"][window], time[window]) / (stop - start)
    return {"vin": vin, "codes": codes, "ideal": conversion.ideal_code(vin), "error": error, "gain": gain,
            "offset": offset, "lag": lag, "delay": delay, "skew": skew, "owners": owners, "power_mw": abs(current) * vdd * 1e3,
            "peaks": ramp_peaks.stage_peaks(settled), "common_modes": ramp_peaks.stage_common_modes(settled)}


def run(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "sine.txt", COLUMNS)
    result = measure(table, conversion.supply(), 25e-9)
    with open(folder / "codes.csv", "w") as out:
        out.write("vin,code,ideal\n")
        for vin, code, ideal in zip(result["vin"], result["codes"], result["ideal"]):
            out.write(f"{vin:.6f},{code},{ideal}\n")

    print("codes: " + " ".join(map(str, result["codes"])))
    emit("code_error_lsb", result["error"])
    emit("code_error_unfitted_lsb", float(np.max(np.abs(result["codes"] - result["ideal"]))))
    emit("fit_gain", result["gain"])
    emit("fit_offset_lsb", abs(result["offset"]))
    emit("sampling_delay_ns", result["delay"] * 1e9)
    emit("skew_ps", result["skew"] * 1e12)
    emit("tracking_lag_ns", result["lag"] * 1e9)
    emit("power_mw", result["power_mw"])

    peaks = result["peaks"]
    for stage, (high, low) in peaks.items():
        emit(f"stage{stage}_high_v", high)
        emit(f"stage{stage}_low_v", low)
        emit(f"stage{stage}_cm_v", result["common_modes"][stage])
    emit("window_high_v", max(high for high, _ in peaks.values()))
    emit("window_low_v", min(low for _, low in peaks.values()))
    return result


# MODEL AGREEMENT
# The model takes its parameters from block simulations at the corner of this run,
# with its header and cells, and converts the same 32 inputs.
def agreement(folder, result):
    try:
        share, model_codes = characterise.agreement(folder, result["vin"], result["codes"], int(result["owners"][0]))
    except ModelError as error:
        raise MeasureError(f"model agreement: {error}") from None
    print("model codes: " + " ".join(map(str, model_codes)))
    return share


def run_with_agreement(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    result = run(arguments)
    emit("agree_pct", agreement(folder, result))


if __name__ == "__main__":
    main(run_with_agreement)
