import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import adc_measure as measure  # noqa: E402

VDD = 1.2
LSB = 2.4 / 1024
CYCLE = 12.5e-9
STEP = 25e-12


class Record:
    """Piecewise-constant logic waveforms on a fine grid, with 50 ps edges, as ngspice writes them."""

    def __init__(self, length):
        self.time = np.arange(0, length, STEP)
        self.columns = {}

    def level(self, name, times, values, start=0.0):
        wave = np.full(len(self.time), start)
        for moment, value in zip(times, values):
            wave[self.time >= moment] = value
        self.columns[name] = wave

    def write(self, path):
        names = ["time", *self.columns]
        lines = [" ".join(names)]
        for index, moment in enumerate(self.time):
            lines.append(" ".join([f"{moment:.6e}"] + [f"{self.columns[name][index]:.6e}" for name in names[1:]]))
        path.write_text("\n".join(lines) + "\n")
        return path


def conversions_record(found, inputs, start=50e-9, extra=None):
    """One conversion every 16 cycles: SAMPLE high in cycles 0 to 3, DONE in cycle 14, cmpclk in 4 to 13."""
    record = Record(start + 16 * CYCLE * len(found) + 40e-9)
    sample_times, sample_values, done_times, done_values = [], [], [], []
    bit_events = {bit: ([], []) for bit in range(10)}
    vin_times, vin_values, clock_times, clock_values = [], [], [], []
    for index, (code, value) in enumerate(zip(found, inputs)):
        zero = start + index * 16 * CYCLE
        sample_times += [zero, zero + 4 * CYCLE]
        sample_values += [VDD, 0]
        vin_times.append(zero - 100e-9 if index else 0)
        vin_values.append(value)
        for cycle in range(4, 14):
            clock_times += [zero + cycle * CYCLE + CYCLE / 2, zero + (cycle + 1) * CYCLE]
            clock_values += [VDD, 0]
        for bit in range(10):
            bit_events[bit][0].append(zero + 14 * CYCLE)
            bit_events[bit][1].append(VDD * ((code >> bit) & 1))
        done_times += [zero + 14 * CYCLE, zero + 15 * CYCLE]
        done_values += [VDD, 0]
    record.level("sample", sample_times, sample_values)
    record.level("done", done_times, done_values)
    record.level("vin", vin_times, vin_values)
    record.level("cmpclk", clock_times, clock_values)
    for bit in range(10):
        record.level(f"dout{bit}", *bit_events[bit])
    for name, (times, values, begin) in (extra or {}).items():
        record.level(name, times, values, begin)
    return record


def test_codes_read_back(tmp_path):
    found = [50, 1000, 513, 7]
    path = conversions_record(found, [0.0] * 4).write(tmp_path / "waves.txt")
    done, read = measure.codes(measure.read_table(path), VDD)
    assert list(read) == found
    assert done[0] == pytest.approx(50e-9 + 14 * CYCLE, abs=0.1e-9)


def test_inputs_taken_at_the_sampling_edge(tmp_path):
    path = conversions_record([100, 900], [-0.5, 0.7]).write(tmp_path / "waves.txt")
    table = measure.read_table(path)
    done, _ = measure.codes(table, VDD)
    moments, inputs = measure.sampled_inputs(table, VDD, done)
    assert list(inputs) == pytest.approx([-0.5, 0.7])
    assert moments[1] - moments[0] == pytest.approx(16 * CYCLE, abs=0.1e-9)


def test_staircase_known_error_and_gain():
    inputs = np.linspace(-1.0, 1.0, 32)
    ideal = np.round(inputs / LSB + 511.5)
    figures = measure.staircase(inputs, ideal, LSB)
    assert figures["code_error_lsb"] <= 0.6
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.1)
    expanded = np.round(inputs / LSB / 0.97 + 511.5)
    assert measure.staircase(inputs, expanded, LSB)["gain_error_pct"] == pytest.approx(-3, abs=0.1)
    bent = ideal.copy()
    bent[10] += 4
    assert measure.staircase(inputs, bent, LSB)["code_error_lsb"] == pytest.approx(4, abs=0.7)
    halved = measure.staircase(inputs, np.round(0.5 * inputs / LSB + 511.5), LSB)
    assert halved["gain_error_pct"] == pytest.approx(100, abs=1)


def test_staircase_refuses_clipped_levels():
    inputs = np.linspace(-1.2, 1.2, 8)
    found = np.clip(np.round(inputs / LSB + 511.5), 0, 1023)
    with pytest.raises(measure.MeasureError, match="clipped"):
        measure.staircase(inputs, found, LSB)


def exact_sndr_db(samples, cycles):
    """SNDR of a record by a least-squares sine at the known frequency, in the time domain."""
    phase = 2 * math.pi * cycles * np.arange(len(samples)) / len(samples)
    basis = np.column_stack([np.ones(len(samples)), np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    signal = (fit[1] ** 2 + fit[2] ** 2) / 2
    return 10 * math.log10(signal / np.mean((samples - basis @ fit) ** 2))


def test_sndr_of_an_ideal_quantizer():
    samples = 32
    phase = 2 * math.pi * 3 * np.arange(samples) / samples + 0.3
    amplitude = 511.5 * 10 ** (-1 / 20)
    found = np.floor(amplitude * np.sin(phase) + 512)
    assert measure.sndr_db(found, 3) == pytest.approx(exact_sndr_db(found, 3), abs=0.3)

    # a tone of known power: 8 LSB in bins 16, the signal unchanged
    spoiled = found + np.where(np.arange(samples) % 2, 8, -8)
    assert measure.sndr_db(spoiled, 3) == pytest.approx(exact_sndr_db(spoiled, 3), abs=0.3)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(found, 20)


def test_sfdr_finds_a_planted_third_harmonic():
    samples, cycles = 64, 31
    index = np.arange(samples)
    signal = 400 * np.sin(2 * math.pi * cycles * index / samples)
    # the third harmonic of bin 31 folds to bin 29; 4 LSB against 400 is 40 dB down
    spur = 4 * np.sin(2 * math.pi * 3 * cycles * index / samples + 0.4)
    assert measure.sfdr_db(signal + spur + 512, cycles) == pytest.approx(40.0, abs=0.05)
    assert measure.sfdr_db(signal + 2 * spur + 512, cycles) == pytest.approx(34.0, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(signal + 512, 32)


def test_cm_drop_picks_the_worst_conversion_in_either_order(tmp_path):
    for drops in ((0.07, 0.03), (0.03, 0.07)):
        extra_times, top = [], []
        for index, drop in enumerate(drops):
            zero = 50e-9 + index * 16 * CYCLE
            extra_times += [zero, zero + 8 * CYCLE]
            top += [0.6, 0.6 - drop]
        extra = {"topp": (extra_times, top, 0.6), "topn": (extra_times, top, 0.6)}
        path = conversions_record([300, 700], [0, 0], extra=extra).write(tmp_path / "waves.txt")
        assert measure.cm_drop_mv(measure.read_table(path), VDD) == pytest.approx(70, abs=0.5)


def test_cm_drop_sign_and_common_mode_only(tmp_path):
    zero = 50e-9
    times = [zero, zero + 8 * CYCLE]
    extra = {"topp": (times, [0.6, 0.7], 0.6), "topn": (times, [0.6, 0.5], 0.6)}
    path = conversions_record([300], [0], extra=extra).write(tmp_path / "waves.txt")
    assert measure.cm_drop_mv(measure.read_table(path), VDD) == pytest.approx(0, abs=0.1)
    rising = {"topp": (times, [0.6, 0.65], 0.6), "topn": (times, [0.6, 0.65], 0.6)}
    path = conversions_record([300], [0], extra=rising).write(tmp_path / "waves.txt")
    assert measure.cm_drop_mv(measure.read_table(path), VDD) == pytest.approx(0, abs=0.1)


def wake_record(found, inputs, fall_after, tmp_path, lowest=0.6):
    """EN low for the 60 ns before conversion index fall_after and back 3 ns into it."""
    start, length = 50e-9, 16 * CYCLE
    fall = start + fall_after * length - 60e-9
    rise = start + fall_after * length + 3e-9
    extra = {"en": ([fall, rise], [0, VDD], VDD),
             "topp": ([0], [0.6], 0.6), "topn": ([fall], [lowest], 0.6)}
    record = conversions_record(found, inputs, extra=extra)
    return measure.read_table(record.write(tmp_path / "waves.txt")), rise


def test_wake_delay_and_error(tmp_path):
    table, rise = wake_record([970, 970, 968, 970, 970], [0.9] * 5, 2, tmp_path, lowest=0.41)
    figures = measure.wake(table, VDD)
    assert figures["first_code_ns"] == pytest.approx((50e-9 + 2 * 16 * CYCLE + 14 * CYCLE - rise) * 1e9, abs=0.1)
    assert figures["first_code_error_lsb"] == 2
    assert figures["lowest_top_v"] == pytest.approx(0.41)


def test_wake_error_is_a_distance_in_both_directions(tmp_path):
    for first in (960, 980):
        table, _ = wake_record([970, 970, first, 970, 970], [0.9] * 5, 2, tmp_path)
        assert measure.wake(table, VDD)["first_code_error_lsb"] == 10


def test_wake_judges_against_the_input_after_the_power_down(tmp_path):
    stale, _ = wake_record([970, 970, 970, 50, 50], [0.9, 0.9, -0.9, -0.9, -0.9], 2, tmp_path)
    assert measure.wake(stale, VDD)["first_code_error_lsb"] == 920
    fresh, _ = wake_record([970, 970, 50, 50, 50], [0.9, 0.9, -0.9, -0.9, -0.9], 2, tmp_path)
    assert measure.wake(fresh, VDD)["first_code_error_lsb"] == 0


def test_wake_takes_the_worst_of_two_wakes_in_either_order(tmp_path):
    start, length = 50e-9, 16 * CYCLE
    for errors in ((3, 1), (1, 3)):
        found = [500, 500, 500 + errors[0], 500, 500, 500, 500 + errors[1], 500, 500]
        events = [start + 2 * length - 60e-9, start + 2 * length + 3e-9,
                  start + 6 * length - 60e-9, start + 6 * length + 3e-9]
        extra = {"en": (events, [0, VDD, 0, VDD], VDD), "topp": ([0], [0.6], 0.6), "topn": ([0], [0.6], 0.6)}
        table = measure.read_table(conversions_record(found, [0.0] * 9, extra=extra).write(tmp_path / "waves.txt"))
        assert measure.wake(table, VDD)["first_code_error_lsb"] == 3


def test_wake_needs_three_codes_after_each_rise(tmp_path):
    table, _ = wake_record([970, 970, 970, 970], [0.9] * 4, 2, tmp_path)
    with pytest.raises(measure.MeasureError, match="fewer than 3"):
        measure.wake(table, VDD)


def test_supply_dip_only_counts_the_nanosecond_before_each_edge(tmp_path):
    zero = 50e-9
    sample_fall = zero + 4 * CYCLE
    decision = zero + 6 * CYCLE + CYCLE / 2
    for inside, outside in ((0.030, 0.012), (0.012, 0.030)):
        # one dip just before a decision, one just after the sampling edge, which is not counted
        times = [sample_fall + 0.2e-9, sample_fall + 0.6e-9, decision - 0.5e-9, decision - 0.3e-9]
        extra = {"vdda": (times, [VDD - outside, VDD, VDD - inside, VDD], VDD)}
        table = measure.read_table(conversions_record([300], [0], extra=extra).write(tmp_path / "waves.txt"))
        assert measure.supply_dip_mv(table, VDD) == pytest.approx(inside * 1e3, abs=0.1)


def test_supply_dip_before_the_sampling_edge_and_not_the_track_edge(tmp_path):
    zero = 50e-9
    for before_fall, before_rise in ((0.025, 0.040), (0.040, 0.025)):
        sample_fall = zero + 4 * CYCLE
        times = [zero - 0.6e-9, zero - 0.4e-9, sample_fall - 0.6e-9, sample_fall - 0.4e-9]
        extra = {"vdda": (times, [VDD - before_rise, VDD, VDD - before_fall, VDD], VDD)}
        table = measure.read_table(conversions_record([300], [0], extra=extra).write(tmp_path / "waves.txt"))
        assert measure.supply_dip_mv(table, VDD) == pytest.approx(before_fall * 1e3, abs=0.1)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time done\n0 0\n1e-9 zz\n2e-9 0\n")
    with pytest.raises(measure.MeasureError, match="not numeric"):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time done\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_table(short)
    path = conversions_record([10], [0]).write(tmp_path / "waves.txt")
    with pytest.raises(measure.MeasureError, match="lack topp"):
        measure.cm_drop_mv(measure.read_table(path), VDD)
    with pytest.raises(measure.MeasureError, match="lack vdda"):
        measure.supply_dip_mv(measure.read_table(path), VDD)


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert measure.main(["staircase", "--waves", str(tmp_path / "none.txt"), "--vdd", "1.2", "--dvdd", "1.2", "--vref", "1.2"]) == 1
    assert "missing" in capsys.readouterr().err


def test_deck_header_is_copied_from_the_run(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n.include cells.spice\nx1 a b c\n")
    header = measure.deck_header(deck, tmp_path / "header.spice")
    assert header.read_text() == ".lib /kit/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n"


@pytest.mark.parametrize("text", ["* run\n.temp 25\n.include cells.spice\n", "* run\n.lib /kit/x.lib tt\n.temp 25\n"])
def test_deck_header_without_models_or_cells_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.deck_header(deck, tmp_path / "header.spice")


BEHIND_LOG = """Circuit: Jorsa whole converter
Instance: alogic Message: XSPICE time is behind vtime:
XSPICE 1.052000000003e-06
Cosim  1.052004000000e-06
Instance: alogic Message: XSPICE time is behind vtime:
XSPICE 2.000000000000e-06
Cosim  2.000000010000e-06
"""


def test_xspice_behind_counts_and_takes_the_largest_gap_in_either_order():
    first, second = BEHIND_LOG.split("Instance:")[1:]
    for text in ("Instance:" + first + "Instance:" + second, "Instance:" + second + "Instance:" + first):
        count, largest = measure.xspice_behind(text)
        assert count == 2
        assert largest == pytest.approx(4.0e-12, rel=1e-3)
    assert measure.xspice_behind("Circuit: no messages\n") == (0, 0.0)


def test_xspice_behind_without_its_times_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="both times"):
        measure.xspice_behind(BEHIND_LOG.replace("Cosim  2.000000010000e-06", "Cosim  garbled"))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.log_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text(BEHIND_LOG)
    figures = measure.log_figures(tmp_path / "run.log")
    assert figures["xspice_behind_count"] == 2
    assert figures["xspice_behind_max_ps"] == pytest.approx(4.0, abs=0.01)


def test_logic_edges_read_at_half_dvdd(tmp_path, capsys):
    # The logic pins swing to DVDD; an analog VDD far above it must not move the thresholds.
    found = [int(512 + 400 * math.sin(2 * math.pi * 3 * index / 16 + 0.3)) for index in range(16)]
    path = conversions_record(found, [0.0] * len(found)).write(tmp_path / "waves.txt")
    (tmp_path / "run.log").write_text("")
    arguments = ["sine", "--waves", str(path), "--vref", "1.2", "--cycles", "3"]
    assert measure.main(arguments + ["--vdd", "2.6", "--dvdd", str(VDD)]) == 0
    assert "samples = 16" in capsys.readouterr().out
    assert measure.main(arguments + ["--vdd", str(VDD), "--dvdd", "2.6"]) == 1
