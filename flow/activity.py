import numpy as np

REFERENCE = 0.5                        # V, differential full scale is +-REFERENCE
STAGES = 6
FLASH_THRESHOLDS = (-0.25, 0.0, 0.25)  # V, flash[0] to flash[2]

# SINE
# The record of the sine bench: 3 cycles in 32 samples at -1 dBFS, with the
# source's 20 degree start phase.
SAMPLES = 32
CYCLES = 3
AMPLITUDE = REFERENCE * 10 ** (-1 / 20)
PHASE_DEG = 20.0


def sine(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE, phase_deg=PHASE_DEG):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + np.radians(phase_deg))


def decisions(vin):
    """Comparator outputs of the ideal converter, a boolean array per input bit, one entry per sample."""
    residue = np.asarray(vin, dtype=float)
    bits = {}
    for stage in range(STAGES):
        hi = residue > REFERENCE / 4
        lo = residue > -REFERENCE / 4
        bits[f"hi[{stage}]"] = hi
        bits[f"lo[{stage}]"] = lo
        residue = 2 * residue - (hi.astype(int) + lo.astype(int) - 1) * REFERENCE
    for index, threshold in enumerate(FLASH_THRESHOLDS):
        bits[f"flash[{index}]"] = residue > threshold
    return bits


def code(bits):
    """Output code that the alignment logic forms from one set of decisions."""
    total = sum(bits[f"flash[{index}]"].astype(int) for index in range(len(FLASH_THRESHOLDS)))
    for stage in range(STAGES):
        total = total + ((bits[f"hi[{stage}]"].astype(int) + bits[f"lo[{stage}]"].astype(int)) << (STAGES - stage))
    return total


def activities(bits):
    """(transitions per clock cycle, share of time high) of each input over the periodic record.

    A comparator's SR latch holds its decision until the next one, so an input
    changes at most once a cycle. The record repeats, so the step from the last
    sample to the first counts too.
    """
    table = {}
    for name, values in bits.items():
        values = np.asarray(values, dtype=bool)
        toggles = np.count_nonzero(values != np.roll(values, 1)) / values.size
        table[name] = (float(toggles), float(values.mean()))
    return table


def tcl(table):
    lines = ["# Written by flow/activity.py: input activity of the ideal converter on the sine record.",
             "set input_activity {"]
    lines += [f"  {{{name}}} {{{toggles:.6f} {duty:.6f}}}" for name, (toggles, duty) in table.items()]
    lines.append("}")
    return "\n".join(lines) + "\n"

