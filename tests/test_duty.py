# ------------------------------------------------------------------------------------------
# test_duty.py  Known answers for the duty bench's counting and band
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402

VDD = 0.7


# ---- the logic's constants -------------------------------------------------------------------

def test_constants_of_the_logic():
    c = duty.logic_constants()
    assert c["WINDOW"] in (128, 256)
    # the band's edges are the counts nearest inside 45 and 55 % of the window
    assert c["LOW"] == int(np.ceil(0.45 * c["WINDOW"]))
    assert c["HIGH"] == int(np.floor(0.55 * c["WINDOW"]))


def test_constants_missing(tmp_path):
    p = tmp_path / "duty_count.sv"
    p.write_text("localparam int WINDOW = 128;\nlocalparam int LOW = 58;\n")
    with pytest.raises(duty.BenchError):
        duty.logic_constants(p)


def test_constants_read_from_text(tmp_path):
    p = tmp_path / "duty_count.sv"
    p.write_text("  localparam int WINDOW = 256;\n  localparam int LOW    = 116;\n"
                 "  localparam int HIGH   = 140;\n")
    assert duty.logic_constants(p) == {"WINDOW": 256, "LOW": 116, "HIGH": 140}


# ---- band and flags --------------------------------------------------------------------------

@pytest.mark.parametrize("count, out", [(0, True), (57, True), (58, False), (64, False),
                                        (70, False), (71, True), (128, True)])
def test_out_of_band_at_128(count, out):
    assert duty.out_of_band(count, 58, 70) is out


def test_flag_wrong_for_each_tested_duty():
    # right: out of band at 40, 43, 57, 60 and in band at 47, 50, 53
    for label, count in [(40, 51), (43, 55), (57, 73), (60, 77)]:
        assert not duty.flag_wrong(label, count, 58, 70)
    for label, count in [(47, 60), (50, 64), (53, 68)]:
        assert not duty.flag_wrong(label, count, 58, 70)
    # wrong: a reading that crossed the band's edge
    assert duty.flag_wrong(43, 58, 58, 70)
    assert duty.flag_wrong(47, 57, 58, 70)
    assert duty.flag_wrong(53, 71, 58, 70)
    assert duty.flag_wrong(57, 70, 58, 70)


# ---- samples and counts ----------------------------------------------------------------------

def test_sample_times_fall_half_a_period_after_each_decision():
    t = duty.sample_times(128, first=1e-9, settle=3, period=4e-9)
    assert len(t) == 128
    assert t[0] == pytest.approx(1e-9 + 3 * 4e-9 + 2e-9)
    assert np.allclose(np.diff(t), 4e-9)


def q_wave(bits, first=1e-9, period=4e-9, delay=80e-12, edge=15e-12):
    """Q as the sensor makes it: each bit from `delay` after a rising edge of REF, with
    finite edges, on an uneven time grid."""
    rng = np.random.default_rng(5)
    t = np.sort(np.concatenate([np.linspace(0, first + (len(bits) + 1) * period, 20001),
                                rng.uniform(0, first + len(bits) * period, 3000)]))
    q = np.zeros_like(t)
    level = 0
    for k, b in enumerate(bits):
        t0 = first + k * period + delay
        ramp = np.clip((t - t0) / edge, 0, 1)
        seg = t >= t0
        q[seg] = VDD * (level + (b - level) * ramp[seg])
        level = b
    return t, q


def test_count_of_a_known_stream():
    bits = [((k + 1) * 55) // 128 - (k * 55) // 128 for k in range(128)]
    bits = [1, 0, 1] + bits            # three cycles before the window
    t, q = q_wave(bits)
    times = duty.sample_times(128, first=1e-9, settle=3, period=4e-9)
    assert duty.count_ones(t, q, times, VDD) == 55


def test_count_of_all_ones_and_none():
    times = duty.sample_times(128, first=1e-9, settle=3, period=4e-9)
    t, q = q_wave([1] * 131)
    assert duty.count_ones(t, q, times, VDD) == 128
    t, q = q_wave([0] * 131)
    assert duty.count_ones(t, q, times, VDD) == 0


def test_mid_rail_sample_fails():
    times = duty.sample_times(4, first=1e-9, settle=0, period=4e-9)
    t = np.linspace(0, 20e-9, 2001)
    q = np.full_like(t, VDD / 2)
    with pytest.raises(duty.BenchError):
        duty.count_ones(t, q, times, VDD)


def test_run_shorter_than_the_window_fails():
    times = duty.sample_times(128, first=1e-9, settle=3, period=4e-9)
    t, q = q_wave([1] * 20)
    t, q = t[t < 60e-9], q[t < 60e-9]
    with pytest.raises(duty.BenchError):
        duty.count_ones(t, q, times, VDD)


# ---- source ----------------------------------------------------------------------------------

def test_source_high_takes_off_the_buffer_shift():
    assert duty.source_high(50, 0.0) == pytest.approx(duty.T_CLK / 2)
    assert duty.source_high(40, 1e-12) == pytest.approx(0.4 * duty.T_CLK - 1e-12)


# ---- the loop's leak -------------------------------------------------------------------------

def test_model_at_half_alternates():
    assert duty.model_ones(0.5, 400e-9, 128) == 64


def test_model_counts_within_one_of_the_duty():
    for d in (0.40, 0.43, 0.47, 0.53, 0.57, 0.60):
        assert abs(duty.model_ones(d, 400e-9, 128) - d * 128) <= 1.5


def test_leak_error_falls_with_rc():
    duties = np.linspace(0.40, 0.60, 41)
    fast = duty.leak_error(100e-9, 2048, duties)
    chosen = duty.leak_error(400e-9, 2048, duties)
    assert fast > 1.5
    assert chosen < 0.5


# ---- the planted fault's own check -----------------------------------------------------------

class FakeRuns:
    """Runs with a known true duty and a known count: no simulation."""

    def __init__(self, ones: int, true: float):
        self.ones, self.true = ones, true
        self.runs, self.cpu_s = 0, 0.0

    def true_duty(self, name: str, high: float) -> float:
        return 0.5 if name == "buffer_shift" else self.true

    def reading(self, label: int, high: float, window: int) -> dict:
        return {"ones": self.ones, "power_w": 0.0, "step": 0}


@pytest.mark.parametrize("ones, code", [(64, 0), (65, 0), (66, 1), (128, 1), (0, 1)])
def test_fault_check_fails_past_the_limit(ones, code, capsys):
    assert duty.fault_check(FakeRuns(ones, 0.5), 128, 1) == code
    out = capsys.readouterr().out
    assert ("duty check failed" in out) == bool(code)


def test_chop_edges_split_the_window():
    """CH is high before the window, low for its first 64 decisions and high for its last 64:
    each decision takes the level CH has at its rising edge of REF."""
    period, first, settle = 4e-9, 1e-9, 16
    fall, rise = duty.chop_edges(128, first=first, settle=settle, period=period)
    decisions = duty.sample_times(128, first=first, settle=settle, period=period) - period / 2
    before = first + np.arange(settle) * period
    assert np.all(before < fall)
    low = (decisions > fall) & (decisions < rise)
    assert low.sum() == 64 and np.all(low[:64])
    assert np.all(decisions[64:] > rise)


# ---- the true-duty runs' input path ----------------------------------------------------------

SENSOR = """** sch_path: duty.sch
.subckt duty VDD VSS CLK CK EN CH Q
*.PININFO VDD:B VSS:B CLK:I CK:I EN:I CH:I Q:O
NenP ENB EN VDD VDD pmos_rvt l=20n nfin=1 m=1
NenN ENB EN VSS VSS nmos_rvt l=20n nfin=1 m=1
Ni1p C1 CLK VDD VDD pmos_rvt l=20n nfin=2 m=1
Ni1n C1 CLK VSS VSS nmos_rvt l=20n nfin=2 m=1
Ni2p C2 C1 VDD VDD pmos_rvt l=20n nfin=4 m=1
Ni2n C2 C1 VSS VSS nmos_rvt l=20n nfin=4 m=1
NtP B ENB C2 VDD pmos_rvt l=20n nfin=2 m=1
NtN B EN C2 VSS nmos_rvt l=20n nfin=2 m=1
R1 B X {1meg*rscale} m=1
R2 F X {1meg*rscale} m=1
CX X VSS {400f*cscale} m=1
NgXn GP CHB X VSS nmos_rvt l=20n nfin=2 m=1
Nf1p F QI VDD VDD pmos_rvt l=20n nfin=2 m=1
CW5 X VSS {cw_local*wire*cscale}
CW6 F VSS {cw_local*wire*cscale}
.ends
.subckt outbuf VDD VSS IN OUT
N1 o1 IN VDD VDD pmos_rvt l=20n nfin=2 m=1
.ends
"""


def test_input_path_keeps_only_clk_to_x(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(SENSOR)
    text = duty.input_path(p)
    lines = text.splitlines()
    assert lines[0] == ".subckt duty_input VDD VSS CLK CK EN CH Q"
    assert lines[-1] == ".ends"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["NenP", "NenN", "Ni1p", "Ni1n", "Ni2p", "Ni2n", "NtP", "NtN", "R1", "CX", "CW5"]


def test_input_path_missing_net_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(SENSOR.replace("NtP B ENB", "NtP BX ENB").replace("NtN B EN", "NtN BX EN")
                 .replace("R1 B X", "R1 BX X"))
    with pytest.raises(duty.BenchError):
        duty.input_path(p)


def test_input_path_without_sensor_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(SENSOR.replace(".subckt duty ", ".subckt sensor "))
    with pytest.raises(duty.BenchError):
        duty.input_path(p)


def test_input_path_unknown_line_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(SENSOR.replace("R2 F X {1meg*rscale} m=1", "R2 F X\n+ {1meg*rscale} m=1"))
    with pytest.raises(duty.BenchError):
        duty.input_path(p)


def test_input_path_of_the_built_sensor():
    cells = Path(__file__).resolve().parent.parent / "build" / "netlist" / "duty.spice"
    if not cells.exists():
        pytest.fail("build/netlist/duty.spice missing: run make netlists first")
    names = [line.split()[0] for line in duty.input_path(cells).splitlines()[1:-1]]
    assert {"Ni1p", "Ni1n", "Ni2p", "Ni2n", "NtP", "NtN", "R1", "CX"} <= set(names)
    assert not {"R2", "NinX", "NinM", "NoP", "NoN"} & set(names)
