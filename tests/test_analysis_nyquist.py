import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import analysis  # noqa: E402


def test_spur_at_nyquist_counts_once():
    # A tone at fs/2 lands whole in rfft's last bin, where every other tone is split in two.
    # Sampled on its peaks it has the mean square of its amplitude, so this one is 50 dB
    # below the unit sine's 0.5.
    points, cycles = 8192, 4093
    index = np.arange(points)
    signal = np.sin(2 * np.pi * cycles * index / points + 0.3)
    spur = math.sqrt(0.5) * 10 ** (-50 / 20) * np.cos(np.pi * index)
    assert analysis.sfdr_db(signal + spur, cycles) == pytest.approx(50, abs=0.05)
    assert analysis.sndr_db(signal + spur, cycles) == pytest.approx(50, abs=0.05)


def test_spur_below_nyquist_for_comparison():
    points, cycles = 8192, 4093
    index = np.arange(points)
    signal = np.sin(2 * np.pi * cycles * index / points + 0.3)
    spur = 10 ** (-50 / 20) * np.sin(2 * np.pi * 4090 * index / points)
    assert analysis.sfdr_db(signal + spur, cycles) == pytest.approx(50, abs=0.05)
    assert math.isfinite(analysis.sndr_db(signal + spur, cycles))
