import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import characterise
import measure

RATE_MHZ = 40.0


def spectrum_dbfs(codes):
    """Spectrum of a coherent record against a full-scale sine, in dBFS, DC left out."""
    codes = np.asarray(codes, dtype=float)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) / codes.size * 2
    amplitude[-1] /= 2 if codes.size % 2 == 0 else 1
    return 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / (measure.CODES / 2))


def dnl_curve(codes):
    """DNL of every inner code of a full-scale ramp, from its histogram."""
    measure.dnl_lsb(codes)
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=measure.CODES)[1:-1].astype(float)
    return np.arange(1, measure.CODES - 1), hits / hits.mean() - 1


def main(folder, spectrum_picture, dnl_picture):
    folder = Path(folder)
    sine = np.loadtxt(folder / "model_sine.txt", dtype=int, ndmin=1)
    ramp = np.loadtxt(folder / "model_ramp.txt", dtype=int, ndmin=1)
    sndr = measure.sndr_db(sine, characterise.SINE_CYCLES)

    # SPECTRUM
    levels = spectrum_dbfs(sine)
    frequency = np.arange(1, levels.size + 1) * RATE_MHZ / sine.size
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.plot(frequency, levels, linewidth=0.6, color="C0")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_xlim(0, RATE_MHZ / 2)
    axis.set_ylim(-120, 5)
    axis.set_title(f"model, {sine.size} samples, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(spectrum_picture)

    # DNL
    codes, dnl = dnl_curve(ramp)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.step(codes, dnl, where="mid", linewidth=0.8, color="C0")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_xlim(0, measure.CODES - 1)
    axis.set_title(f"model, {ramp.size}-sample ramp, largest {np.max(np.abs(dnl)):.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(dnl_picture)
    print(f"sndr_db {sndr:.2f}, dnl_lsb {np.max(np.abs(dnl)):.3f}; pictures in {spectrum_picture} and {dnl_picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py MODEL_RUN_FOLDER SPECTRUM_PICTURE DNL_PICTURE")
    main(*sys.argv[1:])
