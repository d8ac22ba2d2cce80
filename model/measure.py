import re
from pathlib import Path

import numpy as np

BITS = 8
CODES = 2 ** BITS
WINDOW_LOW, WINDOW_HIGH = 0.27, 0.83   # amplifier output window
COMMON = 0.55
BOLTZMANN = 1.380649e-23
MIM_AREA = 1.5e-15       # F/um2 of cap_cmim
MIM_PERIMETER = 0.04e-15  # F/um of cap_cmim


class ModelError(Exception):
    pass


# SPECTRUM
def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent record, in dB.

    The signal is the one bin of the input's cycles, and everything but DC is noise
    and distortion, so the record must hold a whole, odd number of cycles.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.size < 64:
        raise ModelError(f"{codes.size} codes, at least 64 are needed for a spectrum")
    if not 0 < cycles < codes.size / 2 or cycles != int(cycles):
        raise ModelError(f"{cycles} cycles is no coherent bin of a {codes.size}-sample record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[int(cycles)]
    noise = power[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ModelError("the record has no signal or no noise")
    return float(10 * np.log10(signal / noise))


def tone_dbfs(codes, frequency_bin):
    """Level of one bin against a full-scale sine of the same record, in dBFS."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    if not 0 < frequency_bin < spectrum.size:
        raise ModelError(f"bin {frequency_bin} is outside the spectrum")
    level = spectrum[frequency_bin] * (1 if frequency_bin == spectrum.size - 1 and codes.size % 2 == 0 else 2)
    return float(20 * np.log10(max(level, 1e-12) / (CODES / 2)))


# LINEARITY
def dnl_lsb(codes):
    """Largest DNL magnitude of a full-scale ramp, from its code histogram.

    The end codes collect the over-range and are left out. Every inner code must be hit,
    or its DNL is -1 and a missing code is reported by that figure.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.min() < 0 or codes.max() >= CODES:
        raise ModelError("a code lies outside 0 to 255")
    if codes.min() > 0 or codes.max() < CODES - 1:
        raise ModelError("the ramp does not reach both end codes")
    hits = np.bincount(codes, minlength=CODES)[1:-1].astype(float)
    if hits.sum() < 16 * hits.size:
        raise ModelError(f"{int(hits.sum())} samples inside the range, at least 16 a code are needed")
    return float(np.max(np.abs(hits / hits.mean() - 1)))


def missing_codes(codes):
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    present = np.flatnonzero(hits)
    inner = np.arange(present.min(), present.max() + 1)
    return [int(code) for code in inner if hits[code] == 0]


def agree_pct(model_codes, codes, tolerance=1):
    """Share of samples whose two codes differ by at most tolerance, in percent."""
    model_codes, codes = np.asarray(model_codes, dtype=int), np.asarray(codes, dtype=int)
    if model_codes.size != codes.size or codes.size == 0:
        raise ModelError(f"{model_codes.size} model codes for {codes.size} codes")
    return float(100.0 * np.mean(np.abs(model_codes - codes) <= tolerance))


# AMPLIFIER
def amplifier_gain(vin, vout):
    """Gain over the output window as A(vo) = a0 (1 + s x + c x^2), x = vo - 0.55 V.

    The output must sweep through the whole window, or the fit would extrapolate the
    gain at its ends.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.size < 10 or vin.size != vout.size:
        raise ModelError("the amplifier sweep has too few points")
    if vout.min() > WINDOW_LOW or vout.max() < WINDOW_HIGH:
        raise ModelError(f"the amplifier output spans {vout.min():.3f} to {vout.max():.3f} V, "
                         f"short of {WINDOW_LOW} to {WINDOW_HIGH} V")
    gain = np.abs(np.gradient(vout, vin))
    inside = (vout >= WINDOW_LOW) & (vout <= WINDOW_HIGH)
    if inside.sum() < 5:
        raise ModelError("fewer than 5 sweep points inside the output window")
    curve, slope, mid = np.polyfit(vout[inside] - COMMON, gain[inside], 2)
    if mid <= 1:
        raise ModelError(f"the amplifier gain at mid-window is {mid:.2f}")
    return {"amp_gain": float(mid), "amp_gain_slope": float(slope / mid), "amp_gain_curve": float(curve / mid),
            "least_gain": float(gain[inside].min())}


def quiet_output(vin, vout):
    """Amplifier output with its input at vx (zero in the sweep)."""
    vin = np.asarray(vin, dtype=float)
    if not vin.min() <= 0 <= vin.max():
        raise ModelError("the amplifier sweep does not cross its trip point")
    return float(np.interp(0.0, vin, vout))


# STAGE-1 RESIDUE
def residue_fit(inputs, decisions, residues):
    """Gain, DAC step and offset of residue = gain vin - dac d + offset, by least squares.

    Three decision regions are needed, or the three terms cannot be told apart.
    """
    inputs, decisions, residues = (np.asarray(x, dtype=float) for x in (inputs, decisions, residues))
    if not inputs.size == decisions.size == residues.size:
        raise ModelError("inputs, decisions and residues differ in length")
    if set(np.unique(decisions)) != {-1.0, 0.0, 1.0}:
        raise ModelError("the residues do not cover all three decisions")
    if np.unique(np.column_stack([inputs, decisions]), axis=0).shape[0] < 3:
        raise ModelError("fewer than three distinct input points")
    matrix = np.column_stack([inputs, -decisions, np.ones_like(inputs)])
    (gain, dac, offset), *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    return float(gain), float(dac), float(offset)


# NETLIST CAPACITORS
def subcircuits(text):
    """Instance lines of each subcircuit, continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    bodies, name = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


def mim_capacitance(words):
    """Capacitance of a cap_cmim instance line from its w and l, in farads."""
    values = {}
    for word in words:
        found = re.fullmatch(r"([wl])=([0-9.eE+-]+)u", word)
        if found:
            values[found.group(1)] = float(found.group(2))
    if set(values) != {"w", "l"}:
        raise ModelError(f"cap_cmim {words[0]} has no w and l in microns")
    return MIM_AREA * values["w"] * values["l"] + MIM_PERIMETER * 2 * (values["w"] + values["l"])


def capacitance(bodies, cell, pattern):
    """Sum of the cap_cmim instances of a cell whose names match a regular expression."""
    if cell not in bodies:
        raise ModelError(f"the netlist has no subcircuit {cell}")
    total = [mim_capacitance(words) for words in bodies[cell]
             if re.fullmatch(pattern, words[0], re.IGNORECASE) and "cap_cmim" in [w.lower() for w in words]]
    if not total:
        raise ModelError(f"{cell} has no cap_cmim named {pattern}")
    return float(sum(total))


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    return subcircuits(path.read_text())


# NGSPICE OUTPUT
def printed(log, names):
    """Values printed as 'name = value' by ngspice; every name must be there."""
    values = {}
    for line in log.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"ngspice printed no {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def read_sweep(path):
    """Two columns (sweep, value) of a wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: unreadable row") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise ModelError(f"{path}: not two columns of at least 10 rows")
    return data[:, 0], data[:, 1]


# TRACKING LAG
# Lag of the voltage across Cs behind the input source at the top-plate gate edges,
# lag(v) = lag + weak exp(-(v / width)^2), with the width picked from a grid.
LAG_WIDTHS = np.arange(0.10, 0.505, 0.01)
LAG_SKIP = 45e-9          # first sample of each set tracks from the start-up state
LSB = 1.0 / CODES


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    header = [word.lower() for word in lines[0]]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise ModelError(f"{path}: unreadable row") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: rows do not match the header {header}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, header.index(name.lower())] for name in names}


def falling_edges(time, values, level):
    above = values > level
    edges = np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def level_lag(level, lag, weak, width):
    """Tracking lag at a differential input level, in the unit of lag and weak."""
    return lag + weak * np.exp(-(np.asarray(level, dtype=float) / width) ** 2)


def lag_samples(columns, vdd):
    """Gate edges of both main sets after start-up, and the voltage across Cs at each."""
    time = columns["time"]
    instants, tracked = [], []
    for plate, gate in (("plate_a", "top_a"), ("plate_b", "top_b")):
        edges = falling_edges(time, columns[gate], vdd / 2)
        edges = edges[edges > LAG_SKIP]
        instants.append(edges)
        tracked.append(np.interp(edges, time, columns[plate]))
    instants, tracked = np.concatenate(instants), np.concatenate(tracked)
    order = np.argsort(instants)
    return instants[order], tracked[order]


def lag_fit(instants, tracked, time, source):
    """Lag, weak-zone lag and width, gain and offset of the voltage across Cs against the source.

    tracked = gain x source(t - lag(v)) + offset, linearised about each instant, where v is
    the tracked level. The samples must cover mid-scale and both slopes near it, or the
    weak zone cannot be told from the mean lag.
    """
    instants, tracked = np.asarray(instants, dtype=float), np.asarray(tracked, dtype=float)
    time, source = np.asarray(time, dtype=float), np.asarray(source, dtype=float)
    if instants.size < 16 or instants.size != tracked.size:
        raise ModelError(f"{tracked.size} tracked samples at {instants.size} instants, at least 16 are needed")
    if not (np.all(np.isfinite(tracked)) and np.all(np.isfinite(instants))):
        raise ModelError("a tracked sample is not finite")
    if time.size < 10 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ModelError("an instant lies outside the source record")
    value = np.interp(instants, time, source)
    slope = np.interp(instants, time, np.gradient(source, time))
    near = np.abs(tracked) < 0.1
    if tracked.max() < 0.3 or tracked.min() > -0.3 or near.sum() < 2:
        raise ModelError("the tracked samples do not cover mid-scale and both ends")
    if not (np.any(slope[near] > 0) and np.any(slope[near] < 0)):
        raise ModelError("the samples near mid-scale do not cover both slopes")
    best = None
    for width in LAG_WIDTHS:
        shape = np.exp(-(tracked / width) ** 2)
        matrix = np.column_stack([value, -slope, -slope * shape, np.ones_like(value)])
        solution, *_ = np.linalg.lstsq(matrix, tracked, rcond=None)
        residue = float(np.sqrt(np.mean((tracked - matrix @ solution) ** 2)))
        if best is None or residue < best[0]:
            best = (residue, float(width), solution)
    residue, width, (gain, lag, weak, offset) = best
    if not 0.9 < gain < 1.1:
        raise ModelError(f"the voltage across Cs follows the source with a gain of {gain:.3f}, not 1")
    lag, weak = lag / gain, weak / gain
    if residue > LSB:
        raise ModelError(f"the lag fit leaves {residue * 1e3:.2f} mV rms")
    if not (0 <= lag < 3e-9 and 0 <= lag + weak < 3e-9):
        raise ModelError(f"lag {lag * 1e9:.2f} ns and weak-zone lag {weak * 1e9:.2f} ns leave 0 to 3 ns")
    return {"lag": float(lag), "weak": float(weak), "width": width, "gain": float(gain),
            "offset": float(offset), "residue": residue}
