import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import analysis  # noqa: E402
import characterise  # noqa: E402
import run  # noqa: E402

LSB = 2.4 / 1024


def quantise(volts):
    return np.clip(np.floor(np.asarray(volts) / LSB) + 512, 0, 1023).astype(int)


def coherent_sine(points, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


# Spectral figures

def test_sndr_of_an_ideal_quantiser():
    codes = quantise(coherent_sine(8192, 821, 1.2 * 10 ** (-1 / 20)))
    assert analysis.sndr_db(codes, 821) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.4)


def test_sndr_follows_added_noise():
    generator = np.random.default_rng(7)
    volts = coherent_sine(8192, 821, 1.0) + generator.normal(0, 4 * LSB, 8192)
    expected = 10 * math.log10((1.0 / LSB) ** 2 / 2 / (16 + 1 / 12))
    assert analysis.sndr_db(quantise(volts), 821) == pytest.approx(expected, abs=0.5)


def test_sfdr_finds_a_planted_harmonic():
    volts = coherent_sine(8192, 821, 1.0) + 1.0 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * 821 * np.arange(8192) / 8192)
    assert analysis.sfdr_db(volts / LSB, 821) == pytest.approx(50, abs=0.1)


def test_spectrum_rejects_a_record_that_is_not_coherent():
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db(np.zeros(8192), 820)
    with pytest.raises(analysis.AnalysisError):
        analysis.sndr_db(np.zeros(8), 3)


# Histogram

def histogram_codes(offsets=None):
    volts = coherent_sine(65536, 8191, 1.2 * 1.03)
    if offsets:
        edges = (np.arange(1, 1024) - 512) * LSB
        for code, shift in offsets.items():
            edges[code - 1] += shift * LSB
        return np.searchsorted(edges, volts, side="right")
    return quantise(volts)


def test_ideal_histogram_has_flat_linearity():
    dnl, inl = analysis.linearity(histogram_codes())
    assert abs(dnl).max() < 0.06
    assert abs(inl).max() < 0.06


@pytest.mark.parametrize("code, shift", [(300, 0.5), (700, -0.5)])
def test_a_moved_transition_shows_at_its_codes(code, shift):
    dnl, inl = analysis.linearity(histogram_codes({code: shift}))
    widened, narrowed = (code - 1, code) if shift > 0 else (code, code - 1)
    # dnl[k] belongs to code k + 1
    assert dnl[widened - 1] == pytest.approx(abs(shift), abs=0.08)
    assert dnl[narrowed - 1] == pytest.approx(-abs(shift), abs=0.08)
    assert int(np.argmax(abs(dnl))) + 1 in (code - 1, code)
    assert int(np.argmax(abs(inl))) == code - 1


def test_histogram_with_a_missing_code_fails():
    codes = histogram_codes()
    codes[codes == 600] = 601
    with pytest.raises(analysis.AnalysisError, match="600"):
        analysis.linearity(codes)


def test_histogram_that_misses_an_end_fails():
    with pytest.raises(analysis.AnalysisError):
        analysis.linearity(quantise(coherent_sine(65536, 8191, 1.0)))


# Characterisation fits

def test_capacitance_fit_recovers_a_known_curve():
    slope, curve, weights = -0.02, 0.01, {"128a": 0.245, "128b": 0.2455}
    steps = []
    for before in (0.4, 0.6, 0.9, 1.1):
        for group, sign in (("128a", -1), ("128b", 1)):
            target = characterise.charge(before - 0.6, slope, curve) + weights[group] * sign * 1.2
            after = before
            for _ in range(30):
                after -= (characterise.charge(after - 0.6, slope, curve) - target) / (1 + slope * (after - 0.6) + curve * (after - 0.6) ** 2)
            steps.append((group, before, after, sign * 1.2))
    found, fitted_slope, fitted_curve, residual = characterise.fit_capacitance(steps)
    assert fitted_slope == pytest.approx(slope, abs=1e-6)
    assert fitted_curve == pytest.approx(curve, abs=1e-6)
    assert found["128b"] == pytest.approx(0.2455, rel=1e-6)
    assert residual < 1e-9


def test_capacitance_fit_needs_moving_steps():
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_capacitance([("128a", 0.6, 0.6, -1.2)] * 6)


def test_leak_fit_recovers_a_decade_slope():
    lows = [0.0, 0.15, 0.3]
    current, decade = characterise.fit_leak(lows, [2e-9 * 10 ** (-low / 0.1) for low in lows])
    assert current == pytest.approx(2e-9, rel=1e-6)
    assert decade == pytest.approx(0.1, rel=1e-6)


def test_controls_move_the_groups_that_the_drivers_wire():
    assert characterise.moves("dp8") == [("p", "128a", -1), ("n", "128b", 1)]
    assert characterise.moves("dn6") == [("n", "32a", -1), ("p", "32b", 1)]
    assert characterise.moves("dp4") == [("p", "16", -1)]
    assert characterise.moves("dn0") == [("n", "1", -1)]


def test_missing_or_garbled_measures_fail():
    with pytest.raises(characterise.CharacterisationError, match="pedestal_3_p"):
        characterise.read_measures("ron_0_p = 1.0\n", ["ron_0_p", "pedestal_3_p"])
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_measures("ron_0_p = 1.0.0e\n", ["ron_0_p"])


# The model's arithmetic, Verilated


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("model")
    return folder, run.build(folder)


def ideal_parameters(folder, group=None, units=None):
    """The parameter file of an ideal converter, with one group's size changed on the P side."""
    sizes = [128, 128, 64, 64, 32, 32, 32, 16, 8, 4, 2, 1]
    lines = [f"weight_{g}_{side} {size / 512!r}" for g, size in enumerate(sizes) for side in "pn"]
    if group is not None:
        lines.append(f"weight_{group}_p {units / 512!r}")
    path = Path(folder) / f"parameters_{group}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_model_gives_ideal_codes(model):
    folder, binary = model
    volts = [(code + 0.5 - 512) * LSB for code in (0, 1, 255, 256, 511, 512, 513, 767, 768, 1022, 1023)]
    codes = run.levels(binary, ideal_parameters(folder), folder, volts)[:, 0]
    assert list(codes) == [0, 1, 255, 256, 511, 512, 513, 767, 768, 1022, 1023]


def test_one_more_unit_in_a_group_moves_the_dnl_at_its_bit(model):
    folder, binary = model
    steps = np.arange(448 * 8, 576 * 8) / 8 + 1 / 16
    volts = (steps - 512) * LSB
    codes = run.levels(binary, ideal_parameters(folder, group=7, units=17), folder, volts)[:, 0]
    assert np.all(np.diff(codes) >= 0)
    found = sorted(set(codes))[1:-1]
    widths = np.array([np.count_nonzero(codes == code) / 8 for code in found])
    dnl = widths - 1

    # The 16-unit group moves on the decision of bit 5, so its extra unit widens the
    # codes where bit 5 turns on above a zero remainder (480 and 544 here).
    worst = [code for code, value in zip(found, dnl) if abs(value) > 0.5]
    assert worst == [480, 544]
    assert dnl[found.index(480)] == pytest.approx(1, abs=0.2)
    assert all(abs(value) < 0.2 for code, value in zip(found, dnl) if code not in worst)


def test_model_rejects_an_unknown_parameter(model):
    folder, binary = model
    bad = Path(folder) / "bad.txt"
    bad.write_text("weight_0_p 0.25\nnokit_size 3\n")
    with pytest.raises(run.ModelError):
        run.levels(binary, bad, folder, [0.0])
