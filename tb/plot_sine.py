import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, picture):
    found = sorted(Path(folder).rglob("codes.csv"))
    if len(found) != 1:
        sys.exit(f"error: expected one codes.csv under {folder}, found {len(found)}")
    table = np.genfromtxt(found[0], delimiter=",", names=True)
    index = np.arange(table.size)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.step(index, table["ideal"], where="mid", color="0.6", label="ideal quantizer")
    axis.plot(index, table["code"], "o", markersize=3, color="C0", label="converter")
    axis.set_xlabel("sample")
    axis.set_ylabel("code")
    axis.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2, fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(picture)
    error = np.max(np.abs(table["code"] - table["ideal"]))
    print(f"codes: {' '.join(str(int(code)) for code in table['code'])}")
    print(f"largest difference from the ideal quantizer before the fit: {error:.0f} LSB; picture in {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sine.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
