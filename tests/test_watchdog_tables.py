# ------------------------------------------------------------------------------------------
# test_watchdog_tables.py  Known answers for the watchdog's logarithm tables
# ------------------------------------------------------------------------------------------
import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "".join((ROOT / "rtl" / name).read_text() for name in ("watchdog.sv", "rate_log.sv"))


def table(function: str) -> dict:
    """Entries of a case table in watchdog.sv or rate_log.sv: selector to value(s)."""
    body = re.search(rf"function automatic [^;]*\b{function}\(.*?endfunction", SOURCE, re.S)
    assert body, f"no function {function}"
    text = body.group(0)
    out = {}
    for sel, val in re.findall(r"(-?\d+'s?d\d+|\{1'b[01], 3'd\d\}|default):\s+return\s+([^;]+);",
                               text):
        out[sel] = val.strip()
    return out


def number(literal: str) -> int:
    sign = -1 if literal.lstrip().startswith("-") else 1
    return sign * int(re.search(r"'s?d(\d+)", literal).group(1))


def log32(x: float) -> float:
    return 32 * math.log2(x)


# ---- logarithms rounded towards a faster FB ------------------------------------------------

def test_log_count_is_of_one_count_more_rounded_up():
    got = {number(k): number(v) for k, v in table("log_count").items()}
    assert sorted(got) == list(range(64))
    for c in range(64):
        assert got[c] == math.ceil(log32(c + 1) - 1e-9), c


def test_log_mult_rounds_up():
    got = table("log_mult")
    values = [number(got[f"3'd{div}"]) for div in range(4)] + [number(got["default"])]
    assert values == [math.ceil(log32(m) - 1e-9) for m in range(8, 13)]


def test_band_steps_are_the_bounds_towards_a_faster_fb():
    got = {number(k): number(v) for k, v in table("log_step").items() if k != "default"}
    assert sorted(got) == list(range(-15, 16))
    for steps, v in got.items():
        if steps >= 0:
            # slower: at least 1.081 a code, so subtract no more than that
            assert v == -math.floor(steps * log32(1.081) + 1e-9)
        else:
            # faster: at most 1.097 a code, so add no less than that
            assert v == math.ceil(-steps * log32(1.097) - 1e-9)


# ---- logarithms rounded towards a slower FB, for the floor ----------------------------------

def test_log_count_low_is_of_one_count_less_rounded_down():
    got = {number(k): number(v) for k, v in table("log_count_low").items()}
    assert sorted(got) == list(range(64))
    for c in range(64):
        want = 0 if c <= 2 else math.floor(log32(c - 1) + 1e-9)
        assert got[c] == want, c


def test_log_mult_low_rounds_down():
    got = table("log_mult_low")
    values = [number(got[f"3'd{div}"]) for div in range(4)] + [number(got["default"])]
    assert values == [math.floor(log32(m) + 1e-9) for m in range(8, 13)]


def test_floor_scaling_bounds_a_slower_fb():
    # the floor at a change takes log_step of the opposite move: 1.097 a code slower, 1.081 a
    # code faster, each rounded towards a slower FB
    steps = {number(k): number(v) for k, v in table("log_step").items() if k != "default"}
    for move in range(-15, 16):
        drop = steps[-move]
        if move >= 0:
            assert drop >= move * log32(1.097) - 1e-9, move
        else:
            assert -drop <= -move * log32(1.081) + 1e-9, move


# ---- thresholds ----------------------------------------------------------------------------

def test_bounds_are_the_tables_at_every_m():
    got = table("k_bounds")
    for div in range(5):
        log_m = math.ceil(log32(8 + div) - 1e-9)
        counted = [number(x) for x in got[f"{{1'b0, 3'd{div}}}"].strip("{}").split(",")]
        scaled = [number(x) for x in got[f"{{1'b1, 3'd{div}}}"].strip("{}").split(",")]
        # most significant first: the bounds of K = 4, 3 and 2
        assert counted == [log_m + math.ceil(log32(c + 1)) for c in (28, 18, 8)]
        assert scaled == [log_m + math.floor(log32(c)) for c in (36, 24, 12)]


def test_a_count_gives_the_first_table():
    counts = {number(k): number(v) for k, v in table("log_count").items()}
    for div in range(5):
        log_m = math.ceil(log32(8 + div) - 1e-9)
        bounds = [log_m + math.ceil(log32(c + 1)) for c in (8, 18, 28)]
        for c in range(64):
            rate = counts[c] + log_m
            k = 1 + sum(rate > b for b in bounds)
            assert k == 1 + (c > 8) + (c > 18) + (c > 28), (div, c)


def test_no_live_reference_is_called_lost_after_a_change():
    # a count c (FB's count c + 1 at most) on one band and M, scaled to any other: K from the
    # second table leaves no K windows empty while FB runs up to 1.2 times the bound (gaps of
    # 2.2 ns, 8 reference cycles of 4 ns)
    counts = {number(k): number(v) for k, v in table("log_count").items()}
    steps = {number(k): number(v) for k, v in table("log_step").items() if k != "default"}
    for div_from in range(5):
        for div_to in range(5):
            for move in range(-15, 16):
                for c in range(1, 64):
                    rate = counts[c] + math.ceil(log32(8 + div_from) - 1e-9) + steps[move]
                    log_m = math.ceil(log32(8 + div_to) - 1e-9)
                    bounds = [log_m + math.floor(log32(x)) for x in (12, 24, 36)]
                    k = 1 + sum(rate > b for b in bounds)
                    step = 1.081 if move >= 0 else 1.097
                    fastest = (c + 1) * (8 + div_from) / (8 + div_to) * step ** -move * 1.2
                    period = 32e-9 / fastest
                    assert k * period > 2.2e-9 or k == 4, (div_from, div_to, move, c, k)


def test_a_count_keeps_slack_for_one_and_a_half_times():
    counts = {number(k): number(v) for k, v in table("log_count").items()}
    for div in range(5):
        log_m = math.ceil(log32(8 + div) - 1e-9)
        bounds = [log_m + math.ceil(log32(c + 1)) for c in (8, 18, 28)]
        for c in range(64):
            k = 1 + sum(counts[c] + log_m > b for b in bounds)
            period = 32e-9 / (1.5 * (c + 1))
            assert k * period > 2.2e-9 or k == 4, (div, c, k)
