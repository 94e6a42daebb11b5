# ------------------------------------------------------------------------------------------
# harness.py  Plants, reference source and bus driver of the logic bench
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import heapq
import math
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path[:] = [str(ROOT)] + [p for p in sys.path if Path(p or ".").resolve() != ROOT]

from model.pll import Loop  # noqa: E402

T_REF       = 4e-9       # reference period, s
T_PCLK      = 4.1e-9     # register clock, not a harmonic of REF
CHUNK       = 4e-9       # longest step of the loop model between looks at the logic, s
IDEAL_CHUNK = 1e-9       # the synthetic plant's, whose ideal pfd must not run ahead
RESET_EDGES = 3          # pclk edges from presetn's fall to the logic's reset
RESET_HOLD  = 40e-9      # presetn low, the stated minimum, s
FS          = 1e-15

# registers
MULT, BAND, PUMP, MODE, CMD, STATUS, FLAGS, DUTY = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C
F_LOSS, F_LOST, F_MULT, F_FAIL, F_TIMEOUT, F_BUSY, F_ADDR, F_DUTY, F_OVERRIDE = \
    (1 << k for k in range(9))

# pll_seq states
RESET, BYPASS, SEARCH, ACQUIRE, LOCKED, HOLD = range(6)
STATE_NAMES = ["RESET", "BYPASS", "SEARCH", "ACQUIRE", "LOCKED", "HOLD"]

# outputs read at every step of the loop
WATCHED = ["bt", "div", "icp", "pfdrst", "preset", "freeze", "selref", "selfull", "selhalf",
           "clrref", "lock", "lostref"]

CONTROLS = ["bt", "div", "icp", "pfdrst", "preset", "freeze", "selref", "selfull", "selhalf",
            "clrref", "rstb", "lock", "lostref", "duty_en", "duty_chop", "prdata", "pready",
            "pslverr"]


def now() -> float:
    return get_sim_time("fs") * FS


async def until(t: float) -> None:
    """Waits to absolute time t (s); at least one femtosecond."""
    steps = int(round(t / FS)) - get_sim_time("fs")
    await Timer(max(steps, 1), unit="fs")


def level(handle) -> int:
    """Value of a signal; an unknown or floating bit is an error."""
    v = handle.value
    if not v.is_resolvable:
        raise AssertionError(f"{handle._name} is {v} (unknown or floating)")
    return int(v)


def reader(handle):
    """A reader of one signal's value, as level gives it.

    It parses the simulator's bit string through cocotb's private _handle, since the public
    value builds a LogicArray at every read, which took about a third of the plant's CPU. A
    cocotb without that handle stops the bench with an error."""
    raw, name = handle._handle.get_signal_val_binstr, handle._name

    def read() -> int:
        bits = raw()
        try:
            return int(bits, 2)
        except ValueError:
            raise AssertionError(f"{name} is {bits} (unknown or floating)") from None
    return read


# ------------------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------------------
class Apb:
    """APB master on pclk: one transfer at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.busy = False

    async def _transfer(self, addr: int, write: bool, data: int = 0) -> tuple[int, int]:
        d = self.dut
        while self.busy:
            await RisingEdge(d.pclk)
        self.busy = True
        await RisingEdge(d.pclk)
        d.psel.value, d.pwrite.value, d.paddr.value, d.pwdata.value = 1, int(write), addr, data
        d.penable.value = 0
        await RisingEdge(d.pclk)
        d.penable.value = 1
        await ReadOnly()
        rdata, err = level(d.prdata), level(d.pslverr)
        await RisingEdge(d.pclk)
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0
        self.busy = False
        return rdata, err

    async def write(self, addr: int, data: int) -> int:
        """Writes; returns PSLVERR."""
        return (await self._transfer(addr, True, data))[1]

    async def read(self, addr: int) -> tuple[int, int]:
        return await self._transfer(addr, False)

    async def setting(self, addr: int, data: int, timeout: float = 1e-6) -> int:
        """Writes a setting once the last request is served; returns PSLVERR."""
        t_end = now() + timeout
        while (await self.read(STATUS))[0] & 8:
            if now() > t_end:
                raise AssertionError("a register request stayed open")
        return await self.write(addr, data)

    async def state(self) -> int:
        return ((await self.read(STATUS))[0] >> 4) & 7


# ------------------------------------------------------------------------------------------
# Reference source
# ------------------------------------------------------------------------------------------
class Reference:
    """REF edges on a 4 ns grid, each moved by a seeded random jitter so that edges that meet
    FB's within 20 ps fall either way; it can stick high or low, return at a new phase, or
    step its phase."""

    def __init__(self, rng: random.Random, t0: float, jitter: float):
        self.rng, self.jitter = rng, jitter
        self.ideal = t0                  # ideal time of the next edge
        self.rising = True               # the next edge rises
        self.stuck: tuple[float, int] | None = None
        self.resume_at: float | None = None
        self.first_missing: float | None = None
        self.first_missing_rise: float | None = None
        self.level = 0
        self._draw()

    def _draw(self) -> None:
        self.t_next = self.ideal + self.rng.uniform(-self.jitter, self.jitter)

    def stick(self, t: float, lvl: int) -> None:
        """From t on, REF stays at lvl (after its next edge to that level)."""
        self.stuck = (t, lvl)
        self.first_missing = self.first_missing_rise = None

    def resume(self, t: float) -> None:
        """REF returns at t, at a random phase of its grid."""
        self.resume_at = t

    def step(self, dt: float) -> None:
        """Phase step of every later edge."""
        self.ideal += dt
        self._draw()

    def pop(self) -> int | None:
        """Takes the next edge (at t_next): its new level, or None if it is missing."""
        t, rising = self.ideal, self.rising
        self.ideal += T_REF / 2
        self.rising = not rising
        new = 1 if rising else 0
        out = new
        if self.stuck and t >= self.stuck[0]:
            if self.resume_at is not None and t >= self.resume_at:
                # new phase, then edges as before
                self.stuck, self.resume_at = None, None
                shift = self.rng.uniform(0, T_REF)
                self.ideal = t + shift
                self.rising = True
                self._draw()
                return None
            if new != self.stuck[1] or self.level == new:
                # only an edge to the stuck level passes; every other is missing
                if self.first_missing is None:
                    self.first_missing = t
                if rising and self.first_missing_rise is None:
                    self.first_missing_rise = t
                out = None
        self._draw()
        if out is not None:
            self.level = out
        return out


# ------------------------------------------------------------------------------------------
# Plant: the loop model around the logic
# ------------------------------------------------------------------------------------------
class Plant:
    """Closes the loop model around the logic: REF and the model's FB, UPMON, DNMON and SLIP
    drive the logic; its band, divider, pump and pfd controls drive the model.

    The model runs ahead of the logic by at most one step (to the next REF edge, a pending
    output or CHUNK); a control that the logic changes at an FB edge (LOSTREF's FREEZE)
    reaches the model at the end of that step, under 2 ns late while REF runs and under 4 ns
    once it has stopped. The synthetic plant steps at most IDEAL_CHUNK, since its pfd takes
    PFDRST as it stands when it makes an FB edge."""

    def __init__(self, dut, params, seed: int = 1, jitter: float = 8e-12,
                 fb_delay: tuple[float, float] = (5e-12, 13e-12), mon_delay: float = 10e-12,
                 vctrl: float | None = None, synthetic: "Synthetic | None" = None,
                 ref_phase: float = 0.0):
        self.dut, self.p = dut, params
        self.ref_phase = ref_phase        # REF's grid moved later by this, s
        self.rng = random.Random(seed)
        self.fb_delay, self.mon_delay = fb_delay, mon_delay
        self.vctrl0 = vctrl
        self.synthetic = synthetic
        self.loop = None
        self.ref = None
        self.pend: list = []
        self.seq = 0
        self.controls: dict[str, int] = {}
        self.violations: list[str] = []
        self.lock_times: list[float] = []
        self.unlock_times: list[float] = []
        self.lost_times: list[float] = []
        self.lost_clear_times: list[float] = []
        self.bt_changes_on_full = 0
        self.states: list[tuple[float, int]] = []
        self.settings: list[tuple[float, int, int, int]] = []   # t, code, M, state at a change
        self.selects: list[tuple[float, str]] = []
        self.state_before, self.load_before = RESET, 0     # at the last look
        self.task = None
        self._fb_last_delay = fb_delay[0]
        self.stop = False
        self.t_release = 0.0
        self.clock = None
        self._handles = None

    # -- start -----------------------------------------------------------------------------
    async def reset(self, hold: float = RESET_HOLD) -> None:
        """Reset with REF, FB and pclk running, then release after hold; the model starts from
        the logic's reset controls."""
        d = self.dut
        t_fall = now()
        d.presetn.value = 0
        d.psel.value = d.penable.value = d.pwrite.value = 0
        d.paddr.value = d.pwdata.value = 0
        d.ref_clk.value = 0
        d.fb.value = d.upmon.value = d.dnmon.value = d.slip.value = 0
        d.duty_q.value = 0
        self.clock = cocotb.start_soon(Clock(d.pclk, int(round(T_PCLK / FS)), unit="fs").start())

        # the logic takes the reset at the third pclk edge
        for _ in range(RESET_EDGES):
            await RisingEdge(d.pclk)
        await Timer(1, unit="ns")
        c = self.read_controls()
        if self.synthetic is None:
            self.loop = Loop(self.p, m=8 + c["div"], code=c["code"], icp=c["icp"],
                             vctrl=self.vctrl0, t0=now())
            self.loop.set(now(), pfdrst=c["pfdrst"], preset=c["preset"], freeze=c["freeze"])
        else:
            self.synthetic.attach(self, c)
        self.controls = c
        self.ref = Reference(self.rng, now() + 1e-9 + self.ref_phase,
                             8e-12 if self.synthetic is None else 0.0)
        self.task = cocotb.start_soon(self._run())
        await until(max(now(), t_fall + hold))
        d.presetn.value = 1
        self.t_release = now()

    def close(self) -> None:
        """Stops the model and pclk, so that a new plant can reset the logic again."""
        self.stop = True
        for task in (self.task, self.clock):
            if task is not None and not task.done():
                task.cancel()

    def read_controls(self) -> dict[str, int]:
        # the readers are made once: the loop reads them at every step
        if self._handles is None:
            self._handles = {name: reader(getattr(self.dut, name))
                             for name in WATCHED + ["presetn"]}
            self._handles["state"] = reader(self.dut.u_seq.state)
            self._handles["band_load"] = reader(self.dut.u_seq.band_load)
        h = self._handles
        bt = h["bt"]()
        code = bin(bt).count("1")
        if bt != (1 << code) - 1:
            raise AssertionError(f"BT {bt:015b} is not a thermometer")
        c = {"bt": bt, "code": code}
        for name in WATCHED[1:]:
            c[name] = h[name]()
        return c

    # -- the loop --------------------------------------------------------------------------
    def _push(self, t: float, name: str, lvl: int) -> None:
        self.seq += 1
        heapq.heappush(self.pend, (t, self.seq, name, lvl))

    async def _run(self) -> None:
        d = self.dut
        while not self.stop:
            t = now()
            chunk = CHUNK if self.synthetic is None else IDEAL_CHUNK
            t_next = min(self.ref.t_next, self.pend[0][0] if self.pend else math.inf, t + chunk)

            # the model to t_next; its outputs reach the logic after their delays
            source = self.synthetic or self.loop
            for te, name, lvl in source.run_until(max(t_next, source.t)):
                if name == "fb":
                    delay = self.rng.uniform(*self.fb_delay) if lvl else self._fb_last_delay
                    if lvl:
                        self._fb_last_delay = delay
                else:
                    delay = self.mon_delay
                self._push(te + delay, name, lvl)
            if self.pend:
                t_next = min(t_next, self.pend[0][0])

            await until(t_next)
            t = now()

            # inputs of the logic at this instant
            while self.pend and self.pend[0][0] <= t + 0.5 * FS:
                _, _, name, lvl = heapq.heappop(self.pend)
                getattr(d, name).value = lvl
            if self.ref.t_next <= t + 0.5 * FS:
                t_edge = self.ref.t_next
                lvl = self.ref.pop()
                if lvl is not None:
                    d.ref_clk.value = lvl
                    if lvl:
                        source.ref_edge(max(t_edge, source.t))

            await ReadOnly()
            self._observe(now())

    def _observe(self, t: float) -> None:
        try:
            c = self.read_controls()
        except AssertionError as e:
            self.violations.append(f"{t * 1e9:.3f} ns: {e}")
            self.stop = True
            return
        old = self.controls
        change = {}
        for name in ("code", "div", "icp", "pfdrst", "preset", "freeze"):
            if c[name] != old.get(name):
                change["m" if name == "div" else name] = c[name] + (8 if name == "div" else 0)
        if change:
            source = self.synthetic or self.loop
            source.set(max(t, source.t), **change)
        if c["code"] != old.get("code") or c["div"] != old.get("div"):
            self.settings.append((t, c["code"], 8 + c["div"], self._handles["state"]()))

        if self._handles["presetn"]() == 1:
            if c["selref"] + c["selfull"] + c["selhalf"] != 1:
                self.violations.append(f"{t * 1e9:.3f} ns: selects not one-hot "
                                       f"({c['selref']}{c['selfull']}{c['selhalf']})")
            if c["lostref"] and not (c["selhalf"] and c["freeze"] and c["clrref"]):
                self.violations.append(f"{t * 1e9:.3f} ns: LOSTREF without HALF, FREEZE, CLRREF")
            if c["bt"] != old.get("bt") and old.get("selfull"):
                self.bt_changes_on_full += 1
        if c["lock"] and not old.get("lock"):
            self.lock_times.append(t)
        if old.get("lock") and not c["lock"]:
            self.unlock_times.append(t)
        if c["lostref"] and not old.get("lostref"):
            self.lost_times.append(t)
        if old.get("lostref") and not c["lostref"]:
            self.lost_clear_times.append(t)
        sel = "ref" if c["selref"] else "full" if c["selfull"] else "half" if c["selhalf"] else "-"
        if not self.selects or self.selects[-1][1] != sel:
            self.selects.append((t, sel))
        state = self._handles["state"]()

        # the band moves only in SEARCH, at a band load (an override, a time-out's step) or
        # in reset, judged on the levels before this instant's edge
        if c["code"] != old.get("code") and self._handles["presetn"]() == 1 and \
                self.state_before not in (RESET, SEARCH) and not self.load_before:
            self.violations.append(f"{t * 1e9:.3f} ns: band {old.get('code')} to {c['code']} "
                                   f"in {STATE_NAMES[self.state_before]} with no load")
        self.state_before, self.load_before = state, self._handles["band_load"]()

        if not self.states or self.states[-1][1] != state:
            self.states.append((t, state))
            self.dut._log.info(f"{STATE_NAMES[state]:8s} code {c['code']:2d} div {c['div']} "
                               f"lock {c['lock']} lostref {c['lostref']}")
        if state == SEARCH and not (c["preset"] and c["freeze"] and c["pfdrst"]):
            self.violations.append(f"{t * 1e9:.3f} ns: SEARCH without PRESET, FREEZE, PFDRST")
        self.controls = c

    # -- helpers for the cases -------------------------------------------------------------
    def state(self) -> int:
        return int(self.dut.u_seq.state.value)

    async def wait_state(self, state: int, timeout: float) -> float | None:
        """Time the sequencer enters state, or None after timeout."""
        t_end = now() + timeout
        while now() < t_end:
            if self.state() == state:
                return now()
            await until(now() + 1e-9)
        return None

    async def wait_for(self, cond, timeout: float, step: float = 1e-9) -> float | None:
        t_end = now() + timeout
        while now() < t_end:
            if cond():
                return now()
            await until(now() + step)
        return None

    def watchdog_periods(self) -> float | None:
        """Reference periods from the first missing REF edge to LOSTREF."""
        if self.ref.first_missing is None:
            return None
        later = [t for t in self.lost_times if t >= self.ref.first_missing]
        if not later:
            return None
        return (later[0] - self.ref.first_missing) / T_REF


# ------------------------------------------------------------------------------------------
# Synthetic plant: FB of a set period and phase, an ideal pfd
# ------------------------------------------------------------------------------------------
class Synthetic:
    """FB pulses one HALF cycle wide (width) at a period that the case sets as
    period_of(div, code), an ideal pfd (UP on REF, DN on FB, both cleared t_reset after
    they meet, held clear by PFDRST) and SLIP toggled on demand."""

    def __init__(self, period_of, width: float = 333e-12, t_reset: float = 40.6e-12,
                 phase: float = 0.0):
        self.period_of = period_of
        self.scale = 1.0                  # FB period multiplier, set by the case
        self.width, self.t_reset = width, t_reset
        self.phase = phase                # FB rising edge minus the REF grid, s
        self.t = 0.0
        self.ev: list = []
        self.seq = 0
        self.up = self.dn = self.fb = self.slip = 0
        self.pfdrst = 1
        self.div = 0
        self.code = 8
        self.next_fb = math.inf
        self.slip_times: list[float] = []
        self.last_ref = -1.0

    def attach(self, plant: Plant, c: dict) -> None:
        self.plant = plant
        self.t = now()
        self.div, self.code, self.pfdrst = c["div"], c["code"], c["pfdrst"]
        self.next_fb = self.t + 1e-9 + T_REF + self.phase

    def retime(self, t_edge: float) -> None:
        """Places the next FB rising edge at t_edge."""
        self.next_fb = t_edge

    def toggle_slip(self, t: float) -> None:
        self.slip_times.append(t)

    def set(self, t: float, **inputs) -> None:
        self._advance(t)
        if "m" in inputs:
            self.div = inputs["m"] - 8
        if "code" in inputs:
            self.code = inputs["code"]
        if "pfdrst" in inputs:
            self.pfdrst = inputs["pfdrst"]
            if self.pfdrst:
                self._out(t, "upmon", 0)
                self._out(t, "dnmon", 0)
            elif t - self.last_ref < 1e-12 and self.phase >= 0:
                # released by the REF edge of this instant: with REF set to lead, the pfd
                # pairs that edge with the FB edge after it; set to lag, with the one before
                self._out(t, "upmon", 1)

    def ref_edge(self, t: float) -> None:
        self._advance(t)
        self.last_ref = t
        if not self.pfdrst and not self.up:
            self._out(t, "upmon", 1)
            if self.dn:
                self._clear(t)

    def _out(self, t: float, name: str, lvl: int) -> None:
        if name in ("upmon", "dnmon"):
            if getattr(self, name[:2]) == lvl:
                return
            setattr(self, name[:2], lvl)
        self.seq += 1
        heapq.heappush(self.ev, (t, self.seq, name, lvl))

    def _clear(self, t: float) -> None:
        self.seq += 1
        heapq.heappush(self.ev, (t + self.t_reset, self.seq, "clear", 0))

    def _advance(self, t: float) -> None:
        """Generates FB edges and SLIP toggles up to t."""
        while True:
            nxt = min(self.next_fb, self.slip_times[0] if self.slip_times else math.inf)
            if nxt > t:
                break
            if self.slip_times and self.slip_times[0] == nxt:
                self.slip_times.pop(0)
                self.slip ^= 1
                self.seq += 1
                heapq.heappush(self.ev, (nxt, self.seq, "slip", self.slip))
                continue
            tf = self.next_fb
            self._out(tf, "fb", 1)
            self.seq += 1
            heapq.heappush(self.ev, (tf + self.width, self.seq, "fb", 0))
            if not self.pfdrst and not self.dn:
                self._out(tf, "dnmon", 1)
                if self.up:
                    self._clear(tf)
            self.next_fb = tf + self.period_of(self.div, self.code) * self.scale
        self.t = max(self.t, t)

    def run_until(self, t: float):
        self._advance(t)
        out = []
        while self.ev and self.ev[0][0] <= t:
            te, _, name, lvl = heapq.heappop(self.ev)
            if name == "clear":
                if self.up:
                    self.up = 0
                    out.append((te, "upmon", 0))
                if self.dn:
                    self.dn = 0
                    out.append((te, "dnmon", 0))
                continue
            out.append((te, name, lvl))
        return out


# ------------------------------------------------------------------------------------------
# Duty-cycle sensor: its one-bit output
# ------------------------------------------------------------------------------------------
DUTY_WINDOW = 128            # REF cycles a reading (duty_count.sv)
DUTY_Q_DELAY = 100e-12       # Q after REF's rising edge, as the sensor decides on it


def spread(ones: int, length: int = DUTY_WINDOW) -> list[int]:
    """A pattern of length bits with exactly `ones` ones spread evenly, as a first-order
    delta-sigma loop orders them. Repeated, every run of `length` bits holds `ones` ones."""
    return [((k + 1) * ones) // length - (k * ones) // length for k in range(length)]


class DutyStream:
    """Drives duty_q one bit a REF cycle, DUTY_Q_DELAY after each rising edge, from a
    repeated pattern; low while duty_en is low, as the parked sensor holds it. With an
    offset, it stands for a sensor whose comparator errs by `offset` counts a window: while
    duty_chop is low the pattern holds ones + offset a window, while it is high ones - offset,
    each pattern from its start at every change of duty_chop."""

    def __init__(self, dut, ones: int = 0, offset: int | None = None):
        self.dut = dut
        self.offset = offset
        self.set(ones)
        self.k = 0
        self.chop = 0
        self.task = cocotb.start_soon(self._run())

    def set(self, ones: int) -> None:
        self.pattern = spread(ones)
        if self.offset is not None:
            self.chopped = (spread(ones + self.offset), spread(ones - self.offset))

    async def _run(self) -> None:
        d = self.dut
        while True:
            await RisingEdge(d.ref_clk)
            await Timer(int(round(DUTY_Q_DELAY / FS)), unit="fs")
            if d.duty_en.value.is_resolvable and int(d.duty_en.value):
                if self.offset is None:
                    d.duty_q.value = self.pattern[self.k % len(self.pattern)]
                else:
                    chop = level(d.duty_chop)
                    if chop != self.chop:
                        self.chop, self.k = chop, 0
                    d.duty_q.value = self.chopped[chop][self.k % DUTY_WINDOW]
                self.k += 1
            else:
                d.duty_q.value = 0
