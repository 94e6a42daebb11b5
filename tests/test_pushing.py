# ------------------------------------------------------------------------------------------
# test_pushing.py  Known answers of the pushing bench's jitter arithmetic
# ------------------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("pushing_bench", ROOT / "benches" / "pushing.py")
pushing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pushing)

F_LOW, F_HIGH = pushing.jitter.F_LOW, pushing.jitter.F_HIGH
K_PUSH = 1e9                                   # Hz/V: 1 MHz/mV
F0 = 6e9


def closed_form(var: float) -> float:
    """rms jitter of a carrier F0 whose phase variance is var (rad^2)."""
    return math.sqrt(var) / (2 * math.pi * F0)


# ------------------------------------------------------------------------------------------
# Supply noise
# ------------------------------------------------------------------------------------------
def test_supply_density():
    # 5 mV rms spread evenly up to 100 MHz
    assert pushing.supply_psd(5e-3, 100e6) == pytest.approx(2.5e-13, rel=1e-12)


# ------------------------------------------------------------------------------------------
# Jitter through the loop's transfer
# ------------------------------------------------------------------------------------------
def test_free_running_ring():
    # (K / f)^2 S_v from F_LOW to F_HIGH integrates to K^2 S_v (1 / F_LOW - 1 / F_HIGH)
    f = pushing.jitter.grid()
    s_v = pushing.supply_psd(5e-3, 100e6)
    want = closed_form(K_PUSH ** 2 * s_v * (1 / F_LOW - 1 / F_HIGH))
    got = pushing.push_jitter(f, K_PUSH, np.ones_like(f), F0, 5e-3, 100e6)
    assert got == pytest.approx(want, rel=1e-4)
    assert got == pytest.approx(132.62e-12, rel=1e-4)


def test_first_order_high_pass():
    # |H|^2 = f^2 / (f^2 + fc^2) leaves K^2 S_v / fc (atan(F_HIGH / fc) - atan(F_LOW / fc))
    f = pushing.jitter.grid()
    fc = 8e6
    hp = 1j * f / (fc + 1j * f)
    s_v = pushing.supply_psd(5e-3, 100e6)
    var = K_PUSH ** 2 * s_v / fc * (math.atan(F_HIGH / fc) - math.atan(F_LOW / fc))
    got = pushing.push_jitter(f, K_PUSH, hp, F0, 5e-3, 100e6)
    assert got == pytest.approx(closed_form(var), rel=1e-4)


def test_noise_band_below_the_integration():
    # noise up to 1 MHz only: the same density over the narrower band is 100 times higher
    f = pushing.jitter.grid()
    s_v = pushing.supply_psd(5e-3, 1e6)
    want = closed_form(K_PUSH ** 2 * s_v * (1 / F_LOW - 1 / 1e6))
    got = pushing.push_jitter(f, K_PUSH, np.ones_like(f), F0, 5e-3, 1e6)
    assert got == pytest.approx(want, rel=1e-3)


def test_jitter_scales_with_pushing_and_noise():
    f = pushing.jitter.grid()
    hp = 1j * f / (8e6 + 1j * f)
    one = pushing.push_jitter(f, K_PUSH, hp, F0, 5e-3, 100e6)
    assert pushing.push_jitter(f, 2 * K_PUSH, hp, F0, 5e-3, 100e6) == pytest.approx(2 * one)
    assert pushing.push_jitter(f, K_PUSH, hp, F0, 10e-3, 100e6) == pytest.approx(2 * one)
