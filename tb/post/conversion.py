import os

import numpy as np

from wave import MeasureError, crossings, sample

FULL_SCALE = 1.0
BITS = 8
LSB = FULL_SCALE / 2 ** BITS
LATENCY_EDGES = 6      # rising clk edges from a sample to its code
CODE_SETTLE = 5e-9     # code read this long after its edge
LAG_SPAN = 3e-9        # longest tracking lag searched
LAG_STEP = 10e-12
QUIET = 1e-9           # capacitor voltage read this long before its instant
BIT_NAMES = [f"bit{index}" for index in range(BITS - 1, -1, -1)]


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


def code_reads(time, clock, vdd, instants):
    """Instants at which the codes of the leading samples that have one are read, LATENCY_EDGES rising edges on."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    reads = []
    for instant in instants:
        later = edges[edges > instant]
        if later.size < LATENCY_EDGES:
            break
        reads.append(later[LATENCY_EDGES - 1] + CODE_SETTLE)
    return np.asarray(reads)


def read_codes(time, bits, clock, vdd, instants):
    """The code of each sampling instant, from the eight output bits given most significant first.

    The output bridge drives an unknown bit to half its swing, so every bit of
    every code read must be 0 or 1. A weighted sum would hide all but the least
    significant one.
    """
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} code bits given, {BITS} are needed")
    reads = code_reads(time, clock, vdd, instants)
    if reads.size == 0:
        return np.zeros(0, dtype=int)
    levels = np.array([sample(time, bit, reads) for bit in bits])
    known = (np.abs(levels) < 0.05) | (np.abs(levels - 1) < 0.05)
    if not known.all():
        bit, read = np.argwhere(~known)[0]
        raise MeasureError(f"code bit {BITS - 1 - bit} reads {levels[bit, read]:.2f} "
                           f"at {reads[read] * 1e9:.1f} ns, neither 0 nor 1")
    weights = 2 ** np.arange(BITS - 1, -1, -1)
    return (weights @ np.round(levels)).astype(int)


def sampling_instants(time, gates, vdd):
    """Falling edges of the top-plate switch gates of the main sets, in time order, with the set of each.

    Bottom-plate sampling freezes the charge of a set when its top-plate switch opens, which is
    ahead of the master switch itself.
    """
    falls = [crossings(time, gate, vdd / 2, rising=False) for gate in gates]
    for index, edges in enumerate(falls):
        if edges.size == 0:
            raise MeasureError(f"the top-plate gate of main set {index} never falls")
    instants = np.concatenate(falls)
    owners = np.concatenate([np.full(edges.size, index) for index, edges in enumerate(falls)])
    order = np.argsort(instants)
    instants, owners = instants[order], owners[order]
    if instants.size > 2:
        spacing = np.diff(instants)
        if spacing.min() < 0.5 * np.median(spacing):
            raise MeasureError("two top-plate gates fall within half a sample period")
    return instants, owners


def tracking_lag(time, vin, plates, instants, owners):
    """Delay of the voltage across the sampling capacitors behind the input pins, in seconds.

    The switches and Cs form an RC filter, so the charge frozen at an instant is the input of a
    little earlier. The capacitor voltage is read QUIET before each instant, because the gate
    edges kick the plates as the switches open. The delay is the one whose input values fit those
    voltages best by a straight line. A lag outside 0 to LAG_SPAN, a fit worse than an LSB, or a
    gain far from 1 fails.
    """
    reads = instants - QUIET
    tracked = np.array([sample(time, plates[owner], [read])[0] for read, owner in zip(reads, owners)])
    if np.ptp(tracked) < FULL_SCALE / 4:
        raise MeasureError("the sampling capacitors span less than a quarter of full scale")
    lags = np.arange(-LAG_SPAN, LAG_SPAN + LAG_STEP / 2, LAG_STEP)
    residues, slopes = [], []
    for lag in lags:
        delayed = sample(time, vin, reads - lag)
        slope, intercept = np.polyfit(delayed, tracked, 1)
        residues.append(np.sqrt(np.mean((tracked - slope * delayed - intercept) ** 2)))
        slopes.append(slope)
    best = int(np.argmin(residues))
    if lags[best] < 0:
        raise MeasureError(f"the sampling capacitors lead the input by {-lags[best] * 1e9:.2f} ns")
    if best == len(lags) - 1:
        raise MeasureError(f"the sampling capacitors lag the input by more than {LAG_SPAN * 1e9:.1f} ns")
    if residues[best] > LSB:
        raise MeasureError(f"the sampling capacitors do not follow the input ({residues[best] * 1e3:.2f} mV rms)")
    if not 0.9 < slopes[best] < 1.1:
        raise MeasureError(f"the sampling capacitors follow the input with a gain of {slopes[best]:.3f}, not 1")
    return float(lags[best])


def fitted_error(vin, codes):
    """Largest code error against an ideal quantizer whose gain and offset are fitted to the codes.

    A least-squares line through the codes inside the range gives a first gain
    and offset. A grid around them then picks the ideal quantizer with the
    least squared code error over every sample, codes 0 and 255 included, so
    an ideal converter scores 0 and a code stuck at either end keeps its size.
    """
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes, dtype=int)
    if vin.size != codes.size or codes.size < 8:
        raise MeasureError(f"{codes.size} codes for {vin.size} inputs, at least 8 of each are needed")
    steps = vin / LSB
    inside = (codes > 0) & (codes < 255)
    seed = inside if inside.sum() >= 8 else np.ones_like(inside)
    slope, intercept = np.polyfit(steps[seed], codes[seed], 1)
    gains = slope * np.linspace(0.98, 1.02, 201)
    offsets = intercept - 127.5 + np.linspace(-1.5, 1.5, 151)
    quantized = np.clip(np.floor(gains[:, None, None] * steps + offsets[None, :, None]) + 128, 0, 255)
    errors = quantized - codes
    cost = np.sum(errors ** 2, axis=2) + np.max(np.abs(errors), axis=2) / 100
    best = np.unravel_index(np.argmin(cost), cost.shape)
    return float(np.max(np.abs(errors[best]))), float(gains[best[0]]), float(offsets[best[1]])
