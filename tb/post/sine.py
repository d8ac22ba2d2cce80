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
            "offset": offset, "lag": lag, "delay": delay, "skew": skew, "owners": owners, "instants": edges + delay,
            "power_mw": abs(current) * vdd * 1e3,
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
# with its header and cells, and converts the same 32 inputs. It adds its own whole
# tracking lag, so it is given each input and its slope at the sampling instant
# itself, not at the instant less the lag measured above.
QUIET_SPAN = (2e-9, 0.5e-9)   # pins read this long before the instant, clear of its gate kick
LINE_POINTS = 16


def input_lines(time, vin, instants):
    """Value and slope of the input at each instant, from a line through the pins just before it."""
    # The record's steps grow to the 1 ns print step where little moves, as at ff_hot,
    # so the pins are read on a grid of their own, between the record's points.
    values, slopes = [], []
    for instant in instants:
        reads = np.linspace(instant - QUIET_SPAN[0], instant - QUIET_SPAN[1], LINE_POINTS)
        if reads[0] < time[0] or reads[-1] > time[-1]:
            raise MeasureError(f"the record holds no input before {instant * 1e9:.1f} ns")
        slope, intercept = np.polyfit(reads - instant, np.interp(reads, time, vin), 1)
        values.append(intercept)
        slopes.append(slope)
    return np.array(values), np.array(slopes)


def agreement(folder, result):
    try:
        table = read_table(Path(folder) / "sine.txt", COLUMNS)
        vin, slope = input_lines(table["time"], table["vin"], result["instants"])
        share, model_codes = characterise.agreement(folder, vin, slope, result["codes"], int(result["owners"][0]))
    except (ModelError, MeasureError) as error:
        raise MeasureError(f"model agreement: {error}") from None
    print("model codes: " + " ".join(map(str, model_codes)))
    return share


def run_with_agreement(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    result = run(arguments)
    emit("agree_pct", agreement(folder, result))


def run_chosen(arguments):
    """The figures of the record, and the model agreement unless the first argument is "codes"."""
    # The model reads its capacitors from the set subcircuits of the schematic, which an
    # extracted netlist flattens away, so a run on the drawn core asks for the codes alone.
    if arguments[:1] == ["codes"]:
        return run(arguments[1:])
    return run_with_agreement(arguments)


if __name__ == "__main__":
    main(run_chosen)
