import os

import numpy as np

from wave import MeasureError, crossings, sample

FULL_SCALE = 1.0
LSB = FULL_SCALE / 256
LATENCY_EDGES = 6      # rising clk edges from a sample to its code
CODE_SETTLE = 5e-9     # code read this long after its edge


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        volts = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not 0.5 < volts < 2.0:
        raise MeasureError(f"SIGNOFF_VDD of {volts} V is no supply of this converter")
    return volts


def ideal_code(vin, gain=1.0, offset=0.0):
    """Offset-binary code of an ideal 8-bit quantizer, 0 for -full scale."""
    return np.clip(np.floor(gain * np.asarray(vin) / LSB + offset) + 128, 0, 255).astype(int)


def read_codes(time, code, clock, vdd, instants):
    """The code that each sampling instant produces, read after LATENCY_EDGES rising edges."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    found = []
    for instant in instants:
        later = edges[edges > instant]
        if later.size < LATENCY_EDGES:
            break
        found.append(sample(time, code, [later[LATENCY_EDGES - 1] + CODE_SETTLE])[0])
    codes = np.asarray(found)
    if codes.size and np.max(np.abs(codes - np.round(codes))) > 0.05:
        raise MeasureError("a code bit is neither 0 nor 1 when read")
    return np.round(codes).astype(int)


def sampling_instants(time, gate, vdd):
    """Falling edges of the master-switch gate, where the converter samples."""
    instants = crossings(time, gate, vdd / 2, rising=False)
    if instants.size == 0:
        raise MeasureError("the master-switch gate never falls")
    return instants


def fitted_error(vin, codes):
    """Largest code error against an ideal quantizer whose gain and offset are fitted to the codes.

    The least-squares line gives a first gain and offset. A grid around them
    then picks the ideal quantizer with the least squared code error, so an
    ideal converter scores 0 and a single wrong code keeps its full size.
    """
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes, dtype=int)
    inside = (codes > 0) & (codes < 255)
    if inside.sum() < 8:
        raise MeasureError("fewer than 8 codes inside the range to fit")
    steps, codes = vin[inside] / LSB, codes[inside]
    slope, intercept = np.polyfit(steps, codes, 1)
    gains = slope * np.linspace(0.98, 1.02, 201)
    offsets = intercept - 127.5 + np.linspace(-1.5, 1.5, 151)
    quantized = np.clip(np.floor(gains[:, None, None] * steps + offsets[None, :, None]) + 128, 0, 255)
    errors = quantized - codes
    cost = np.sum(errors ** 2, axis=2) + np.max(np.abs(errors), axis=2) / 100
    best = np.unravel_index(np.argmin(cost), cost.shape)
    return float(np.max(np.abs(errors[best]))), float(gains[best[0]]), float(offsets[best[1]])
