import numpy as np


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def square(time, period, delay, vdd, high_first=False):
    """A clock of the given period whose rising edge is at delay + k * period."""
    phase = np.mod(time - delay, period) / period
    high = phase < 0.5
    return np.where(high != high_first, vdd, 0.0) if high_first else np.where(high, vdd, 0.0)


def code_bits(code, names):
    """Columns of the output bits of a code record, named most significant first."""
    code = np.asarray(code).astype(int)
    width = len(names)
    return {name: ((code >> (width - 1 - index)) & 1).astype(float) for index, name in enumerate(names)}
