# ------------------------------------------------------------------------------------------
# test_duty_mm.py  Duty sensor's mismatch and wire-load benches, pure parts
# ------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty_mm  # noqa: E402
import duty_wire  # noqa: E402


# ---- parts --------------------------------------------------------------------------------

def test_parts_name_each_device_of_the_schematic_once():
    names = re.findall(r"\{name=(N\w+) ", (ROOT / "xschem" / "duty.sch").read_text())
    parted = [d for ds in duty_mm.PARTS.values() for d in ds]
    assert sorted(parted) == sorted(names)


def test_spread_of_signed_errors():
    errors = {"a": {45: 1.0, 55: -1.0}, "b": {45: 3.0, 55: -1.0}}
    out = duty_mm.spread(errors)
    assert out[45] == pytest.approx((2.0, 2 ** 0.5))
    assert out[55] == pytest.approx((-1.0, 0.0))


# ---- wire groups --------------------------------------------------------------------------

LINES = [".subckt duty VDD VSS X M",
         "CW5 X VSS {cw_local*wire*cscale}",
         "CW9 M VSS {cw_local*wire*cscale}",
         "CX X VSS {400f*cscale}",
         ".ends"]


def test_group_at_wire_one_renames_and_moves_its_caps_alone():
    text, moved = duty_wire.at_wire_one(LINES, ("X",), "duty_integrator")
    assert moved == 1
    assert ".subckt duty_integrator VDD VSS X M" in text
    assert "CW5 X VSS {cw_local*1*cscale}" in text
    assert "CW9 M VSS {cw_local*wire*cscale}" in text
    assert "CX X VSS {400f*cscale}" in text


def test_groups_cover_each_wire_cap_of_the_schematic():
    cells = (ROOT / "build" / "netlist" / "duty.spice")
    if not cells.exists():
        pytest.fail("build/netlist/duty.spice is missing: make netlists first")
    nets = [l.split()[1] for l in cells.read_text().splitlines() if l.startswith("CW")]
    grouped = [n for ns in duty_wire.GROUPS.values() for n in ns]
    assert sorted(nets) == sorted(grouped)
