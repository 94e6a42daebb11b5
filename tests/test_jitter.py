# ------------------------------------------------------------------------------------------
# test_jitter.py  Known answers for the jitter estimate's measurement code
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import jitter as jt
from model import noise_blocks as nb

K_B = 1.380649e-23


# ------------------------------------------------------------------------------------------
# Integration into rms jitter
# ------------------------------------------------------------------------------------------
def test_flat_spectrum_integrates_to_its_area():
    f = jt.grid()
    s = np.full_like(f, 1e-12)                       # rad^2/Hz
    want = math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * 6e9)
    assert jt.rms_jitter(f, s, 6e9) == pytest.approx(want, rel=1e-6)


def test_falling_spectrum_integrates_to_its_closed_form():
    f = jt.grid()
    s = 1e-2 / f ** 2
    want = math.sqrt(1e-2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 4e9)
    assert jt.rms_jitter(f, s, 4e9) == pytest.approx(want, rel=1e-4)


def test_reference_profile_at_its_corners():
    s = jt.reference_psd([1e4, 1e5, 1e6, 5e7])
    want = [2 * 10 ** (x / 10) for x in (-130, -150, -155, -155)]
    assert s == pytest.approx(want, rel=1e-9)
    assert jt.dbc(s[1]) == pytest.approx(-150.0)


def test_rate_noise_to_phase_noise():
    # white dtau/dt noise W gives S_phi = (f0 / f)^2 W
    assert jt.phase_psd_from_rate(np.array([1e6]), 5e9, 1e-16, 0.0)[0] == pytest.approx(2.5e-9)
    assert jt.phase_psd_from_rate(np.array([1e6]), 5e9, 0.0, 1e-10)[0] == pytest.approx(2.5e-9)


# ------------------------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ------------------------------------------------------------------------------------------
def golden_phases(n, start=0.1):
    g = (math.sqrt(5) - 1) / 2
    return (start + g * np.arange(n)) % 1.0


def h_node0(x):
    return 1e3 * (0.2 + np.cos(2 * np.pi * x) - 0.5 * np.sin(4 * np.pi * x))


def test_isf_fit_of_three_alike_stages():
    # node k is node 0 inverted k sixths of a cycle later
    q = 0.5e-15
    kicks = nb.kick_times(6e9, 0.0)
    node = np.array([k for k, _, _ in kicks])
    phase = np.array([(t * 6e9) % 1.0 for _, t, _ in kicks])
    shift = np.array([(-1) ** k * h_node0(ph - k / 6) for k, ph in zip(node, phase)]) * q
    at = np.linspace(0, 1, 24, endpoint=False)
    for symmetric in (True, False):
        table, resid = jt.isf_table(node, phase, shift, q, at, symmetric=symmetric)
        assert resid < 1e-9
        for k in range(3):
            assert table[k] == pytest.approx((-1) ** k * h_node0(at - k / 6), abs=1e-6)


def test_kicks_cover_the_cycle():
    kicks = nb.kick_times(6e9, 0.0)
    assert len(kicks) == 3 * nb.KICKS_PER_NODE
    universal = np.sort([((t * 6e9) - k / 6) % 1.0 for k, t, _ in kicks])
    gaps = np.diff(np.concatenate([universal, [universal[0] + 1]]))
    assert gaps.max() < 2.5 / len(kicks)
    assert sum(s for _, _, s in kicks) == 0


def test_kick_steps_from_a_drifting_twin():
    period = 200e-12
    kick_t = (8 + 2 * np.arange(12) + golden_phases(12)) * period
    step = 1e-12 * np.sin(np.arange(12))
    ref, kicked = [], []
    for offset in np.arange(6) * period / 6:
        i = np.arange(40)
        e = offset + i * period + 1e-15 * i ** 2          # slow drift of the free ring
        since = e[:, None] - kick_t[None, :]
        settled = (since > 0) * step[None, :] * (1 - np.exp(-np.clip(since, 0, None) / 10e-12))
        ref.append(e)
        kicked.append(e + settled.sum(axis=1))
    got, spread = nb.kick_steps(ref, kicked, kick_t, period)
    assert got == pytest.approx(step, abs=2e-16)
    assert spread < 1e-15


# ------------------------------------------------------------------------------------------
# Sensitivity and noise combined
# ------------------------------------------------------------------------------------------
def test_ring_spectrum_known_answers():
    n_ph = 8
    h = np.zeros((3, n_ph))
    h[0] = [1, 1, 1, 1, -1, -1, -1, -1]        # s/C
    h[1] = 2.0
    white = np.zeros((3, 3, n_ph))
    flick = np.zeros((3, 3, n_ph))
    white[0, 0] = 4.0                           # ring device on node 0
    flick[0, 0, :4] = 9.0                       # its flicker only while h = +1
    flick[1, 1] = 1.0                           # ring device on node 1
    slope = np.ones((3, n_ph))
    white[0, 2] = 1.0                           # bias device reaching nodes 0 and 1
    white[1, 2] = 1.0
    bias = np.array([False, False, True])
    r = jt.ring_spectrum(h, white, flick, slope, bias)
    assert r.thermal_w == pytest.approx(4.0)                    # mean(h^2 W)
    assert r.flicker_k == pytest.approx((0.5 * 3.0) ** 2 + 2.0 ** 2)
    # the bias device adds coherently over both nodes: mean((h0 + h1)^2) = (9 + 1) / 2
    assert r.bias_w == pytest.approx(5.0)
    assert r.bias_k == 0.0


def test_ring_scale():
    assert jt.ring_scale(9.0, 16.0, 4.0) == pytest.approx(16.0 / 7.0)
    assert jt.ring_scale(1.0, 1.0, 4.0) == 1.0
    assert jt.ring_scale(17.0, 1.0, 4.0) == math.inf


def test_divider_variance_is_kt_over_c_over_slew():
    var = jt.divider_variance(20e-12, 0.665, 398.15)
    slew = 0.6 * 0.665 / 20e-12
    assert var == pytest.approx(jt.DIV_EDGES * K_B * 398.15 / jt.DIV_NODE_C / slew ** 2)


# ------------------------------------------------------------------------------------------
# ngspice noise output
# ------------------------------------------------------------------------------------------
RAW = """Title: * test
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_n.x1.m1\tvoltage
\t3\tonoise_n.x1.m1_1overf\tvoltage
\t4\tonoise_n.x1.m1_id\tvoltage
Values:
 0\t1.000000e+06
\t5.000000e-12
\t5.000000e-12
\t4.000000e-12
\t3.000000e-12
 1\t1.000000e+07
\t3.400000e-12
\t3.400000e-12
\t1.264911e-12
\t3.000000e-12
 2\t1.000000e+08
\t3.041381e-12
\t3.041381e-12
\t4.000000e-13
\t3.000000e-12
"""


def test_ascii_raw_and_device_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    raw = nb.read_ascii_raw(path)
    assert raw["frequency"] == pytest.approx([1e6, 1e7, 1e8])
    dn = nb.device_noise(raw, raw["frequency"])
    assert set(dn) == {"n.x1.m1"}
    white, flick = dn["n.x1.m1"]
    assert white == pytest.approx(9e-24, rel=1e-5)               # 3 pA/rtHz at 100 MHz
    assert flick == pytest.approx(16e-24 * 1e6, rel=1e-6)         # K of K / f at 1 MHz


def test_short_raw_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\t3.000000e-12", 1)[0])
    with pytest.raises(nb.BlockError):
        nb.read_ascii_raw(path)


def test_matched_crossings_skip_a_glitch_pair():
    ref = np.arange(10) * 100e-12
    other = np.sort(np.concatenate([ref + 1e-12, [431e-12, 436e-12]]))
    a, b = nb.matched(ref, other, 100e-12)
    assert a == pytest.approx(ref)
    assert b - a == pytest.approx(np.full(10, 1e-12))


def test_header_temperature(tmp_path, monkeypatch):
    hdr = tmp_path / "header.spice"
    hdr.write_text("* ss_hot\n.include models\n.temp 125\n.param vdd=0.665\n")
    assert jt.header_temp(hdr) == 125.0
    hdr.write_text("* no temperature\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ValueError):
        jt.header_temp(hdr)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert jt.header_temp(hdr) == -40.0


def test_sources_add_in_squares():
    f = jt.grid()
    spectra = {k: np.full_like(f, 1e-13) for k in jt.SOURCES if k != "bias"}
    spectra["bias_vco"] = np.full_like(f, 3e-13)
    spectra["bias_cell"] = np.full_like(f, 1e-13)
    out = jt.by_source(spectra)
    assert list(out) == list(jt.SOURCES)
    assert out["bias"] == pytest.approx(np.full_like(f, 4e-13))


def test_bias_breakdown_shares():
    h = np.ones((3, 4))
    slope = np.ones((3, 4))
    white = np.zeros((3, 3, 4))
    white[:, 1] = 1.0                 # 3 coherent nodes: (3 * 1)^2 = 9
    white[:, 2] = 1.0 / 9.0           # (3 / 3)^2 = 1
    bias = np.array([False, True, True])
    got = jt.bias_breakdown(h, white, slope, bias, ["ring", "a", "b"])
    assert got == pytest.approx({"a": 0.9, "b": 0.1})
