# ------------------------------------------------------------------------------------------
# test_divider_mm.py  Known answers for the mismatch bench's draws
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_mm as mm  # noqa: E402

CELLS = """.subckt other A B
Nx A B 0 0 nmos_rvt l=20n nfin=2 m=1
.ends
.subckt ring VDD VSS IN OUT
Na OUT IN VSS VSS nmos_rvt l=20n nfin=4 m=1
Nb OUT IN VDD VDD pmos_rvt l=40n
+ nfin=8 m=5
R1 OUT VSS 1k m=1
.ends
"""


def test_subckt_joins_continuations_and_stops_at_ends():
    lines = mm.subckt(CELLS, "ring")
    assert lines[0].startswith(".subckt ring")
    assert lines[-1] == ".ends"
    assert "Nb OUT IN VDD VDD pmos_rvt l=40n nfin=8 m=5" in lines
    with pytest.raises(mm.BenchError):
        mm.subckt(CELLS, "nokit")


def test_device_sizes_read_fins_and_copies():
    assert mm.device_sizes(mm.subckt(CELLS, "ring")) == [("Na", 4, 1), ("Nb", 8, 5)]


def test_draw_sigma_by_fins_and_copies():
    sizes = [("Na", 1, 1), ("Nb", 4, 1), ("Nc", 2, 8)]
    many = np.array([list(mm.draw(s, sizes, 0.025).values()) for s in range(4000)])
    assert np.std(many, axis=0) == pytest.approx([0.025, 0.0125, 0.00625], rel=0.05)
    # a seed always gives the same draw
    assert mm.draw(7100, sizes, 0.025) == mm.draw(7100, sizes, 0.025)


def test_mismatched_renames_and_sets_each_offset():
    lines = mm.subckt(CELLS, "ring")
    text = mm.mismatched(lines, "ring_mm00", {"Na": 0.01, "Nb": -0.002})
    assert text.splitlines()[0] == ".subckt ring_mm00 VDD VSS IN OUT"
    assert "Na OUT IN VSS VSS nmos_rvt l=20n nfin=4 m=1 delvtrand=1.000000e-02" in text
    assert "nfin=8 m=5 delvtrand=-2.000000e-03" in text
    assert "R1 OUT VSS 1k m=1\n" in text


def test_seeds_are_sixteen_named_draws():
    assert list(mm.SEEDS) == [f"mm{k:02d}" for k in range(16)]
    assert len(set(mm.SEEDS.values())) == 16
