# ------------------------------------------------------------------------------------------
# test_logic_bench.py  Known answers for the logic bench's reading and timing code
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic  # noqa: E402
from harness import T_REF, Plant, Reference  # noqa: E402


class NoJitter:
    def uniform(self, a, b):
        return 0.0


# ------------------------------------------------------------------------------------------
# Results and case lists
# ------------------------------------------------------------------------------------------
def test_outcomes(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text(
        '<testsuites><testsuite name="all">'
        '<testcase classname="cases" name="good"/>'
        '<testcase classname="cases" name="bad"><failure message="x"/></testcase>'
        '<testcase classname="cases" name="broken"><error message="y"/></testcase>'
        '<testcase classname="cases" name="left"><skipped/></testcase>'
        '</testsuite></testsuites>')
    assert logic.outcomes(xml) == {"good": True, "bad": False, "broken": False, "left": False}


def test_declared_cases(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text(
        "import cocotb\n"
        "@cocotb.test()\nasync def first(dut):\n    pass\n"
        "async def helper(dut):\n    pass\n"
        "@cocotb.test\nasync def second(dut):\n    pass\n")
    assert logic.declared_cases(module) == ["first", "second"]


def test_every_case_declared_once():
    names = logic.declared_cases(ROOT / "tests" / "logic" / "cases.py")
    assert len(names) == len(set(names)) and len(names) > 30


# ------------------------------------------------------------------------------------------
# Reference source: which edges are missing, and the watchdog's delay
# ------------------------------------------------------------------------------------------
def edges(ref: Reference, t_end: float) -> list[tuple[float, int | None]]:
    out = []
    while ref.t_next < t_end:
        t = ref.t_next
        out.append((round(t * 1e12), ref.pop()))
    return out


def test_stuck_low_after_a_fall():
    ref = Reference(NoJitter(), 0.0, 0.0)
    ref.stick(9e-9, 0)
    got = edges(ref, 17e-9)
    # rise 0, fall 2000, ..., rise 8000; fall 10000 reaches the stuck level; no rise after
    assert got[:6] == [(0, 1), (2000, 0), (4000, 1), (6000, 0), (8000, 1), (10000, 0)]
    assert got[6:] == [(12000, None), (14000, None), (16000, None)]
    assert ref.first_missing == pytest.approx(12e-9)
    assert ref.first_missing_rise == pytest.approx(12e-9)
    assert ref.level == 0


def test_stuck_high_misses_both_edges():
    ref = Reference(NoJitter(), 0.0, 0.0)
    ref.stick(9e-9, 1)
    got = edges(ref, 17e-9)
    assert got[5:] == [(10000, None), (12000, None), (14000, None), (16000, None)]
    assert ref.first_missing == pytest.approx(10e-9)
    assert ref.first_missing_rise == pytest.approx(12e-9)
    assert ref.level == 1


class Simulated:
    """A handle's stand-in: the simulator's bit string."""

    def __init__(self, bits):
        self._name, self.bits = "sig", bits
        self._handle = self

    def get_signal_val_binstr(self):
        return self.bits


def test_reader_levels():
    from harness import reader
    assert reader(Simulated("0"))() == 0
    assert reader(Simulated("101"))() == 5
    assert reader(Simulated("000000000001111"))() == 15


@pytest.mark.parametrize("bits", ["x", "1z0", "01X", "Z"])
def test_reader_refuses_unknown_bits(bits):
    from harness import reader
    with pytest.raises(AssertionError, match="unknown or floating"):
        reader(Simulated(bits))()


def test_watchdog_periods():
    plant = Plant(None, None)
    plant.ref = Reference(NoJitter(), 0.0, 0.0)
    plant.ref.stick(9e-9, 1)
    edges(plant.ref, 20e-9)
    plant.lost_times = [3e-9, 10e-9 + 2.5 * T_REF]
    assert plant.watchdog_periods() == pytest.approx(2.5)


# ------------------------------------------------------------------------------------------
# Losses before the first count and across one FB period (DR-16)
# ------------------------------------------------------------------------------------------
def test_model_logic_expects_every_loss():
    import model_logic
    import scenarios
    assert model_logic.RESET_NS == [round(t * 1e9) for t in scenarios.RESET_LOSSES]
    assert model_logic.SPREAD == scenarios.SPREAD
    assert model_logic.SPREAD_STATES == [1, 2]


def test_model_logic_expects_every_change():
    import model_logic
    import scenarios
    assert model_logic.CHANGES == list(range(scenarios.ENTRY + 1))
    assert model_logic.CHANGE_NS == [round(t * 1e9) for t in scenarios.CHANGE_LOSSES]
    assert model_logic.CHANGE_NS[-1] == 60 and model_logic.CHANGE_NS[1] == 5


def test_random_losses_span_reset_to_after_lock():
    import model_logic
    locks = {8: 2.0, 9: 1.5, 10: 1.0, 11: 2.5, 12: 3.0}
    cases = model_logic.random_losses(locks, sorted(locks))
    assert len(cases) == model_logic.RANDOM_CASES == 100
    assert cases == model_logic.random_losses(locks, sorted(locks))
    for k, m, stuck, delay_ns in cases:
        assert 0 <= delay_ns <= locks[m] * 1e3 + model_logic.AFTER_LOCK_NS
    # every M at both levels, ten each
    pairs = [(m, s) for _, m, s, _ in cases]
    assert {p: pairs.count(p) for p in set(pairs)} == {(m, s): 10 for m in locks for s in (0, 1)}


def test_fb_period_in_bypass():
    from model.params import Params
    p = Params.nominal("tt")
    import scenarios
    # band 0 at VREF over 16, about twice the rate of band 8
    assert scenarios.fb_period(p, 0) == pytest.approx(16 / p.f_vco(0, p.vref))
    assert 1 / scenarios.fb_period(p, 0) > 1.9 / scenarios.fb_period(p, 8)


# ------------------------------------------------------------------------------------------
# A write aimed at one cycle of the search (DR-27)
# ------------------------------------------------------------------------------------------
def test_take_edge_between_the_ref_edges():
    import cases
    # entry at 0, exit at cycle 10: the edge must fall between REF edges 6 and 7 (24, 28 ns)
    t = cases.take_edge(1e-9, 0.0, 10)
    assert t == pytest.approx(1e-9 + 6 * cases.T_PCLK)
    assert 24e-9 < t < 28e-9


def test_take_edge_none_when_every_edge_meets_ref():
    import cases
    # pclk edges at 23.97 and 28.07 ns: the first is too near REF edge 6, the second past 7
    t_pclk = 23.97e-9 - 5 * cases.T_PCLK
    assert cases.take_edge(t_pclk, 0.0, 10) is None
    # moved half a REF period, an edge lies clear between them
    assert cases.take_edge(t_pclk + 2e-9, 0.0, 10) == pytest.approx(25.97e-9)
