"""Known-answer cases for the measurements of the vco and ilfd unit benches
(benches/unit/vco_meas.py): the divider's lock and the search of the 6 GHz setting.
The waveforms are built here from edge times, so the answers follow from the construction."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "unit"))
import vco_meas as vm  # noqa: E402

VDD = 0.7


def clock(t, f, delay=0.0, edge=10e-12):
    """Square clock with mid-rail rising crossings at delay + k/f, 50 % duty, linear edges."""
    T = 1.0 / f
    x = (t - delay) % T
    rise = np.clip(0.5 + x / edge, 0, 1)
    rise_next = np.clip(0.5 + (x - T) / edge, 0, 1)
    fall = np.clip(0.5 - (x - T / 2) / edge, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), rise_next)


T = np.linspace(0, 12e-9, 240001)          # 50 fs steps


def test_divider_locked_at_half():
    full = clock(T, 6e9, 20e-12)
    half = clock(T, 3e9, 45e-12)            # exactly half, fixed phase
    d = vm.divider_lock(T, full, half, VDD)
    assert d["locked"]
    assert d["ratio"] == pytest.approx(2.0, abs=1e-4)
    assert d["count_ratio"] == pytest.approx(2.0)
    assert d["drift"] < 1e-3
    assert d["f_full"] == pytest.approx(6e9, rel=1e-5)


def test_divider_free_running_is_not_locked():
    full = clock(T, 6e9, 20e-12)
    half = clock(T, 3.03e9, 45e-12)         # 1 % fast: the phase drifts 0.01 a cycle
    d = vm.divider_lock(T, full, half, VDD)
    assert not d["locked"]
    # over 20 output cycles the phase walks 20 x 0.01 = 0.2 of an output cycle
    assert d["drift"] == pytest.approx(0.2, abs=0.02)


def test_six_ghz_setting_on_a_known_tuning_law():
    # f = 7.9 GHz / 1.087^code x (1 + 0.38 /V (VCTRL - VDD/2)): code 3 is nearest 6 GHz at
    # VREF (6.151 GHz against 5.659 at code 4), and 6 GHz needs VCTRL = 0.35 - 0.0645 V
    def f_of(code, v):
        return 7.9e9 / 1.087 ** code * (1 + 0.38 * (v - VDD / 2))
    code, v, f = vm.six_ghz_setting(f_of, VDD, list(range(16)))
    assert code == 3
    expect_v = VDD / 2 + (6e9 / (7.9e9 / 1.087 ** 3) - 1) / 0.38
    assert v == pytest.approx(expect_v, abs=1e-6)
    assert f == pytest.approx(6e9, rel=1e-6)


def test_six_ghz_setting_unbracketed_fails():
    def f_of(code, v):
        return 2e9 / 1.087 ** code
    with pytest.raises(vm.BenchError):
        vm.six_ghz_setting(f_of, VDD, list(range(16)))
