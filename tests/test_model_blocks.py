# ------------------------------------------------------------------------------------------
# test_model_blocks.py  Known answers of the block measurements' arithmetic
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import blocks
from model.blocks import Osc

PARAMS = {"rscale": 1.15, "cscale": 0.9, "wire": 2.0, "cw_local": 1.5e-16, "cw_block": 2e-15}

LPF = """* filter
.subckt lpf VCTRL VSS
R1 VCTRL VC1 {10k*rscale} m=1
C1 VC1 VSS {10p*cscale} m=1
C2 VCTRL VSS {0.5p*cscale} m=1
CW1 VC1 VSS {cw_local*wire*cscale}
.ends
"""

CORE = """.subckt hurdle_core VDD VSS VCTRL FULL
xlpf VCTRL VSS lpf
CW_VCTRL VCTRL VSS {cw_block*wire*cscale}
CW_FULL FULL VSS {cw_block*wire*cscale}
.ends hurdle_core
"""


BANDS = """.subckt vco VDD VSS VCTRL BT0 BT1 BT2 P0 FULL
NGN ngd VCTRL ngs VSS nmos_slvt l=40n nfin=8 m=40
CB0_0 P0 x0_0 {5.8f*cscale} m=1
NB0_0 x0_0 BT0 VSS VSS nmos_rvt l=20n nfin=16 m=1
CB0_1 P0 x0_1 {6.22f*cscale} m=1
NB0_1 x0_1 BT1 VSS VSS nmos_rvt l=20n nfin=17 m=1
CB0_2 P0 x0_2 {6.7f*cscale} m=1
NB0_2 x0_2 BT2 VSS VSS nmos_rvt l=20n nfin=19 m=1
.ends
"""


def test_spice_values():
    assert blocks.spice_value("{10k*rscale}", PARAMS) == pytest.approx(11.5e3)
    assert blocks.spice_value("0.5p", {}) == pytest.approx(0.5e-12)
    assert blocks.spice_value("{cw_block*wire*cscale + 2f}", PARAMS) == pytest.approx(5.6e-15)
    assert blocks.spice_value("1meg", {}) == pytest.approx(1e6)
    assert blocks.spice_value("{1.5e-3*2}", {}) == pytest.approx(3e-3)


def test_filter_from_netlists():
    r1, c1, c2 = blocks.filter_from_text(LPF, CORE, PARAMS)
    assert r1 == pytest.approx(11.5e3)
    assert c1 == pytest.approx(9e-12 + 1.5e-16 * 2 * 0.9)
    assert c2 == pytest.approx(0.45e-12 + 2e-15 * 2 * 0.9)


def test_filter_rejects_a_stray_element():
    with pytest.raises(blocks.BlockError):
        blocks.filter_from_text(LPF.replace("C2 VCTRL VSS", "C2 VCTRL VDD"), CORE, PARAMS)


def test_mismatch_over_the_window_only():
    # 0.1 .. 0.9 VDD in 0.05 steps; 30 % apart at 0.1 VDD (outside), 4 % at 0.8 VDD (inside)
    up = [50e-6] * 17
    dn = [50e-6] * 17
    dn[0] = 65e-6
    dn[14] = 52e-6
    assert blocks.mismatch_pct(0.7, up, dn) == pytest.approx(100 * 2 / 51)


def test_tuning_table_filled_by_band_steps_and_shapes():
    vdd, step, kf = 0.7, 1.09, 0.4

    def law(c, v):
        return 8e9 / step ** c * math.exp(kf * (v - vdd / 2))

    runs = {}
    kmid = blocks.VCO_FRACS.index(0.5)
    for c in (2, 5, 9):
        runs[(c, kmid)] = Osc(law(c, vdd / 2), 0.0)
    for k, frac in enumerate(blocks.VCO_FRACS):
        runs[(5, k)] = Osc(law(5, frac * vdd), 0.0)
    vctrl, table = blocks.fill_table(vdd, runs)
    assert vctrl == pytest.approx([x * vdd for x in blocks.VCO_FRACS])
    for c in (0, 3, 5, 12, 15):
        assert table[c] == pytest.approx([law(c, v) for v in vctrl], rel=1e-12)


def test_band_guess_from_the_nearest_code():
    known = {4: 5.0e9, 8: 3.5e9}
    assert blocks.band_guess({}, 3) is None
    assert blocks.band_guess(known, 5) == pytest.approx(0.85 * 5.0e9 / 1.095)
    assert blocks.band_guess(known, 2) == pytest.approx(0.85 * 5.0e9 * 1.080 ** 2)
    assert blocks.band_guess(known, 7) == pytest.approx(0.85 * 3.5e9 * 1.080)


def test_pump_sweep_points_by_voltage(tmp_path):
    vdd = 0.7
    volts = [round(0.1 + 0.05 * k, 2) * vdd for k in range(18)]        # one past the last
    lines = [" v-sweep i(vctl)"] + [f" {v:.12e} {-(1e-6 + v * 1e-5):.12e}" for v in volts]
    path = tmp_path / "dn_c3.txt"
    path.write_text("\n".join(lines) + "\n")
    got = blocks.sweep_points(path, vdd, -1.0)
    assert len(got) == len(blocks.CP_FRACS)
    assert got[8] == pytest.approx(1e-6 + 0.5 * vdd * 1e-5)
    path.write_text("\n".join(lines[:10]) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.sweep_points(path, vdd, -1.0)


def test_count_of_full_and_half():
    f, vdd = 5e9, 0.7
    t = np.arange(0, 6e-9, 1e-12)
    full = vdd / 2 * (1 + np.sin(2 * np.pi * f * t))
    # HALF rises 30 ps after every second FULL rising edge
    half = vdd / 2 * (1 + np.sin(np.pi * f * (t - 30e-12)))
    o = blocks.count("test", t, full, half, vdd / 2, 0.1e-9, 5.9e-9, 10)
    assert o.f == pytest.approx(f, rel=1e-6)
    assert o.t_half == pytest.approx(30e-12, abs=0.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.count("test", t, full, full, vdd / 2, 0.1e-9, 5.9e-9, 10)
    with pytest.raises(blocks.BlockError):
        blocks.count("test", t, full, half, vdd / 2, 3.5e-9, 5.9e-9, 10)


def test_final_state_leaves_out_sources_and_internal_nodes(tmp_path):
    from model import rawfile
    t = np.linspace(0, 1e-9, 5)
    path = tmp_path / "state.raw"
    rawfile.write_raw(path, {"time": t, "v(xt.q)": t * 1e8, "v(vdd)": t * 0 + 0.7,
                             "v(xt.n1#d)": t, "i(vdd)": t, "v(fb)": 0.7 - t * 1e8})
    w = rawfile.read_raw(path)
    assert rawfile.final_state(w, {"vdd"}) == pytest.approx({"xt.q": 0.1, "fb": 0.6})


# ------------------------------------------------------------------------------------------
# Oscillator and divider decks
# ------------------------------------------------------------------------------------------
def test_off_band_nodes_of_a_code(monkeypatch):
    monkeypatch.setattr(blocks, "netlist_text", lambda cell: BANDS)
    assert blocks.off_band_nodes("vco", 1) == ["x0_1", "x0_2"]
    assert blocks.off_band_nodes("vco", 0) == ["x0_0", "x0_1", "x0_2"]
    assert blocks.off_band_start(15, 0.7, {"xvco": "vco"}) == ""
    with pytest.raises(blocks.BlockError):
        blocks.off_band_nodes("vco", 3)


def test_oscillator_deck_loads_and_start(monkeypatch):
    monkeypatch.setattr(blocks, "netlist_text", lambda cell: BANDS.replace("vco", cell))
    body = blocks.osc_body(2, 0.33, 0.7)
    # FULL and HALF carry the core's gates, no lumped stand-in
    assert "2f" not in body
    for dev in ("Nsk1 sck full", "Nmf1 cbf full", "Nhtp vddl half", "Nmh1 cbh half", "Nshp vddl half"):
        assert dev in body
    # only the switches that are off start at OFF_BAND_START of VDD
    start = f"{blocks.OFF_BAND_START * 0.7:.4f}"
    assert f"v(xvco.x0_2)={start}" in body and f"v(xilfd.x0_2)={start}" in body
    assert "x0_1)" not in body


def test_divider_deck_half_loads():
    body = blocks.divider_body(8, 3e9)
    assert "xt vdd 0 half" in body and "Nmh1 cbh half vsup" in body
    # the tspc itself is in: no stand-in for its gates
    assert "Nhtp" not in body and "2f" not in body


def test_straight_pieces_stay_within_the_tolerance():
    t = np.linspace(0, 100e-12, 401)
    v = 0.7 / (1 + np.exp(-(t - 50e-12) / 5e-12))
    keep = blocks.straight_pieces(t, v, 1e-3)
    assert keep[0] == 0 and keep[-1] == len(t) - 1
    assert len(keep) < len(t) / 4
    assert np.max(np.abs(np.interp(t, t[keep], v[keep]) - v)) <= 1e-3


def test_fb_drive_replays_mb_period_by_period():
    div = blocks.Divider(t_tspc=30e-12, fb0=10e-9, mb_lead=0.1e-9,
                         mb=[(0.0, 0.6), (0.1e-9, 0.7), (0.12e-9, 0.0), (0.5e-9, 0.7), (1e-9, 0.6)])
    body = blocks.fb_drive(div, 1e-9, 5e-9)
    # MB holds its first sample until the record's start, a lead before FB's first rise
    assert body.startswith("Bmb mb 0 V = time < 4.900000000e-09 ? 0.60000 : pwl(")
    pwl = body[body.index("\n+"):body.index(")\n* FB")].replace("+", " ").replace(",", " ").split()
    phases = [float(x) for x in pwl[0::2]]
    # one period's phases, closed at 1 on the first sample, and no breakpoint by time
    assert phases == [0.0, 0.1, 0.12, 0.5, 1.0] and pwl[-1] == "0.60000"
    assert "PWL(" not in body
    assert "Nfbn fb mb 0 0 nmos_rvt l=20n nfin=2" in body and "Nfbp fb mb vsup vsup pmos_rvt" in body
