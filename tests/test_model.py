import math
import os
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

def test_plate_capacitance_fit_recovers_a_known_curve():
    total, slope, curve = 3.5e-12, -7e-4, 2.5e-4
    caps = [total * (1 + slope * (level - 0.6) + curve * (level - 0.6) ** 2) for level in characterise.LEVELS]
    found, fitted_slope, fitted_curve, residual = characterise.fit_plate_capacitance(characterise.LEVELS, caps)
    assert found == pytest.approx(total, rel=1e-9)
    assert fitted_slope == pytest.approx(slope, abs=1e-9)
    assert fitted_curve == pytest.approx(curve, abs=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize("caps", [[3.5e-12] * 6 + [0.0], [3.5e-12] * 6 + [math.nan], [3.5e-12] * 3])
def test_plate_capacitance_fit_needs_every_level_positive(caps):
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_plate_capacitance(characterise.LEVELS[:len(caps)], caps)


def settle(before, weight, step, slope, curve):
    """The plate level after a group of the given weight steps, by charge conservation on the curve."""
    target = characterise.charge(before - 0.6, slope, curve) + weight * step
    after = before
    for _ in range(30):
        x = after - 0.6
        after -= (characterise.charge(x, slope, curve) - target) / (1 + slope * x + curve * x ** 2)
    return after


@pytest.mark.parametrize("before, step", [(0.6, -1.2), (0.6, 1.2), (0.3, 1.2), (0.9, -1.2)])
def test_a_weight_is_read_through_the_plate_curve(before, step):
    slope, curve = -0.02, 0.01
    after = settle(before, 0.2445, step, slope, curve)
    assert characterise.group_weight(before, after, step, slope, curve) == pytest.approx(0.2445, rel=1e-9)
    assert abs(characterise.group_weight(before, after, step, 0.0, 0.0) / 0.2445 - 1) > 1e-4


def test_leak_fit_recovers_a_decade_slope():
    lows = [0.0, 0.15, 0.3]
    current, decade = characterise.fit_leak(lows, [2e-9 * 10 ** (-low / 0.1) for low in lows])
    assert current == pytest.approx(2e-9, rel=1e-6)
    assert decade == pytest.approx(0.1, rel=1e-6)


def test_controls_move_the_groups_that_the_drivers_wire():
    assert characterise.moves("dp8") == [("p", "128a", -1), ("n", "128b", 1)]
    assert characterise.moves("dn6") == [("n", "32a", -1), ("p", "32b", 1)]
    assert characterise.moves("dp5") == [("p", "32", -1)]
    assert characterise.moves("dp4") == [("n", "16", 1)]
    assert characterise.moves("dn1") == [("n", "2", -1)]
    assert characterise.moves("dn0") == [("p", "1", 1)]


def test_missing_garbled_or_infinite_measures_fail():
    with pytest.raises(characterise.CharacterisationError, match="pedestal_3_p"):
        characterise.read_measures("ramp_late_0_p = 1.0\n", ["ramp_late_0_p", "pedestal_3_p"])
    with pytest.raises(characterise.CharacterisationError, match="garbled"):
        characterise.read_measures("ramp_late_0_p = 1.0.0e\n", ["ramp_late_0_p"])
    with pytest.raises(characterise.CharacterisationError, match="not a number"):
        characterise.read_measures("ramp_late_0_p = nan\n", ["ramp_late_0_p"])


def test_the_fixture_restates_the_corner_after_its_own_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -40\n.param vdd=1.08\n.param vref=1.2\n.param dvdd=1.08\n")
    lines = characterise.converter_fixture("title", header, tmp_path / "cells.spice", None, {}, [])
    fixture = next(k for k, line in enumerate(lines) if line.endswith("benches/converter.inc"))
    assert lines[fixture + 1:fixture + 4] == [".param vdd=1.08", ".param vref=1.2", ".param dvdd=1.08"]
    header.write_text(".param vdd=1.08\n.param vref=1.2\n")
    with pytest.raises(characterise.CharacterisationError, match="dvdd"):
        characterise.converter_fixture("title", header, tmp_path / "cells.spice", None, {}, [])


def test_the_logic_outputs_swing_to_dvdd():
    assert max(value for _, value in characterise.control_points("dp3", 1.08)) == 1.08
    assert max(value for _, value in characterise.sample_points(1.32)) == 1.32
    assert max(value for _, value in characterise.clock_points(1.32)) == 1.32


# Schedule of the transient run

def level_at(points, time):
    """The level of a stepped source at a time, from the (time, new level) pairs that the decks turn into 100 ps edges."""
    return [value for at, value in points if at <= time][-1]


def test_quiet_time_is_the_shortest_gap_from_an_edge():
    edges = [90.0, 110.0, 115.0, 135.0]
    assert characterise.quiet_before(edges, [(114.5, None), (121.3, 115.0)]) == pytest.approx(4.5)
    assert characterise.quiet_before(edges, [(145.0, None), (120.0, None)]) == pytest.approx(5.0)
    assert characterise.quiet_before(edges, [(120.0, None), (145.0, None)]) == pytest.approx(5.0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.quiet_before(edges, [(80.0, None)])


def test_held_plate_readings_come_long_after_every_edge():
    moved, sampling, readings = characterise.schedule()
    assert len(moved) == 2 * len(characterise.CONTROLS)
    assert len(readings) == 2 * len(characterise.LEVELS) + 3 * len(characterise.CONTROLS)
    assert characterise.quiet_before(sorted(moved + sampling), readings) >= 30.0


def test_a_pitch_that_reads_4_5_ns_after_a_return_edge_is_caught(monkeypatch):
    monkeypatch.setattr(characterise, "WEIGHT_PITCH", 25.0)
    moved, _, readings = characterise.schedule()
    assert characterise.quiet_before(moved, readings) == pytest.approx(4.5)


def test_each_step_returns_before_the_next_one():
    for control, following in zip(characterise.CONTROLS, characterise.CONTROLS[1:]):
        points = characterise.control_points(control, 1.2)
        assert level_at(points, characterise.weight_step(control) + characterise.SETTLED) == 1.2
        assert level_at(points, characterise.weight_step(following) - characterise.QUIET) == 0.0


def test_the_input_stays_at_its_level_from_the_precharge_past_the_pedestal_reading():
    points = characterise.input_points()
    for k, level in enumerate(characterise.LEVELS):
        for time in np.linspace(characterise.track_start(k) + 0.2, characterise.hold_edge(k) + characterise.PEDESTAL_AT + 1, 50):
            assert level_at(points, time) == level
        assert level_at(points, characterise.slot_start(k) + 1.0) == level


def test_no_test_current_flows_in_a_pedestal_slot():
    points = characterise.test_current_points()
    for k in range(len(characterise.LEVELS)):
        start, end = characterise.track_start(k) - 1.0, characterise.hold_edge(k) + characterise.RECHARGE
        assert level_at(points, start) == 0.0 and not [value for time, value in points if start <= time <= end]
    for k in characterise.RON_LEVELS:
        assert characterise.ron_slot(k) + characterise.CURRENT_TO < characterise.ron_slot(k) + characterise.RON_TRACK
        assert characterise.ron_slot(k) + characterise.RON_TRACK + characterise.RECHARGE == characterise.track_start(k)
        assert level_at(points, characterise.ron_slot(k) + characterise.RON_DURING) == characterise.TEST_CURRENT
        assert level_at(points, characterise.ron_slot(k) + characterise.RON_BEFORE) == 0.0


def closed(points, time):
    return level_at(points, time) > 0.6


def test_the_ideal_precharge_is_open_while_the_real_switch_alone_holds_the_plate():
    points = characterise.precharge_points()
    for k in range(len(characterise.LEVELS)):
        hold = characterise.hold_edge(k)
        assert closed(points, characterise.track_start(k) + 1.0)
        assert not closed(points, hold - characterise.PRECHARGE_LEAD + 0.2)
    for name, time in characterise.probes().items():
        assert not closed(points, time), name
    assert characterise.PRECHARGE_LEAD >= 4 * characterise.TRIAL_TRACK


def test_the_bench_holds_no_plate_at_a_reading_or_a_decision():
    points = characterise.hold_points()
    for name, time in characterise.probes().items():
        assert not closed(points, time), name
    assert closed(points, characterise.weight_start() + 1.0)
    clock = characterise.clock_points(1.2)
    for k in range(characterise.trials()):
        rise = characterise.trial_start(k) + characterise.TRIAL_TRACK + characterise.DECISION_FROM
        assert closed(points, characterise.trial_start(k) + 1.0)
        assert not closed(points, rise) and level_at(clock, rise + 1.0) == 1.2
        assert level_at(clock, characterise.trial_read(k)) == 0.0


def test_no_sampling_edge_falls_in_the_weight_steps():
    moved, _, _ = characterise.schedule()
    sampling = characterise.edges(characterise.sample_points(1.2))
    assert max(sampling) < min(moved) - characterise.QUIET
    assert characterise.steps_end() >= max(moved) + characterise.QUIET


# Switch fits

def switch_values(error=0.0, pedestal=1e-3, ron=(40.0, 40.0, 40.0, 40.0)):
    values = {}
    for side in characterise.SIDES:
        for k, level in enumerate(characterise.LEVELS):
            values[f"settled_{k}_{side}_in"] = level
            values[f"settled_{k}_{side}"] = level + error
            values[f"pedestal_{k}_{side}"] = level + pedestal
        for k, resistance in zip(characterise.RON_LEVELS, ron):
            level = characterise.LEVELS[k]
            values[f"ron_before_{k}_{side}_in"] = level
            values[f"ron_before_{k}_{side}"] = level
            values[f"ron_during_{k}_{side}_in"] = level + 200 * characterise.TEST_CURRENT
            values[f"ron_during_{k}_{side}"] = level + (200 + resistance) * characterise.TEST_CURRENT
    return values


def test_switch_fit_reads_ron_and_pedestal():
    found = characterise.fit_switch(switch_values(pedestal=-2e-3), "n")
    for k in range(len(characterise.LEVELS)):
        assert found[f"ron_{k}_n"] == pytest.approx(40.0)
        assert found[f"pedestal_{k}_n"] == pytest.approx(-2e-3, abs=1e-12)


def test_ron_between_the_tracks_is_the_geometric_mean():
    found = characterise.fit_switch(switch_values(ron=(30.0, 40.0, 90.0, 1000.0)), "p")
    assert [round(found[f"ron_{k}_p"], 6) for k in range(7)] == [30.0, round(1200 ** 0.5, 6), 40.0, 60.0, 90.0, 300.0, 1000.0]


def test_a_ron_that_is_not_positive_fails():
    with pytest.raises(characterise.CharacterisationError, match="ohm"):
        characterise.fit_switch(switch_values(ron=(40.0, -1.0, 40.0, 40.0)), "p")


@pytest.mark.parametrize("error", [60e-6, -60e-6])
def test_a_plate_off_its_input_at_the_hold_edge_fails(error):
    with pytest.raises(characterise.CharacterisationError, match="uV from its input"):
        characterise.fit_switch(switch_values(error), "p")
    characterise.fit_switch(switch_values(error * 40 / 60), "p")


# First-decision threshold

def bisect(offset, low_offset=None):
    """Trial levels and decisions of both searches against a comparator that turns at offset at CENTER
    and at low_offset at LOW_CENTER, as the deck runs them."""
    low_offset = offset if low_offset is None else low_offset
    low, high = characterise.SEARCH
    levels, found = [characterise.PRIME], [int(characterise.PRIME > offset)]
    for count, turn in ((characterise.BISECTIONS, offset), (characterise.LOW_BISECTIONS, low_offset)):
        if turn is low_offset and count == characterise.LOW_BISECTIONS:
            middle = (low + high) / 2
            low, high = middle - characterise.LOW_SPAN, middle + characterise.LOW_SPAN
        for _ in range(count):
            level = (low + high) / 2
            levels.append(level)
            found.append(int(level > turn))
            low, high = (low, level) if found[-1] else (level, high)
    return levels, found


@pytest.mark.parametrize("offset", [-31.7e-3, -17.2e-3, -0.2e-3, 0.0, 0.3e-3, 9.25e-3, 31.6e-3])
def test_the_search_finds_the_threshold_within_a_quarter_step(offset):
    levels, found = bisect(offset)
    step = (characterise.SEARCH[1] - characterise.SEARCH[0]) / 2 ** characterise.BISECTIONS
    assert step == pytest.approx(0.25e-3)
    assert characterise.search_threshold(levels, found)[0] == pytest.approx(offset, abs=step / 2 + 1e-9)


@pytest.mark.parametrize("shift", [-1.6e-3, -0.4e-3, 0.7e-3, 3.5e-3])
def test_the_second_search_finds_the_threshold_at_the_low_common_mode(shift):
    offset = 2.3e-3
    found_offset, found_low = characterise.search_threshold(*bisect(offset, offset + shift))
    assert found_low - found_offset == pytest.approx(shift, abs=0.25e-3 + 1e-9)


@pytest.mark.parametrize("shift", [-4.2e-3, 4.2e-3])
def test_a_low_mode_threshold_beyond_its_span_fails(shift):
    with pytest.raises(characterise.CharacterisationError, match="outside"):
        characterise.search_threshold(*bisect(1e-3, 1e-3 + shift))


@pytest.mark.parametrize("offset", [-33e-3, 32.1e-3])
def test_a_search_that_never_turns_fails(offset):
    with pytest.raises(characterise.CharacterisationError, match="outside"):
        characterise.search_threshold(*bisect(offset))


def test_a_trial_off_its_bracket_fails():
    levels, found = bisect(1e-3)
    levels[3] += 0.1e-3
    with pytest.raises(characterise.CharacterisationError, match="trial 3"):
        characterise.search_threshold(levels, found)
    with pytest.raises(characterise.CharacterisationError):
        characterise.search_threshold(levels[:-1], found[:-1])


def test_no_trial_sits_at_zero():
    reachable = {characterise.SEARCH[0] + (characterise.SEARCH[1] - characterise.SEARCH[0]) * k / 2 ** characterise.BISECTIONS
                 for k in range(1, 2 ** characterise.BISECTIONS)}
    assert min(abs(level) for level in reachable) == pytest.approx(0.125e-3)
    assert characterise.PRIME < characterise.SEARCH[0]


def test_a_decision_between_the_rails_fails():
    assert characterise.decisions({"trial_0_cmp": 0.01, "trial_1_cmp": 1.07}, 2, 1.08) == [0, 1]
    with pytest.raises(characterise.CharacterisationError, match="between the rails"):
        characterise.decisions({"trial_0_cmp": 0.01, "trial_1_cmp": 0.6}, 2, 1.2)


def test_the_deck_stops_once_ahead_of_the_search_and_after_each_trial(tmp_path):
    control = characterise.search_control(1.08)
    assert sum(line.startswith("stop when") for line in control) == characterise.trials()
    assert control.count("if trial_1_cmp > 0.54") == 1
    assert "let plus = 0.6 + level / 2" in control and "let minus = 0.6 - level / 2" in control
    assert "let plus = 0.52 + level / 2" in control and "let minus = 0.52 - level / 2" in control
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n.param vref=1.2\n.param dvdd=1.08\n")
    deck = characterise.converter_deck(header, "cells.spice", None, 1.08).splitlines()
    first = deck.index(f"stop when time > {characterise.trial_start(0) - characterise.QUIET / 2:.2f}n")
    assert deck[first + 1].startswith("tran ") and max(characterise.probes().values()) < characterise.trial_start(0)


@pytest.mark.parametrize("plus, minus", [(1e-3, 0.0), (0.0, 1e-3)])
def test_the_input_threshold_takes_away_the_pedestals_difference(plus, minus):
    params = {f"pedestal_{k}_{side}": value for k in range(len(characterise.LEVELS)) for side, value in (("p", plus), ("n", minus))}
    assert characterise.pedestal_difference(params, 2e-3) == pytest.approx(plus - minus)


# Split halves

def split_values(drift=0.0, bit=None, error=0.0):
    """Weight-run readings of a mid-scale array whose plates both drift by drift while a step settles."""
    values = {}
    for control in characterise.CONTROLS:
        for side in characterise.SIDES:
            values[f"weight_before_{control}_{side}"] = characterise.CENTER
            values[f"weight_after_{control}_{side}"] = characterise.CENTER + drift
            values[f"weight_late_{control}_{side}"] = characterise.CENTER + drift
        for side, group, sign in characterise.moves(control):
            step = 1.2 * int(group.rstrip("ab")) / 512
            if control == bit:
                step *= 1 + error
            values[f"weight_after_{control}_{side}"] += sign * step
            values[f"weight_late_{control}_{side}"] += sign * step
    return values


def test_every_group_is_weighed_from_the_one_control_that_moves_it():
    values = split_values(bit="dn6", error=1e-3)
    for side in characterise.SIDES:
        weights, late = characterise.fit_weights(values, side, 1.2, 0.0, 0.0)
        assert len(weights) == len(characterise.GROUPS)
        for k, group in enumerate(characterise.GROUPS):
            moved = 1 + 1e-3 if (side, group) in (("n", "32a"), ("p", "32b")) else 1
            assert weights[f"weight_{k}_{side}"] == pytest.approx(int(group.rstrip("ab")) / 512 * moved, rel=1e-9)


@pytest.mark.parametrize("first, last", [(0.6001, 0.5998), (0.5998, 0.6001)])
def test_the_spread_before_the_steps_is_seen_in_either_order(first, last):
    values = split_values()
    values[f"weight_before_{characterise.CONTROLS[0]}_p"] = first
    values[f"weight_before_{characterise.CONTROLS[-1]}_p"] = last
    assert characterise.before_spread(values, "p") == pytest.approx(0.3e-3)
    assert characterise.before_spread(values, "n") == 0.0


def test_a_drift_common_to_both_plates_leaves_the_halves_alike():
    assert characterise.differential_split_difference(split_values(drift=60e-6)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bit, error", [("dp7", 2e-3), ("dn7", 2e-3), ("dp8", -2e-3)])
def test_halves_that_differ_are_seen_in_either_order(bit, error):
    found = characterise.differential_split_difference(split_values(bit=bit, error=error))
    assert found == pytest.approx(2e-3, rel=0.01)


# The decks in ngspice, on synthetic blocks with a known answer

def pdk_setup(folder):
    """A typical corner's header and an ngspice start-up file that loads the kit's compiled models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
    if shutil.which("ngspice") is None or not pdk.is_dir():
        pytest.fail("ngspice or the kit's models are not installed")
    models = pdk / "models"
    header = folder / "header.spice"
    header.write_text("".join(f".lib {models}/corner{name}.lib {section}\n" for name, section in
                              (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("CAP", "cap_typ"), ("RES", "res_typ")))
                      + ".temp 25\n.param vdd=1.2\n.param vref=1.2\n.param dvdd=1.2\n")
    start = folder / "init"
    start.mkdir()
    (start / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((pdk / "osdi").glob("*.osdi"))))
    return header, start


def test_synthetic_blocks_give_their_own_parameters(tmp_path, monkeypatch):
    header, start = pdk_setup(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start))
    netlist = Path(__file__).resolve().parent / "cases/synthetic_frontend.sp"
    kit = characterise.kit_include(netlist, "unused")
    names = characterise.plates_names() + characterise.measure_names() + characterise.trial_names()
    values = characterise.read_measures(characterise.run_ngspice(characterise.converter_deck(header, netlist, kit, 1.2), "converter",
                                                                 tmp_path), names)
    params, figures = characterise.fit(values, 0.3, 1.2, 1.2, 25.0)

    # 511 units and the dummy, the comparator's 10 fF and the top level's 15 fF of wire
    total = 537e-15
    for side in characterise.SIDES:
        assert params[f"total_ff_{side}"] == pytest.approx(total * 1e15, rel=1e-4)
        assert abs(params[f"slope_per_v_{side}"]) < 1e-6 and abs(params[f"curve_per_v2_{side}"]) < 1e-6
        for k in range(len(characterise.LEVELS)):
            assert params[f"pedestal_{k}_{side}"] == pytest.approx(0.0, abs=0.1e-3)
            assert params[f"ron_{k}_{side}"] == pytest.approx(2000.0, rel=0.01)
        for k, group in enumerate(characterise.GROUPS):
            assert params[f"weight_{k}_{side}"] == pytest.approx(int(group.rstrip("ab")) * 1e-15 / total, rel=1e-4)
        for k, low in enumerate(characterise.LEAK_INPUTS):
            assert values[f"leak_{k}_{side}"] == pytest.approx((characterise.LEAK_HELD - low) / 1e9, rel=0.01)
    assert params["comparator_offset_v"] == pytest.approx(3.3e-3, abs=0.125e-3)
    # the synthetic comparator's threshold does not move with the common mode
    assert abs(params["comparator_offset_slope"]) < 0.3e-3 / (characterise.CENTER - characterise.LOW_CENTER)
    assert figures["fit_threshold_mv"] == pytest.approx(3.3, abs=0.125)


def test_a_deck_that_ngspice_reports_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "* a divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n{}\n.endc\n.end\n"
    assert "v(b) = 5" in characterise.run_ngspice(deck.format(""), "good", tmp_path)
    for wrong in ("alter vmissing dc = 1", "let x = v(missing)", "meas op y find v(b) at=1n"):
        with pytest.raises(characterise.CharacterisationError, match="ngspice failed"):
            characterise.run_ngspice(deck.format(wrong), "bad", tmp_path)


# Command line

def test_a_failed_run_stops_the_characterisation(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                        "PDK_ROOT": tmp_path, "SIGNOFF_VREF": "1.2", "SIGNOFF_DVDD": "1.2", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, str(value))
    (tmp_path / "cells.spice").write_text("* no cells\n")

    def failing(*_):
        raise characterise.CharacterisationError("ngspice failed on converter")

    monkeypatch.setattr(characterise, "characterise", failing)
    monkeypatch.setattr(sys, "argv", ["characterise.py", str(tmp_path / "parameters.txt"), "--folder", str(tmp_path)])
    with pytest.raises(SystemExit, match="ngspice failed on converter"):
        characterise.main()
    assert not (tmp_path / "parameters.txt").exists()
    monkeypatch.delenv("SIGNOFF_DVDD")
    with pytest.raises(SystemExit, match="SIGNOFF_DVDD"):
        characterise.main()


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


# The 8-unit group falls on the P side when P was higher, so its extra unit widens the codes
# where its bit turns on above a zero remainder. The 16-unit group rises on the P side when
# N was higher, so its extra unit widens the codes just below where its bit turns on.
@pytest.mark.parametrize("group, units, worst", [(8, 9, [464, 496, 528, 560]), (7, 17, [479, 543])])
def test_one_more_unit_in_a_group_moves_the_dnl_at_its_bit(model, group, units, worst):
    folder, binary = model
    steps = np.arange(448 * 8, 576 * 8) / 8 + 1 / 16
    volts = (steps - 512) * LSB
    codes = run.levels(binary, ideal_parameters(folder, group=group, units=units), folder, volts)[:, 0]
    assert np.all(np.diff(codes) >= 0)
    found = sorted(set(codes))[1:-1]
    widths = np.array([np.count_nonzero(codes == code) / 8 for code in found])
    dnl = widths - 1

    assert [code for code, value in zip(found, dnl) if abs(value) > 0.5] == worst
    assert dnl[found.index(worst[0])] == pytest.approx(1, abs=0.2)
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


