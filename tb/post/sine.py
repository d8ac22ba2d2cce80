import os
from pathlib import Path

import numpy as np

import conversion
from wave import MeasureError, emit, main, read_table, sample

SAMPLES = 32
COLUMNS = ["time", "vin", "top_a", "top_b", "plate_a", "plate_b", "clock", "code", "idda", "iddd"]


def measure(table, vdd, period):
    instants, owners = conversion.sampling_instants(table["time"], [table["top_a"], table["top_b"]], vdd)
    codes = conversion.read_codes(table["time"], table["code"], table["clock"], vdd, instants)
    if codes.size < SAMPLES:
        raise MeasureError(f"only {codes.size} samples have a code in the record, {SAMPLES} are needed")
    chosen = slice(codes.size - SAMPLES, codes.size)
    instants, owners, codes = instants[chosen], owners[chosen], codes[chosen]
    lag = conversion.tracking_lag(table["time"], table["vin"], [table["plate_a"], table["plate_b"]],
                                  instants, owners)
    vin = sample(table["time"], table["vin"], instants - lag)
    error, gain, offset = conversion.fitted_error(vin, codes)

    start = instants[0]
    stop = start + SAMPLES * period
    window = (table["time"] >= start) & (table["time"] <= stop)
    if stop > table["time"][-1] or window.sum() < 10:
        raise MeasureError("the record does not cover the conversion window")
    current = np.trapezoid(table["idda"][window] + table["iddd"][window], table["time"][window]) / (stop - start)
    return {"vin": vin, "codes": codes, "ideal": conversion.ideal_code(vin), "error": error, "gain": gain,
            "offset": offset, "lag": lag, "power_mw": abs(current) * vdd * 1e3}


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
    emit("tracking_lag_ns", result["lag"] * 1e9)
    emit("power_mw", result["power_mw"])


if __name__ == "__main__":
    main(run)
