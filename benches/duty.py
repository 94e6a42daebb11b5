#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# duty.py  Duty bench: the duty-cycle sensor's reading of CLKOUT
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from hurdle import measure, spice  # noqa: E402

# ---- settings --------------------------------------------------------------------------------

F_CLK       = 6.0e9
T_CLK       = 1 / F_CLK
T_REF       = 4e-9                 # REF, 250 MHz
DUTIES      = (40, 43, 47, 50, 53, 57, 60)
IN_BAND     = (47, 50, 53)         # the duties whose reading must raise no flag
CLK_EDGE    = 10e-12               # ideal source's edges into outbuf
REF_EDGE    = 20e-12
REF_FIRST   = 1.0e-9               # REF's first rising edge
SETTLE      = 16                   # REF cycles before the window, chopped (CH high): X moves
                                   # 3 mV or more a cycle, so from 2 mV above M it reaches
                                   # its chopped balance point within 16 cycles for any offset
                                   # under 45 mV (3.6 sigma at tt)
X_START     = 2e-3                 # X above M at the start, so the first decision is clear
# reading runs: gear at 4 ps reads B's mean within 0.2 points of gear at 1 ps (tt and ss_hot,
# 43 %); again at 3 ps after "timestep too small". Trap at 6 ps, a third cheaper, stopped in
# six of seven runs at ff_cold (failure note 'duty bench: cost of the logic's window').
STEPS       = (("gear", 4e-12), ("gear", 3e-12))
TRUE_STEP   = 0.5e-12              # true-duty runs: fine steps, so edges are read to 0.01 ps
TRUE_NS     = 2.0                  # true-duty runs: length, the cycles after TRUE_FROM measured
TRUE_FROM   = 0.5                  # ns. CLK settles within its first cycle: measured from 0.17 ns
                                   # it gave the duty of 1.5 to 3 ns within 1e-6 points at tt
INPUT_NETS  = ("VDD", "VSS", "CLK", "EN", "ENB", "C1", "C2", "B", "X")
                                   # true-duty runs: the sensor's input path, all of CLK's load
TAIL        = 20e-12               # reading runs: end this long after the last sample
MOST_JOBS   = 3                    # ngspice runs at a time at most, one thread each
GROSS       = 10.0                 # points: a reading this far off stops the runs not begun
RTL         = ROOT / "rtl" / "duty_count.sv"
CHECK_DUTY  = 50                   # own check: the duty cycle read
CHECK_LIMIT = 1.5                  # own check: duty_reading's limit, points


class BenchError(RuntimeError):
    pass


# ---- the logic's window and band -------------------------------------------------------------

def logic_constants(path: Path = RTL) -> dict[str, int]:
    """WINDOW, LOW and HIGH of the readout logic, read from its source."""
    text = path.read_text()
    out = {}
    for name in ("WINDOW", "LOW", "HIGH"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not m:
            raise BenchError(f"{path.name}: no localparam {name}")
        out[name] = int(m.group(1))
    return out


def out_of_band(count: int, low: int, high: int) -> bool:
    """The logic's flag: the window's count outside low..high."""
    return count < low or count > high


def flag_wrong(label: int, count: int, low: int, high: int) -> bool:
    """The flag of a tested duty is wrong: raised at 47, 50 or 53 %, or not raised elsewhere."""
    return out_of_band(count, low, high) != (label not in IN_BAND)


# ---- reading ---------------------------------------------------------------------------------

def sample_times(window: int, first: float = REF_FIRST, settle: int = SETTLE,
                 period: float = T_REF) -> np.ndarray:
    """The logic takes Q on REF's falling edge, half a period after the decision's rising
    edge: one sample for each rising edge of the window."""
    k = np.arange(settle, settle + window)
    return first + k * period + period / 2


def count_ones(t: np.ndarray, q: np.ndarray, times: np.ndarray, vdd: float) -> int:
    """Samples of Q above VDD/2 at the given times; a sample within 0.1 VDD of the
    threshold is no logic level, and the reading fails."""
    if times[-1] > t[-1]:
        raise BenchError("the run ends before the window's last sample")
    v = np.interp(times, t, q)
    if np.any(np.abs(v - vdd / 2) < 0.1 * vdd):
        bad = times[np.abs(v - vdd / 2) < 0.1 * vdd][0]
        raise BenchError(f"Q is mid-rail at the sample at {bad * 1e9:.3f} ns")
    return int(np.count_nonzero(v > vdd / 2))


def source_high(label: int, shift: float) -> float:
    """High time of the ideal source (between its 50 % points) for a duty at the buffer's
    output, given the buffer's own widening of a high pulse (shift, s)."""
    return label / 100 * T_CLK - shift


# ---- the loop's leak -------------------------------------------------------------------------

def model_ones(duty: float, rc: float, cycles: int, x0: float = 0.501, period: float = T_REF) -> int:
    """Ones of the loop's ideal model over `cycles` decisions: X (in VDD) steps exactly as an
    RC node driven through R1 by B's mean and through R2 by F = 1 - Q, and Q is X > 1/2 at
    each REF edge. The currents fall as X rises, so the model keeps the loop's leak and
    nothing else (no offset, ideal edges)."""
    x, ones = x0, 0
    a = np.exp(-2 * period / rc)               # X's time constant is RC/2 through R1 || R2
    for _ in range(cycles):
        q = 1 if x > 0.5 else 0
        ones += q
        target = (duty + 1 - q) / 2
        x = target + (x - target) * a
    return ones


def leak_error(rc: float, cycles: int = 4096, duties=None) -> float:
    """Largest |ones/cycles - duty| of the model over 40 to 60 %, in points."""
    duties = np.linspace(0.40, 0.60, 201) if duties is None else duties
    return max(abs(100 * (model_ones(d, rc, cycles) / cycles - d)) for d in duties)


# ---- decks -----------------------------------------------------------------------------------

def chop_edges(window: int, first: float = REF_FIRST, settle: int = SETTLE,
               period: float = T_REF) -> tuple[float, float]:
    """CH's fall and rise: at the falling edges of REF before the window's first decision and
    before its middle one, as the readout logic drives it. The window holds half its
    decisions unchopped, then half chopped, and starts where a chopped half ends."""
    fall = first + (settle - 1) * period + period / 2
    rise = first + (settle + window // 2 - 1) * period + period / 2
    return fall, rise


def chop_source(window: int = 128) -> str:
    """CH high before and after the unchopped half of the window, 20 ps edges."""
    fall, rise = chop_edges(window)
    e = REF_EDGE / 2
    return (f"Vch ch 0 pwl(0 {{vdd}} {fall - e:.5e} {{vdd}} {fall + e:.5e} 0 "
            f"{rise - e:.5e} 0 {rise + e:.5e} {{vdd}})")


def clk_source(high: float) -> str:
    """6 GHz pulse: high for `high` between its 50 % points, first edge at 0.1 ns."""
    return (f"Vin in 0 pulse(0 {{vdd}} 0.1n {CLK_EDGE:.3e} {CLK_EDGE:.3e} "
            f"{high - CLK_EDGE:.6e} {T_CLK:.9e})")


# outbuf with cload as CLKOUT, the sensor on CLKOUT, wires between blocks
CORE = """Vddb vddb 0 {vdd}
Vdds vdds 0 {vdd}
xb vddb 0 in clk outbuf
Cload clk 0 {cload*cscale}
Cwclk clk 0 {cw_block*wire*cscale}
Cwck ck 0 {cw_block*wire*cscale}
Cwen en 0 {cw_block*wire*cscale}
Cwq q 0 {cw_block*wire*cscale}
Cwch ch 0 {cw_block*wire*cscale}
xs vdds 0 clk ck en ch q {sensor}
"""


def core(sensor: str = "duty") -> str:
    """The bench's blocks with the sensor subcircuit named `sensor`."""
    return CORE.replace("{sensor}", sensor)


def input_path(cells: Path) -> str:
    """The sensor's elements whose nodes all lie on its input path (INPUT_NETS), as the
    subcircuit duty_input: the EN inverter, both input inverters, the gate on B, R1, CX and
    their wires. The rest hangs on X behind R1's 1 M, or on EN's ideal source, and leaves
    CLK alone."""
    lines = cells.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+duty\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"{cells.name}: {len(starts)} subcircuits named duty")
    head = lines[starts[0]]
    keep, seen = [], set()
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        kind = words[0][0].upper()
        if kind not in "NRC" or line.lstrip().startswith("+"):
            raise BenchError(f"{cells.name}: unexpected line in duty: {line.strip()}")
        nodes = words[1:5] if kind == "N" else words[1:3]
        if all(n in INPUT_NETS for n in nodes):
            keep.append(line)
            seen.update(nodes)
    else:
        raise BenchError(f"{cells.name}: duty has no .ends")
    if seen != set(INPUT_NETS):
        raise BenchError(f"{cells.name}: the input path of duty lacks {sorted(set(INPUT_NETS) - seen)}")
    words = head.split()
    return "\n".join([" ".join(words[:1] + ["duty_input"] + words[2:])] + keep + [".ends"]) + "\n"


def true_deck(hdr: Path, cells: Path, high: float) -> str:
    """The buffer and the sensor's input path: CLK's duty at fine steps."""
    return f"""* duty bench: CLK's duty cycle
.include {hdr}
.include {cells}
{input_path(cells)}* abstol 100 pA: EN's and CK's sources drive gates alone
.option method=gear abstol=1e-10
.save v(clk)
{clk_source(high)}
{core("duty_input")}Ven en 0 {{vdd}}
Vch ch 0 0
Vck ck 0 0
* Q held low: the input path leaves it undriven
Vq q 0 0
.tran 1p {TRUE_NS}n 0 {TRUE_STEP:.2e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata true.txt v(clk)
.endc
.end
"""


def reading_deck(hdr: Path, cells: Path, high: float, tstop: float, method: str,
                 maxstep: float, sensor: str = "duty", extra: str = "", window: int = 128) -> str:
    """The reading run; `extra` holds subcircuits of the deck's own, such as a sensor under
    threshold mismatch named `sensor`."""
    return f"""* duty bench: the sensor's reading
.include {hdr}
.include {cells}
{extra}* abstol 100 pA: EN's and CK's sources drive gates alone
.option method={method} abstol=1e-10
.save v(q) i(vdds)
{clk_source(high)}
{core(sensor)}Ven en 0 {{vdd}}
{chop_source(window)}
Vck ck 0 pulse(0 {{vdd}} {REF_FIRST - REF_EDGE / 2:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.4e} {T_REF:.4e})
* the loop near its pattern: X just above M, both near VDD/2
.ic v(xs.x)={{vdd/2+{X_START}}} v(xs.m)={{vdd/2}}
.tran 1p {tstop:.6e} 0 {maxstep:.2e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata reading.txt v(q) i(vdds)
.endc
.end
"""


# ---- runs ------------------------------------------------------------------------------------

class Runs:
    """One bench at one corner: a folder a run, the CPU of every ngspice run."""

    def __init__(self, corner: str, kind: str = ""):
        self.corner = corner
        base = os.environ.get("SIGNOFF_DIR")
        name = f"duty_{kind}_{corner}" if kind else f"duty_{corner}"
        self.work = (Path(base) if base else ROOT / "build" / "run" / name).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
        self.cpu_s = 0.0
        self.runs = 0
        self.retries = 0
        self.lock = threading.Lock()

    def _one(self, name: str, text) -> Path:
        wd = self.work / name
        hdr, cells = spice.prepare(wd, self.corner)
        deck = wd / f"{name}.sp"
        deck.write_text(text(hdr, cells))
        try:
            _, cpu = spice.run_cpu(deck, wd)
        except spice.SpiceError as err:
            with self.lock:
                self.cpu_s += getattr(err, "cpu_s", 0.0)
                self.runs += 1
            raise
        with self.lock:
            self.cpu_s += cpu
            self.runs += 1
        return wd

    def true_duty(self, name: str, high: float) -> float:
        wd = self._one(name, lambda h, c: true_deck(h, c, high))
        w = measure.read_wrdata(wd / "true.txt")
        return measure.duty(w["time"], w["v(clk)"], self.vdd / 2, TRUE_FROM * 1e-9, TRUE_NS * 1e-9)

    def reading(self, label: int, high: float, window: int, tag: str = "", sensor: str = "duty",
                extra: str = "") -> dict:
        times = sample_times(window)
        tstop = times[-1] + TAIL
        for k, (method, step) in enumerate(STEPS):
            name = f"reading_{tag}{label}" + (f"_step{k}" if k else "")
            try:
                wd = self._one(name, lambda h, c: reading_deck(h, c, high, tstop, method, step,
                                                               sensor, extra, window))
                break
            except spice.SpiceError as err:
                if "timestep too small" not in str(err).lower() or k + 1 == len(STEPS):
                    raise
                with self.lock:
                    self.retries += 1
                print(f"reading at {label} % stopped ({method}, {step * 1e12:.0f} ps); once more "
                      f"with {STEPS[k + 1][0]} at {STEPS[k + 1][1] * 1e12:.0f} ps", file=sys.stderr)
        path = wd / "reading.txt"
        w = measure.read_wrdata(path)
        t = w["time"]
        ones = count_ones(t, w["v(q)"], times, self.vdd)
        # supply power over the window
        m = (t >= times[0] - T_REF / 2) & (t <= times[-1] - T_REF / 2)
        i = -w["i(vdds)"][m]
        power = float(np.trapezoid(i, t[m]) / (t[m][-1] - t[m][0]) * self.vdd)
        path.unlink()                      # 10 MB a run: the log keeps the run's record
        return {"ones": ones, "power_w": power, "step": k}


# ---- bench -----------------------------------------------------------------------------------

def fault_check(r: Runs, window: int, jobs: int) -> int:
    """One reading at CHECK_DUTY through the bench's own runs, against its true duty: exits
    non-zero when the reading is more than CHECK_LIMIT points off."""
    d50 = r.true_duty("buffer_shift", 0.5 * T_CLK)
    shift = (d50 - 0.5) * T_CLK
    high = source_high(CHECK_DUTY, shift)
    with ThreadPoolExecutor(jobs) as ex:
        got = ex.submit(r.reading, CHECK_DUTY, high, window)
        true = ex.submit(r.true_duty, f"true_{CHECK_DUTY}", high)
        got, true = got.result(), true.result()
    reading = 100 * got["ones"] / window
    error = abs(reading - 100 * true)
    print(f"buffer_shift_ps = {shift * 1e12:.3f}")
    print(f"true_pct_{CHECK_DUTY} = {100 * true:.3f}")
    print(f"reading_pct_{CHECK_DUTY} = {reading:.3f}")
    print(f"check_error_pct = {error:.3f}")
    print(f"spice_runs = {r.runs}")
    print(f"cpu_s = {r.cpu_s:.0f}")
    if error > CHECK_LIMIT:
        print(f"duty check failed: the reading at {CHECK_DUTY} % is {error:.3f} points off, "
              f"more than {CHECK_LIMIT} points")
        return 1
    print(f"duty check passed: the reading at {CHECK_DUTY} % is {error:.3f} points off")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="duty bench: the duty-cycle sensor's reading of CLKOUT")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--fault-check", action="store_true",
                    help=f"one reading at {CHECK_DUTY} %%, exit 1 when it is more than "
                         f"{CHECK_LIMIT} points off (the planted fault's own check)")
    args = ap.parse_args(argv)
    t_start = time.time()
    logic = logic_constants()
    window, low, high_count = logic["WINDOW"], logic["LOW"], logic["HIGH"]
    jobs = spice.workers(MOST_JOBS)
    r = Runs(args.corner, "check" if args.fault_check else "")
    if args.fault_check:
        return fault_check(r, window, jobs)

    # the buffer's widening of a high pulse, from a 50 % source
    d50 = r.true_duty("buffer_shift", 0.5 * T_CLK)
    shift = (d50 - 0.5) * T_CLK
    print(f"buffer_shift_ps = {shift * 1e12:.3f}")

    # reading runs first (the long ones), then the true-duty runs in the workers left over.
    # A reading more than GROSS points from its duty cycle means a broken loop, which fails
    # the rows whatever the other readings are: the readings not yet begun are left, and each
    # one left counts as a wrong flag.
    highs = {d: source_high(d, shift) for d in DUTIES}
    got = {}
    with ThreadPoolExecutor(jobs) as ex:
        reads = {ex.submit(r.reading, d, highs[d], window): d for d in DUTIES}
        trues = {d: ex.submit(r.true_duty, f"true_{d}", highs[d]) for d in DUTIES}
        try:
            for f in as_completed(reads):
                if f.cancelled():
                    continue
                d = reads[f]
                got[d] = f.result()
                if abs(100 * got[d]["ones"] / window - d) > GROSS:
                    for other in reads:
                        other.cancel()
            true = {d: trues[d].result() for d in DUTIES}
        except Exception:
            # a failed run fails the bench: the runs not begun are left
            for other in list(reads) + list(trues.values()):
                other.cancel()
            raise
    skipped = [d for d in DUTIES if d not in got]

    print(f"window_cycles = {window}")
    print(f"band_low_count = {low}")
    print(f"band_high_count = {high_count}")
    errors, wrong = [], len(skipped)
    for d in DUTIES:
        if d in skipped:
            continue
        ones = got[d]["ones"]
        reading = 100 * ones / window
        errors.append(abs(reading - 100 * true[d]))
        bad = flag_wrong(d, ones, low, high_count)
        wrong += bad
        print(f"true_pct_{d} = {100 * true[d]:.3f}")
        print(f"reading_pct_{d} = {reading:.3f}")
        print(f"count_{d} = {ones}")
        print(f"flag_{d} = {int(out_of_band(ones, low, high_count))}")
        print(f"step_setting_{d} = {got[d]['step']}")
    print(f"error_pct = {max(errors):.3f}")
    print(f"flag_errors = {wrong}")
    if 50 in got:
        print(f"power_uw = {got[50]['power_w'] * 1e6:.3f}")
    print(f"duties_skipped = {len(skipped)}")
    if skipped:
        print(f"duty bench: a reading off by more than {GROSS:.0f} points; "
              f"{', '.join(map(str, skipped))} % not run", file=sys.stderr)
    print(f"step_retries = {r.retries}")
    print(f"spice_runs = {r.runs}")
    print(f"cpu_s = {r.cpu_s:.0f}")
    print(f"workers = {jobs}")
    print(f"bench_cpu_s = {spice.process_cpu_s():.0f}")
    print(f"runtime_s = {time.time() - t_start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, BenchError, RuntimeError, ValueError) as err:
        print(f"duty bench failed: {err}", file=sys.stderr)
        sys.exit(1)
