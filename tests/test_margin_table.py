# ------------------------------------------------------------------------------------------
# test_margin_table.py  Known answers of the margin table at both wire loads
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import margin_table as mt  # noqa: E402


def test_place_of_a_bare_corner_is_wire_one():
    assert mt.place("tt") == ("tt", 1.0)


def test_place_reads_the_wire_condition():
    assert mt.place("ss_hot wire=2.0") == ("ss_hot", 2.0)


def test_place_refuses_an_unknown_condition():
    with pytest.raises(SystemExit):
        mt.place("tt vdd=0.665")


def test_twin_values_stand_under_the_base_row(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n"
                   "vco_high,ss_hot,6.946,GHz,schematic\n"
                   "vco_high_wire2,ss_hot wire=2,6.431,GHz,schematic\n")
    got = mt.read_runs([(csv, "A")])
    assert got[("vco_high", "ss_hot", 1.0)] == ([6.946], "A")
    assert got[("vco_high", "ss_hot", 2.0)] == ([6.431], "A")


def test_first_run_wins(tmp_path):
    one, two = tmp_path / "one.csv", tmp_path / "two.csv"
    one.write_text("row,where,value,unit,netlist\nmux_glitch,tt,82.9,ps,schematic\n")
    two.write_text("row,where,value,unit,netlist\nmux_glitch,tt,80.0,ps,schematic\n")
    assert mt.read_runs([(one, "A"), (two, "B")])[("mux_glitch", "tt", 1.0)] == ([82.9], "A")


def test_margin_moved_is_lost_margin_negative():
    assert mt.moved({"min": 6.0}, 6.946, 6.431) == "-0.515"
    assert mt.moved({"max": 4.0}, 1.569, 1.553) == "+0.016"


def test_carried_figures_keep_their_run(tmp_path):
    old = tmp_path / "margins.md"
    old.write_text("| run | what ran |\n|---|---|\n"
                   "| S | a signoff run |\n| W | make wire2 at commit abc (figures carried from the earlier table) |\n\n"
                   "| row | limit | corner | wire = 1 | wire = 2 | margin moved |\n|---|---|---|---|---|---|\n"
                   "| div_window | >= 5 % | tt | 5 (S) | 5 (W) | +0 |\n"
                   "| vco_high | >= 6 GHz | tt | 8.458 (S) | 7.878 (S) | -0.58 |\n")
    values, text = mt.carry_runs(old, "W")
    assert text == "make wire2 at commit abc"
    assert values == {("div_window", "tt", 2.0): ([5.0], "W")}


def test_carrying_an_absent_run_fails(tmp_path):
    old = tmp_path / "margins.md"
    old.write_text("| run | what ran |\n|---|---|\n| S | a signoff run |\n")
    with pytest.raises(SystemExit):
        mt.carry_runs(old, "W")
