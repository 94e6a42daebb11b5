# ------------------------------------------------------------------------------------------
# test_loop.py  Known answers of the loop bench's own code
# ------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


# ------------------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------------------
def test_raw_round_trip(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    vec = {"time": t, "v(xcore.vctrl)": 0.3 + t * 1e6, "i(vdd)": -1e-3 * np.ones_like(t)}
    path = tmp_path / "loop_raw.raw"
    loop.write_raw(path, vec)
    w = loop.read_raw(path)
    assert list(w) == ["time", "v(xcore.vctrl)", "i(vdd)"]
    for k in vec:
        assert w[k] == pytest.approx(vec[k], abs=0)


def test_raw_cut_short(tmp_path):
    # a run stopped early leaves fewer points than the header counts: read what is there
    t = np.linspace(0, 1e-9, 11)
    path = tmp_path / "loop_raw_short.raw"
    loop.write_raw(path, {"time": t, "v(fb)": t})
    data = path.read_bytes()
    path.write_bytes(data[:-8 * 2 * 3 - 4])
    w = loop.read_raw(path)
    assert len(w["time"]) == 7
    assert w["v(fb)"] == pytest.approx(t[:7], abs=0)


# ------------------------------------------------------------------------------------------
# Start of the loop run
# ------------------------------------------------------------------------------------------
def test_next_fb_edge():
    # 9 FULL cycles gone since the last FB edge: the next one 15 cycles after the end
    assert loop.plan_start(17e-9, 15.5e-9, 6e9, 6e9) == pytest.approx(15 / 6e9)
    # at a new frequency the rest of the count runs at that frequency
    assert loop.plan_start(17e-9, 15.5e-9, 6e9, 6.06e9) == pytest.approx(15 / 6.06e9)
    # 22.8 cycles gone: the next edge 0.2 ns on is too soon, so the one after it
    assert loop.plan_start(17e-9, 13.2e-9, 6e9, 6e9) == pytest.approx(1.2 / 6e9 + 4e-9)


def test_initial_conditions():
    text = loop.ic_lines({"xcore.vctrl": 0.30, "xcore.xlpf.vc1": 0.31, "fb": 0.0}, 0.35)
    lines = text.splitlines()
    assert lines[0] == ".ic"
    assert "+ v(xcore.vctrl)=0.35" in lines
    assert "+ v(xcore.xlpf.vc1)=0.35" in lines
    assert "+ v(fb)=0" in lines


# ------------------------------------------------------------------------------------------
# Output run's start and the step run's saves
# ------------------------------------------------------------------------------------------
def test_initial_conditions_of_every_node():
    lines = loop.ic_all({"xcore.vctrl": 0.30, "fb": 0.0}).splitlines()
    assert lines == [".ic", "+ v(fb)=0", "+ v(xcore.vctrl)=0.3"]


def test_save_card_over_continuation_lines():
    vectors = [f"v(n{k})" for k in range(23)]
    lines = loop.save_lines(vectors).splitlines()
    assert len(lines) == 3
    assert lines[0].startswith(".save v(n0) ")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(lines).replace(".save", "").replace("+", "").split() == vectors


def test_charge_of_a_capacitive_load():
    # 1 fF driven at 0.7 V by 10 ps edges: 0.7 fC a rising edge, none back on the falling one
    c, vdd = 1e-15, 0.7
    t = np.linspace(0, 4e-10, 4001)
    v = np.interp(t, [0, 1e-10, 1.1e-10, 2e-10, 2.1e-10, 3e-10, 3.1e-10],
                  [0, 0, vdd, vdd, 0, 0, vdd])
    i_source = -c * np.gradient(v, t)
    q = loop.measure.charge_drawn(t, i_source, 0, 4e-10)
    assert q == pytest.approx(2 * c * vdd, rel=1e-3)


# ------------------------------------------------------------------------------------------
# The core without multiplexer and buffer
# ------------------------------------------------------------------------------------------
def test_loop_level_follows_the_core():
    # every device and load of hurdle_core stays in hurdle_loop but the output stage's
    def cards(name):
        text = (ROOT / "spice" / f"{name}.spice").read_text().splitlines()
        body = text[next(k for k, l in enumerate(text) if l.startswith(".subckt")) + 1:]
        return [l for l in body if l.strip() and not l.startswith(("*", ".ends"))]
    output_stage = ("xmux ", "xbuf ", "CW_MUXOUT ", "CW_SELREF ", "CW_SELFULL ", "CW_SELHALF ",
                    "CW_CLRREF ", "CW_RSTB ", "CW_CLKOUT ")
    core = [l for l in cards("hurdle_core") if not l.startswith(output_stage)]
    loop_cards = cards("hurdle_loop")
    assert [l for l in loop_cards if not l.startswith("CMUX_")] == core
    assert sorted(l.split()[0] for l in loop_cards if l.startswith("CMUX_")) == [
        "CMUX_FULL", "CMUX_HALF", "CMUX_REF"]


def test_mean_over_a_window():
    # a ramp from 0 to 1 V over 1 ns, averaged between samples' instants
    t = np.linspace(0, 1e-9, 5)
    assert loop.window_mean(t, t * 1e9, 0.1e-9, 0.6e-9) == pytest.approx(0.35)
    assert loop.window_mean(t, 0.3 + 0 * t, 0.0, 1e-9) == pytest.approx(0.3)
