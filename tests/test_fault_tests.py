# ------------------------------------------------------------------------------------------
# test_fault_tests.py  Known answers for the pump and tspc faults' own tests
# ------------------------------------------------------------------------------------------
from benchfile import load

pump_match = load("pump_match")
tspc_ends = load("tspc_ends")


# ---- pump match ---------------------------------------------------------------------------

def test_pump_match_holds_the_row_at_every_corner():
    corners, limit = pump_match.limits()
    assert corners == ["tt", "ss_hot", "ff_cold"]
    assert limit == 10.0


def test_pump_match_reads_the_model_bench_window():
    # the model bench's measure: largest |up - dn| over their mean from 0.2 to 0.8 VDD
    blocks = pump_match.blocks
    up = [1.0] * len(blocks.CP_FRACS)
    dn = [1.0] * len(blocks.CP_FRACS)
    dn[blocks.CP_FRACS.index(0.15)] = 2.0       # outside the window: not counted
    dn[blocks.CP_FRACS.index(0.8)] = 1.1        # inside
    assert abs(blocks.mismatch_pct(0.7, up, dn) - 100 * 0.1 / 1.05) < 1e-9


# ---- tspc ends ----------------------------------------------------------------------------

def test_tspc_ends_are_the_rows_ends():
    # fastest HALF: band 0 at 0.8 VDD at tt and ff_cold; slowest: band 15 at 0.2 VDD at tt
    # and ss_hot
    assert tspc_ends.ENDS == {"high": (0, 0.8), "low": (15, 0.2)}
    assert {c: set(e) for c, e in tspc_ends.vco.TSPC_ENDS.items()} == \
        {"tt": {"high", "low"}, "ss_hot": {"low"}, "ff_cold": {"high"}}
