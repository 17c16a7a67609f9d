"""Tests of flow/conditional_power.py on a cut-down Liberty."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("conditional_power", ROOT / "flow" / "conditional_power.py")
conditional_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conditional_power)

DEFAULT = """      internal_power () {
        rise_power (scalar) { values ( "0.999" ); }
      }
"""

# A flop whose CLK has both kinds of group, an input with the default alone,
# and an output whose group is related to an input
LIBERTY = """library (cut) {
  cell (flop) {
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ( "0.025" ); }
      }
    }
    pin (CLK) {
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ( "0.011" ); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ( "0.010" ); }
      }
""" + DEFAULT + """    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ( "0.002" ); }
      }
    }
  }
}
"""


def test_only_the_default_beside_conditions_goes():
    text, dropped = conditional_power.strip(LIBERTY)
    assert dropped == 1
    assert text == LIBERTY.replace(DEFAULT, "")


def test_a_library_without_such_pins_fails(tmp_path):
    source = tmp_path / "in.lib"
    source.write_text(LIBERTY.replace(DEFAULT, ""))
    assert conditional_power.main([str(source), str(tmp_path / "out.lib")]) == 1
    assert not (tmp_path / "out.lib").exists()


def test_an_unclosed_group_fails():
    with pytest.raises(conditional_power.LibertyError, match="never closed"):
        conditional_power.strip(LIBERTY[:LIBERTY.index(DEFAULT)])


def test_a_missing_file_fails(tmp_path):
    assert conditional_power.main([str(tmp_path / "none.lib"), str(tmp_path / "out.lib")]) == 1
