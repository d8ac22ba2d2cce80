import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import plot  # noqa: E402
from measure import ModelError  # noqa: E402

SAMPLES = 1024


def sine_codes(amplitude, cycles=31):
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES
    return np.round(127.5 + amplitude * np.sin(phase)).astype(int)


@pytest.mark.parametrize("amplitude, level", [(127.5, 0.0), (63.75, -6.02)])
def test_tone_level_in_dbfs(amplitude, level):
    levels = plot.spectrum_dbfs(sine_codes(amplitude))
    assert np.argmax(levels) == 30
    assert levels[30] == pytest.approx(level, abs=0.1)


def test_dnl_curve_of_a_wide_code():
    ramp = np.repeat(np.arange(256), 32)
    ramp = np.concatenate([ramp, np.full(32, 100)])
    codes, dnl = plot.dnl_curve(ramp)
    assert codes[0] == 1 and codes[-1] == 254
    assert dnl[99] == pytest.approx(2 * 254 / (254 + 1) - 1, rel=1e-6)
    assert np.argmax(dnl) == 99


def test_missing_records_fail(tmp_path):
    with pytest.raises(OSError):
        plot.main(tmp_path, tmp_path / "spectrum.png", tmp_path / "dnl.png")
    (tmp_path / "model_sine.txt").write_text("1\n2\n")
    (tmp_path / "model_ramp.txt").write_text("1\n2\n")
    with pytest.raises(ModelError):
        plot.main(tmp_path, tmp_path / "spectrum.png", tmp_path / "dnl.png")
