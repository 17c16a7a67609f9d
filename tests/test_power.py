import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402

RUN_LOG = """Circuit: Jorsa whole converter: supply power at 5 MS/s
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
window_start_ns = 225
vdd_mw = 0.0125
vref_mw = 0.0300
dvdd_mw = 0.0075
"""

ROUTED_LOG = RUN_LOG.replace("dvdd_mw = 0.0075", "dvdd_mw = 0.2575") + "dvdd_logic_mw = 0.2500\n"

LOGIC_LOG = """power_conversions = 64
vcd_annotated_pins = 409
logic_clock_mw = 0.060000
logic_sequential_mw = 0.150000
logic_combinational_mw = 0.040000
logic_internal_mw = 0.200000
logic_switching_mw = 0.049000
logic_leakage_mw = 0.001000
logic_mw = 0.250000
logic_conditional_mw = 0.170000
"""


def test_known_figures_give_the_known_total():
    supplies = power.read_figures(RUN_LOG, power.SUPPLIES, "run.log")
    logic = power.read_figures(LOGIC_LOG.replace("0.250000", "0.180000"), power.LOGIC, "logic_power.log")
    figures = power.totals(supplies, logic)
    assert figures["analog_mw"] == pytest.approx(0.05)
    assert figures["logic_mw"] == pytest.approx(0.18)
    assert figures["total_mw"] == pytest.approx(0.23)


def test_routed_record_puts_the_simulated_logic_beside_openstas():
    # OpenSTA's logic differs from the simulated one, so a swap of the two shows
    supplies = power.read_figures(ROUTED_LOG, power.ROUTED_SUPPLIES, "run.log")
    logic = power.read_figures(LOGIC_LOG.replace("0.250000", "0.180000"), power.LOGIC, "logic_power.log")
    figures = power.routed(supplies, logic)
    assert figures["kit_cells_mw"] == pytest.approx(0.0075)
    assert figures["analog_mw"] == pytest.approx(0.05)
    assert figures["simulated_logic_mw"] == pytest.approx(0.25)
    assert figures["logic_mw"] == pytest.approx(0.18)
    assert figures["simulated_total_mw"] == pytest.approx(0.30)


def test_logic_above_its_own_supply_fails():
    supplies = power.read_figures(ROUTED_LOG.replace("dvdd_logic_mw = 0.2500", "dvdd_logic_mw = 0.2600"),
                                  power.ROUTED_SUPPLIES, "run.log")
    logic = power.read_figures(LOGIC_LOG, power.LOGIC, "logic_power.log")
    with pytest.raises(power.PowerError, match="more than DVDD"):
        power.routed(supplies, logic)


def test_echoed_commands_are_not_figures():
    text = 'echo "vdd_mw = $&vdd_mw"\n' + RUN_LOG
    assert power.read_figures(text, ["vdd_mw"], "run.log")["vdd_mw"] == pytest.approx(0.0125)


@pytest.mark.parametrize("name", power.SUPPLIES)
def test_missing_figure_fails(name):
    text = "\n".join(line for line in RUN_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(power.PowerError, match=f"no {name}"):
        power.read_figures(text, power.SUPPLIES, "run.log")


@pytest.mark.parametrize("value", ["0.01.2", "nan", "inf", "$&vref_mw", ""])
def test_garbled_figure_fails(value):
    text = RUN_LOG.replace("vref_mw = 0.0300", f"vref_mw = {value}")
    with pytest.raises(power.PowerError):
        power.read_figures(text, power.SUPPLIES, "run.log")


def test_negative_power_fails():
    text = RUN_LOG.replace("dvdd_mw = 0.0075", "dvdd_mw = -0.0075")
    with pytest.raises(power.PowerError, match="negative dvdd_mw"):
        power.read_figures(text, power.SUPPLIES, "run.log")


@pytest.mark.parametrize("name", ["logic_mw", "logic_clock_mw", "logic_conditional_mw"])
def test_missing_logic_figure_fails(name):
    text = "\n".join(line for line in LOGIC_LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(power.PowerError, match=f"no {name}"):
        power.read_figures(text, power.LOGIC, "logic_power.log")


def test_no_routed_logic_asks_for_the_flow(tmp_path, monkeypatch):
    monkeypatch.setattr(power, "ROUTED", tmp_path / "6_final.odb")
    with pytest.raises(power.PowerError, match="make flow"):
        power.logic_power(tmp_path)


def test_post_fails_without_the_deck_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG.replace("vdd_mw = 0.0125\n", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power.main([]) == 1
    captured = capsys.readouterr()
    assert "no vdd_mw" in captured.err
    assert "total_mw" not in captured.out


def test_routed_post_needs_the_logics_share(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert power.main(["--routed"]) == 1
    assert "no dvdd_logic_mw" in capsys.readouterr().err


def test_post_prints_the_total_with_openstas_logic(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(power, "logic_power",
                        lambda folder: power.read_figures(LOGIC_LOG.replace("0.250000", "0.180000"),
                                                          power.LOGIC, "logic_power.log"))
    assert power.main([]) == 0
    names = ["total_mw", "logic_mw", "analog_mw", "logic_internal_mw", "logic_clock_mw", "logic_sequential_mw",
             "logic_combinational_mw", "logic_conditional_mw"]
    printed = power.read_figures(capsys.readouterr().out, names, "post")
    assert printed == {"total_mw": pytest.approx(0.23), "logic_mw": pytest.approx(0.18),
                       "analog_mw": pytest.approx(0.05), "logic_internal_mw": pytest.approx(0.2),
                       "logic_clock_mw": pytest.approx(0.06), "logic_sequential_mw": pytest.approx(0.15),
                       "logic_combinational_mw": pytest.approx(0.04), "logic_conditional_mw": pytest.approx(0.17)}
