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


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_offset_that_falls_with_the_common_mode_only_raises_codes(model, slope):
    # The first decision sits at the reference common mode; every later one sits lower, where a
    # positive slope lowers the threshold, so any decision it changes turns to 1 and the code rises.
    folder, binary = model
    volts = (np.arange(200, 260) + 0.3 - 512) * LSB
    ideal = run.levels(binary, ideal_parameters(folder), folder, volts)[:, 0]
    moved_file = Path(folder) / "slope.txt"
    moved_file.write_text(ideal_parameters(folder).read_text()
                          + f"comparator_offset_cm_v 0.6\ncomparator_offset_slope {slope!r}\n")
    moved = run.levels(binary, moved_file, folder, volts)[:, 0]
    changed = moved != ideal
    assert changed.any()
    assert np.all(np.sign(moved[changed] - ideal[changed]) == np.sign(slope))


def test_model_rejects_an_unknown_parameter(model):
    folder, binary = model
    bad = Path(folder) / "bad.txt"
    bad.write_text("weight_0_p 0.25\nnokit_size 3\n")
    with pytest.raises(run.ModelError):
        run.levels(binary, bad, folder, [0.0])


# Probe schedules

def test_quiet_time_is_the_shortest_gap_from_an_edge():
    edges = [90.0, 110.0, 115.0, 135.0]
    assert characterise.quiet_before(edges, [(114.5, None), (121.3, 115.0)]) == pytest.approx(4.5)
    assert characterise.quiet_before(edges, [(145.0, None), (120.0, None)]) == pytest.approx(5.0)
    assert characterise.quiet_before(edges, [(120.0, None), (145.0, None)]) == pytest.approx(5.0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.quiet_before(edges, [(80.0, None)])


def test_weight_readings_come_long_after_every_edge():
    moved, sampling, readings = characterise.weight_schedule()
    assert len(readings) == 3 * len(characterise.CONTROLS)
    assert characterise.quiet_before(sorted(moved + sampling), readings) >= 30.0


def test_switch_readings_come_long_after_every_bottom_plate_edge():
    moved, readings = characterise.switch_schedule()
    assert len(moved) == 4 * len(characterise.LEVELS)
    assert characterise.quiet_before(moved, readings) >= 30.0


def test_the_pitch_that_read_4_5_ns_after_a_return_edge_is_caught(monkeypatch):
    monkeypatch.setattr(characterise, "WEIGHT_FIRST", 90.0)
    monkeypatch.setattr(characterise, "WEIGHT_PITCH", 25.0)
    moved, _, readings = characterise.weight_schedule()
    assert characterise.quiet_before(moved, readings) == pytest.approx(4.5)
    windows = dict(characterise.WINDOWS)
    windows["second"] = (35.0, windows["second"][1])
    monkeypatch.setattr(characterise, "WINDOWS", windows)
    moved, readings = characterise.switch_schedule()
    assert characterise.quiet_before(moved, readings) == pytest.approx(4.5)


def test_no_test_current_flows_in_a_pedestal_slot():
    points = characterise.test_current_points()
    for k in range(len(characterise.LEVELS)):
        start = characterise.hold_edge(k) - characterise.PEDESTAL_TRACK
        end = characterise.hold_edge(k) + characterise.PEDESTAL_SLOT - characterise.PEDESTAL_TRACK
        levels = [value for time, value in points if start - 1.0 <= time <= end]
        current = [value for time, value in points if time < start][-1]
        assert current == 0.0 and not any(levels)


# Switch fits

def switch_values(error=0.0, pedestal=1e-3):
    values = {}
    for side in characterise.SIDES:
        for k, level in enumerate(characterise.LEVELS):
            values[f"settled_{k}_{side}_in"] = level
            values[f"settled_{k}_{side}"] = level + error
            values[f"ron_before_{k}_{side}_in"] = level
            values[f"ron_before_{k}_{side}"] = level
            values[f"ron_during_{k}_{side}_in"] = level
            values[f"ron_during_{k}_{side}"] = level + 40 * characterise.TEST_CURRENT
            values[f"pedestal_{k}_{side}"] = level + pedestal
    return values


def test_switch_fit_reads_ron_and_pedestal():
    found = characterise.fit_switch(switch_values(pedestal=-2e-3), "n")
    assert found["ron_3_n"] == pytest.approx(40.0)
    assert found["pedestal_6_n"] == pytest.approx(-2e-3)


@pytest.mark.parametrize("error", [60e-6, -60e-6])
def test_a_plate_off_its_input_at_the_hold_edge_fails(error):
    with pytest.raises(characterise.CharacterisationError, match="uV from its input"):
        characterise.fit_switch(switch_values(error), "p")
    characterise.fit_switch(switch_values(error * 40 / 60), "p")


def test_a_2_kohm_switch_gives_no_pedestal(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    netlist = Path(__file__).resolve().parent / "cases/synthetic_frontend.sp"
    deck = characterise.switch_deck(header, netlist, characterise.kit_include(netlist, "unused"), 1.2, 1.2)
    values = characterise.read_measures(characterise.run_ngspice(deck, "switches", tmp_path), characterise.switch_measure_names())
    for side in characterise.SIDES:
        found = characterise.fit_switch(values, side)
        for k in range(len(characterise.LEVELS)):
            assert found[f"pedestal_{k}_{side}"] == pytest.approx(0.0, abs=0.1e-3)
            assert found[f"ron_{k}_{side}"] == pytest.approx(2000.0, rel=0.01)


# First-decision threshold

def test_threshold_lies_between_the_decisions_that_differ():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    found, bracket = characterise.threshold(levels, [0, 0, 0, 1, 1])
    assert found == pytest.approx(0.5e-3)
    assert bracket == (0.0, 1e-3)
    assert characterise.threshold(levels, [0, 1, 1, 1, 1])[0] == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("found", [[1, 1, 1, 0, 0], [0, 0, 0, 0, 0], [0, 1, 0, 1, 1]])
def test_decisions_that_do_not_turn_once_fail(found):
    with pytest.raises(characterise.CharacterisationError):
        characterise.threshold([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], found)


def test_a_decision_between_the_rails_fails():
    assert characterise.decisions({"decision_0": 0.01, "decision_1": 1.19}, 2, 1.2) == [0, 1]
    with pytest.raises(characterise.CharacterisationError, match="between the rails"):
        characterise.decisions({"decision_0": 0.01, "decision_1": 0.6}, 2, 1.2)


def test_fine_levels_split_the_bracket():
    levels = characterise.fine_levels((1e-3, 5e-3))
    assert len(levels) == characterise.FINE_POINTS + 2
    assert levels[0] == 1e-3 and levels[-1] == 5e-3
    assert levels[1] == pytest.approx(1e-3 + 0.5 * 4e-3 / characterise.FINE_POINTS)
    assert levels[-2] == pytest.approx(5e-3 - 0.5 * 4e-3 / characterise.FINE_POINTS)
    assert levels == sorted(levels)


def test_no_trial_sits_at_zero():
    assert min(abs(level) for level in characterise.COARSE_LEVELS) == pytest.approx(characterise.COARSE_STEP / 2)
    bracket = characterise.threshold(characterise.COARSE_LEVELS, [int(level > 0) for level in characterise.COARSE_LEVELS])[1]
    assert 0.0 not in characterise.fine_levels(bracket)


def test_fine_threshold_takes_the_end_that_decided_otherwise():
    levels = [0.0, 1e-3, 2e-3, 3e-3]
    assert characterise.fine_threshold(levels, [0, 0, 1, 1]) == pytest.approx(1.5e-3)
    assert characterise.fine_threshold(levels, [1, 1, 1, 1]) == 0.0
    assert characterise.fine_threshold(levels, [0, 0, 0, 0]) == 3e-3
    with pytest.raises(characterise.CharacterisationError):
        characterise.fine_threshold(levels, [0, 1, 0, 1])


@pytest.mark.parametrize("offset, runs", [(-11.5e-3, ["coarse", "fine"]), (9.3e-3, ["coarse", "fine"]),
                                          (-20.7e-3, ["coarse", "wide", "fine"]), (25.1e-3, ["coarse", "wide", "fine"])])
def test_threshold_search_runs_wide_only_outside_the_coarse_range(offset, runs):
    called = []

    def decide(levels, stage):
        called.append(stage)
        return [int(level > offset) for level in levels]

    step = characterise.COARSE_STEP / characterise.FINE_POINTS
    assert characterise.search_threshold(decide) == pytest.approx(offset, abs=step / 2 + 1e-9)
    assert called == runs


def test_threshold_search_fails_beyond_the_wide_range():
    with pytest.raises(characterise.CharacterisationError, match="bracket"):
        characterise.search_threshold(lambda levels, stage: [int(level > 40e-3) for level in levels])


def test_the_first_trial_is_the_unused_prime():
    _, _, plus, minus = characterise.trial_points([1e-3, 2e-3], 1.2)
    assert [round(p - m, 6) for (_, p), (_, m) in zip(plus[1:], minus[1:])] == [characterise.PRIME, 1e-3, 2e-3]
    assert characterise.PRIME < characterise.WIDE_LEVELS[0] < characterise.COARSE_LEVELS[0]


@pytest.mark.parametrize("plus, minus", [(1e-3, 0.0), (0.0, 1e-3)])
def test_model_offset_adds_the_pedestals_difference(plus, minus):
    params = {f"pedestal_{k}_{side}": value for k in range(len(characterise.LEVELS)) for side, value in (("p", plus), ("n", minus))}
    assert characterise.model_offset(2e-3, params) == pytest.approx(2e-3 + plus - minus)


# Split halves

def split_values(drift=0.0, bit=None, error=0.0):
    """Weight-run readings of a mid-scale array whose plates both drift by drift while a step settles."""
    values = {}
    for control in characterise.CONTROLS:
        for side in characterise.SIDES:
            values[f"weight_before_{control}_{side}"] = characterise.CENTER
            values[f"weight_after_{control}_{side}"] = characterise.CENTER + drift
        for side, group, sign in characterise.moves(control):
            step = 1.2 * int(group.rstrip("ab")) / 512
            if control == bit:
                step *= 1 + error
            values[f"weight_after_{control}_{side}"] += sign * step
    return values


def test_a_drift_common_to_both_plates_leaves_the_halves_alike():
    assert characterise.differential_split_difference(split_values(drift=60e-6)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bit, error", [("dp7", 2e-3), ("dn7", 2e-3), ("dp8", -2e-3)])
def test_halves_that_differ_are_seen_in_either_order(bit, error):
    found = characterise.differential_split_difference(split_values(bit=bit, error=error))
    assert found == pytest.approx(2e-3, rel=0.01)


def test_the_ideal_precharge_is_open_while_the_real_switch_alone_holds_the_plate():
    points = characterise.precharge_points(1.2)

    def closed(time):
        return [value for at, value in points if at <= time][-1] > 0.6

    for k in range(len(characterise.LEVELS)):
        hold = characterise.hold_edge(k)
        assert closed(hold - characterise.PEDESTAL_TRACK + 1.0)
        assert not closed(hold - characterise.PRECHARGE_LEAD + 0.2)
        assert not closed(characterise.ron_slot(k) + characterise.RON_DURING)
    for name, time in characterise.switch_probes().items():
        if not name.startswith("settled_"):
            assert not closed(time), name
    assert characterise.PRECHARGE_LEAD >= 4 * characterise.TRIAL_TRACK


# Reuse of a characterisation

BUFFER = """.subckt {name} X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w={width} l=130.00n
XP0 X A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
{ends}
"""


def cells_netlist(shifter_width="1u", ends_names=True):
    """A stand-in netlist of the converter's cells, the level shifter reached only through the drivers."""
    text = "* The cells of a bench\n"
    for cell in characterise.CELLS:
        text += f".subckt {cell} A B\n"
        if cell == "jorsa_drivers":
            text += "xshift A B\n+ jorsa_level_shifter\n"
        text += f"r1 A B 1k\n.ends{' ' + cell if ends_names else ''}\n"
    text += f".subckt jorsa_level_shifter A B\nm1 A B 0 0 sg13_lv_nmos w={shifter_width} l=0.13u\n.ends\n"
    for name in characterise.KIT_CELLS:
        text += BUFFER.format(name=name, width="740n", ends=f".ends{' ' + name if ends_names else ''}")
    return text


def test_copies_of_a_cell_that_differ_in_comments_and_ends_share_a_key(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(cells_netlist())
    second.write_text("* another bench's copy\n" + cells_netlist(ends_names=False))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n")
    corner = (1.2, 1.2, 25.0)
    assert characterise.reuse_key(header, first, None, corner) == characterise.reuse_key(header, second, None, corner)


@pytest.mark.parametrize("change", ["shifter", "corner", "header"])
def test_a_changed_cell_corner_or_header_changes_the_key(tmp_path, change):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(cells_netlist())
    header.write_text(".lib models.lib mos_tt\n")
    key = characterise.reuse_key(header, netlist, None, (1.2, 1.2, 25.0))
    corner = (1.2, 1.2, 25.0)
    if change == "shifter":
        netlist.write_text(cells_netlist(shifter_width="2u"))
    elif change == "corner":
        corner = (1.32, 1.2, 85.0)
    else:
        header.write_text(".lib models.lib mos_tt_mismatch\n")
    assert characterise.reuse_key(header, netlist, None, corner) != key


def test_a_cell_in_neither_the_netlist_nor_the_kit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_netlist())
    assert "jorsa_level_shifter" in "".join(characterise.used_cells(netlist, None))
    netlist.write_text(cells_netlist().replace(".subckt jorsa_comparator", ".subckt jorsa_other"))
    with pytest.raises(characterise.CharacterisationError, match="jorsa_comparator"):
        characterise.used_cells(netlist, None)


def reuse_run(tmp_path, monkeypatch, calls, corner="1.2", fail=False):
    """characterise.py's main on the stand-in cells, with the block runs replaced by a counter."""
    kit = tmp_path / "pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    kit.parent.mkdir(parents=True, exist_ok=True)
    kit.write_text("".join(BUFFER.format(name=name, width="740n", ends=".ends") for name in characterise.KIT_CELLS))
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(cells_netlist().split(".subckt sg13g2_buf_1")[0])
    header.write_text(".lib models.lib mos_tt\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "PDK_ROOT": tmp_path / "pdk",
                        "SIGNOFF_VDD": corner, "SIGNOFF_VREF": "1.2", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, str(value))

    def counted(folder, *_):
        calls.append(folder)
        if fail:
            raise characterise.CharacterisationError("a block run failed")
        return {"comparator_offset_v": 1e-3 * len(calls)}, f"fit_offset_mv = {len(calls)}\n"

    monkeypatch.setattr(characterise, "characterise", counted)
    folder = tmp_path / f"run{len(list(tmp_path.glob('run*')))}"
    folder.mkdir()
    monkeypatch.setattr(sys, "argv", ["characterise.py", str(folder / "parameters.txt"), "--folder", str(folder),
                                      "--reuse", str(tmp_path / "reuse")])
    characterise.main()
    return (folder / "parameters.txt").read_text()


def test_a_second_bench_on_the_same_cells_and_corner_reuses_the_parameters(tmp_path, monkeypatch, capsys):
    calls = []
    first = reuse_run(tmp_path, monkeypatch, calls)
    second = reuse_run(tmp_path, monkeypatch, calls)
    assert len(calls) == 1
    assert first == second == "comparator_offset_v 0.001\n"
    printed = capsys.readouterr().out
    assert printed.count("fit_offset_mv = 1") == 2 and "characterisation reused from" in printed
    reuse_run(tmp_path, monkeypatch, calls, corner="1.32")
    assert len(calls) == 2


def test_a_failed_characterisation_is_not_kept_for_reuse(tmp_path, monkeypatch):
    calls = []
    with pytest.raises(SystemExit, match="a block run failed"):
        reuse_run(tmp_path, monkeypatch, calls, fail=True)
    assert not [path for path in (tmp_path / "reuse").iterdir() if path.is_dir()]
    reuse_run(tmp_path, monkeypatch, calls)
    assert len(calls) == 2
