# ------------------------------------------------------------------------------------------
# test_results_table.py  Known answers of the results table's worst value and margin
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))

import results_table as rt  # noqa: E402


def test_worst_of_a_lone_min_is_the_least():
    assert rt.worst({"min": 5}, [7.0, 5.5, 9.0]) == 5.5


def test_worst_of_a_lone_max_is_the_greatest():
    assert rt.worst({"max": 4}, [2.7, 2.9, 2.8]) == 2.9


def test_worst_of_a_range_is_nearest_either_end():
    assert rt.worst({"min": 0.45, "max": 0.55}, [0.50, 0.46, 0.54, 0.455]) == 0.455


def test_margin_in_unit_and_share_of_limit():
    assert rt.margin({"min": 75}, 82.5) == "+7.5 (+10 %)"
    assert rt.margin({"max": 20}, 25.0) == "-5 (-25 %)"


def test_margin_of_a_zero_limit_has_no_share():
    assert rt.margin({"max": 0}, 0.0) == "+0"


def test_summary_takes_the_worst_corner():
    cfg = {"corner": [{"name": "tt"}, {"name": "ss_hot"}],
           "spec": [{"name": "gap", "min": 75, "unit": "ps"}], "project": set()}
    text = rt.summary(cfg, {}, {("gap", "tt"): [90.0], ("gap", "ss_hot"): [80.0, 85.0]}, "a run")
    assert "| gap | >= 75 ps | 80 | ss_hot | +5 (+7 %) | met |" in text


def test_readme_block_needs_both_markers():
    block = rt.README_START + "\nnew\n" + rt.README_END + "\n"
    text = "head\n" + rt.README_START + "\nold\n" + rt.README_END + "\ntail\n"
    assert rt.replace_block(text, block) == "head\n" + block + "tail\n"
    try:
        rt.replace_block("head\ntail\n", block)
    except SystemExit:
        return
    raise AssertionError("a README without markers was accepted")


def test_a_row_names_the_open_items_of_its_coverage():
    assert rt.open_items("watchdog", ["ci_budget", "watchdog_from_reset"]) == ", open: watchdog_from_reset"
    assert rt.open_items("spur", ["spur_wire2", "jitter_x"]) == ", open: spur_wire2"
    assert rt.open_items("loop_lock", ["loop_step_same_state"]) == ""
