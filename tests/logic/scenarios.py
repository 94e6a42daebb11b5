# ------------------------------------------------------------------------------------------
# scenarios.py  Cold start and lost reference, shared by both case lists
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import cocotb
from cocotb.triggers import Edge, First, Timer

from harness import (ACQUIRE, BAND, BYPASS, CMD, FLAGS, F_OVERRIDE, HOLD, LOCKED, MODE, MULT,
                     SEARCH, STATE_NAMES, STATUS, T_REF, Apb, Plant, now, until)

LOCK_LIMIT     = 4e-6        # cold start to the lock flag
WATCHDOG_LIMIT = 4.0         # reference periods, first missing edge to LOSTREF

# when in each state the reference is lost, after the state is entered
LOSS_DELAY = {BYPASS: 60e-9, SEARCH: 250e-9, ACQUIRE: 200e-9, LOCKED: 100e-9}

# losses before the first count: after reset's release, and after an override's band change
RESET_LOSSES  = (8e-9, 24e-9)
OVERRIDE_LOSS = 10e-9
SPREAD        = 8            # loss instants across one FB period, in BYPASS and SEARCH

# losses after a change of band or ratio: each band load of the search (band 8 at its start,
# the three short steps, the pair's second code) and the entry to acquisition
SEARCH_LOADS  = 5
ENTRY         = SEARCH_LOADS                         # the entry's index among the changes
CHANGE_LOSSES = tuple(k * 5e-9 for k in range(13))   # 0 to 60 ns after the change

# the registers' need of FB at VREF on an override, 2 ** (80 / 32) edges in 8 REF cycles
FB_NEED       = 2 ** (80 / 32) / (8 * T_REF)


def fb_period(params, code: int, m: int = 8) -> float:
    """FB period at VREF, as in BYPASS and SEARCH (M = 8)."""
    return 2 * m / params.f_vco(code, params.vref)


def fb_at_vref(params, code: int, m: int) -> float:
    """FB at VREF on a band at M, as an override's acquisition starts."""
    return params.f_vco(code, params.vref) / (2 * m)


def check(plant: Plant) -> None:
    """Monitors that hold in every case."""
    assert not plant.violations, "; ".join(plant.violations[:5])


async def start(dut, params, m: int, seed: int = 1, autoack: bool = True,
                **kw) -> tuple[Plant, Apb]:
    """Reset released with REF and the model running; M written unless it is 12; pll_seq's
    own acknowledge of a lost reference turned off unless autoack."""
    plant = Plant(dut, params, seed=seed, **kw)
    apb = Apb(dut)
    await plant.reset()
    if m != 12:
        assert await apb.setting(MULT, m) == 0, "MULT write refused"
    if not autoack:
        assert await apb.setting(MODE, 0x10) == 0, "MODE write refused"
    return plant, apb


async def cold_start(dut, params, m: int, seed: int = 1) -> tuple[Plant, Apb, float]:
    """Cold start to the lock flag: microseconds from reset's release."""
    plant, apb = await start(dut, params, m, seed)
    t = await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT + 1e-6)
    assert t is not None, f"no lock at N = {2 * m} in {(now() - plant.t_release) * 1e6:.2f} us"
    lock_us = (plant.lock_times[0] - plant.t_release) * 1e6
    dut._log.info(f"N = {2 * m}: lock in {lock_us:.3f} us, code {plant.controls['code']}")
    return plant, apb, lock_us


async def flagged(plant: Plant, stuck: int) -> float:
    """REF sticks now; reference periods from its first missing edge to LOSTREF."""
    plant.ref.stick(now(), stuck)
    t = await plant.wait_for(lambda: plant.lost_times, 200e-9, step=0.1e-9)
    assert t is not None, f"no LOSTREF in 200 ns (REF stuck {'high' if stuck else 'low'})"
    return plant.watchdog_periods()


async def lose_after_reset(dut, params, m: int, delay: float, stuck: int,
                           seed: int = 1) -> tuple[Plant, float]:
    """REF sticks delay after reset's release, while M is being written."""
    plant = Plant(dut, params, seed=seed)
    apb = Apb(dut)
    await plant.reset()
    if m != 12:
        cocotb.start_soon(apb.setting(MULT, m))
    await until(plant.t_release + delay)
    periods = await flagged(plant, stuck)
    dut._log.info(f"N = {2 * m}, {delay * 1e9:.0f} ns after reset, stuck {stuck}: LOSTREF "
                  f"{periods:.2f} periods after the first missing edge")
    return plant, periods


async def next_change(dut, change: int, timeout: float = 3e-6) -> float:
    """Waits for a change of setting: the search's band load number `change` (from 0), or
    with change == ENTRY the entry to acquisition. Returns its time."""
    loads = []                       # times of the search's band loads so far
    t_end = now() + timeout
    while now() < t_end:
        watched = dut.u_seq.state if change == ENTRY else dut.bt
        await First(Edge(watched), Timer(round((t_end - now()) * 1e15) + 1, unit="fs"))
        state = int(dut.u_seq.state.value)
        if change == ENTRY and state == ACQUIRE:
            return now()
        # the thermometer may settle over several steps of one instant: one load an instant
        if change < ENTRY and state == SEARCH and (not loads or now() > loads[-1]):
            loads.append(now())
            if len(loads) > change:
                return now()
    what = "the entry to acquisition" if change == ENTRY else f"band load {change} of the search"
    raise AssertionError(f"{what} not seen in {timeout * 1e6:.1f} us")


async def lose_after_change(dut, params, m: int, change: int, delay: float, stuck: int,
                            seed: int = 1) -> tuple[Plant, float]:
    """REF sticks delay after a change of band or ratio (next_change)."""
    plant, apb = await start(dut, params, m, seed)
    t_change = await next_change(dut, change)
    await until(t_change + delay)
    periods = await flagged(plant, stuck)
    what = "acquisition" if change == ENTRY else f"band load {change}"
    dut._log.info(f"N = {2 * m}, {delay * 1e9:.0f} ns after {what}, stuck {stuck}: LOSTREF "
                  f"{periods:.2f} periods after the first missing edge")
    return plant, periods


async def lose_after_return(dut, params, m: int, delay: float, stuck: int, outage: float,
                            seed: int = 1) -> tuple[Plant, float]:
    """Locked, REF sticks and comes back after outage; the lost reference is acknowledged
    through the registers as soon as HOLD is reported, and REF sticks again delay after the
    entry to acquisition that follows."""
    plant, apb = await start(dut, params, m, seed, autoack=False)
    t = await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT + 1e-6)
    assert t is not None, f"no lock at N = {2 * m}"
    await flagged(plant, stuck)
    plant.ref.resume(now() + outage)
    ready = False
    t_end = now() + outage + 400e-9
    while now() < t_end and not ready:
        ready = bool((await apb.read(STATUS))[0] & 4)
    assert ready, "HOLD with HALF and FREEZE never reported"
    assert await apb.write(CMD, 2) == 0
    t_entry = await next_change(dut, ENTRY, 400e-9)
    await until(t_entry + delay)
    n = len(plant.lost_times)
    plant.ref.stick(now(), stuck)
    t = await plant.wait_for(lambda: len(plant.lost_times) > n, 200e-9, step=0.1e-9)
    assert t is not None, f"no LOSTREF in 200 ns after the return (REF stuck {stuck})"
    periods = plant.watchdog_periods()
    dut._log.info(f"N = {2 * m}, {delay * 1e9:.0f} ns after the return's acquisition, stuck "
                  f"{stuck}: LOSTREF {periods:.2f} periods after the first missing edge")
    return plant, periods


async def lose_after_override(dut, params, m: int, at_load: bool, stuck: int,
                              seed: int = 1) -> tuple[Plant, float]:
    """A band override of the locked band is written during the search and served through
    BYPASS; REF sticks 10 ns after BYPASS is entered, or after the override's band is
    loaded there."""
    plant, apb = await start(dut, params, m, seed)
    t = await plant.wait_for(lambda: plant.state() == SEARCH, 3e-6)
    assert t is not None, "SEARCH never reached"
    code = params.locked_point(2 * m)[0]
    t_write = now()
    assert await apb.setting(BAND, 0x10 | code) == 0, "BAND write refused"
    t = await plant.wait_for(lambda: any(ts >= t_write and s == BYPASS
                                         for ts, s in plant.states), 1e-6, step=0.1e-9)
    assert t is not None, "the override was not served through BYPASS"
    t_event = min(ts for ts, s in plant.states if ts >= t_write and s == BYPASS)
    if at_load:
        t = await plant.wait_for(lambda: int(dut.u_seq.band_load.value) == 1, 200e-9,
                                 step=0.1e-9)
        assert t is not None, f"band {code} not loaded"
        t_event = t
    await until(max(now(), t_event + OVERRIDE_LOSS))
    periods = await flagged(plant, stuck)
    where = "band load" if at_load else "BYPASS entry"
    dut._log.info(f"N = {2 * m}, override of band {code}, 10 ns after its {where}, stuck "
                  f"{stuck}: LOSTREF {periods:.2f} periods after the first missing edge")
    return plant, periods


async def slowest_override(apb: Apb, codes) -> int | None:
    """BAND written with the override on each code in turn until one is taken; a refusal
    must set FLAGS bit 8 and leave BAND as it was. The code taken, or None."""
    before = (await apb.read(BAND))[0]
    for code in codes:
        if await apb.setting(BAND, 0x10 | code) == 0:
            return code
        assert (await apb.read(FLAGS))[0] & F_OVERRIDE, f"code {code} refused with no flag"
        assert (await apb.read(BAND))[0] == before, f"refused code {code} changed BAND"
    return None


async def lose_on_override(dut, params, m: int, codes, locked: bool, stuck: int,
                           seed: int = 1, delay: float = LOSS_DELAY[ACQUIRE]
                           ) -> tuple[Plant, int | None, float | None]:
    """Right after reset's release, or once locked, BAND is written with the override on each
    of codes in turn until one is taken (slowest_override); REF sticks delay into the
    acquisition on that code. The code taken and the watchdog's delay, or None for both."""
    plant, apb = await start(dut, params, m, seed)
    if locked:
        assert await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT + 1e-6) is not None, \
            f"no lock at N = {2 * m}"
    code = await slowest_override(apb, codes)
    if code is None:
        dut._log.info(f"N = {2 * m}, every override of {list(codes)} refused")
        return plant, None, None
    t_entry = await next_change(dut, ENTRY, 1.5e-6)
    await until(t_entry + delay)
    assert plant.state() == ACQUIRE, "left ACQUIRE before the loss"
    periods = await flagged(plant, stuck)
    dut._log.info(f"N = {2 * m}, override of band {code}, {delay * 1e9:.0f} ns into ACQUIRE, "
                  f"stuck {stuck}: LOSTREF {periods:.2f} periods after the first missing edge")
    return plant, code, periods


async def lose_reference(dut, params, m: int, state: int, stuck: int, seed: int = 1,
                         ret: bool = True, autoack: bool = False,
                         eighth: int | None = None) -> tuple[Plant, float]:
    """REF sticks high or low in a state; returns the plant and the watchdog's delay in
    reference periods. With eighth, the loss comes that many eighths of an FB period after
    the state's own instant. With ret, REF comes back, the lost reference is acknowledged (by
    pll_seq with autoack, else through the registers) and the loop relocks."""
    plant, apb = await start(dut, params, m, seed, autoack=autoack or not ret)
    t_served = now()
    if state == BYPASS and not (autoack or not ret):
        # the settings took BYPASS's time after reset: a restart gives a fresh BYPASS
        assert await apb.setting(CMD, 1) == 0
    if m != 12 or not (autoack or not ret):
        # a request that changes M or restarts is served through a new BYPASS
        t_end = now() + 1e-6
        while now() < t_end and (await apb.read(STATUS))[0] & 8:
            pass
        t_served = now()
    if state == LOCKED:
        t = await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT + 1e-6)
        t_entry = t
    else:
        t = await plant.wait_for(lambda: plant.state() == state, 3e-6)
        t_entry = max([ts for ts, s in plant.states if s == state] + [0.0])
        if state == BYPASS:
            t_entry = max(t_entry, t_served)
    assert t is not None, f"{STATE_NAMES[state]} never reached"
    await until(max(now(), t_entry + LOSS_DELAY[state]))
    if eighth is not None:
        await until(now() + eighth / SPREAD * fb_period(params, plant.controls["code"]))
    assert plant.state() == state, f"left {STATE_NAMES[state]} before the loss"

    periods = await flagged(plant, stuck)
    dut._log.info(f"N = {2 * m}, {STATE_NAMES[state]}, stuck {stuck}: LOSTREF "
                  f"{periods:.2f} periods after the first missing edge")
    if not ret:
        return plant, periods

    # an acknowledge while the reference is dead is refused and keeps the pump frozen
    assert await apb.write(CMD, 2) == 0
    await until(now() + 100e-9)
    assert plant.controls["lostref"] == 1, "acknowledge of a dead reference cleared LOSTREF"
    assert plant.controls["freeze"] == 1, "pump released on a dead reference"

    # the reference returns at a random phase; acknowledge once HOLD is reported
    plant.ref.resume(now() + 50e-9)
    t = await plant.wait_for(lambda: plant.state() == HOLD, 200e-9)
    assert t is not None, "HOLD not reached after the reference returned"
    if autoack:
        t = await plant.wait_for(lambda: plant.controls["lostref"] == 0, 300e-9)
        assert t is not None, "pll_seq did not acknowledge from HOLD"
    else:
        ready = False
        t_end = now() + 300e-9
        while now() < t_end and not ready:
            ready = bool((await apb.read(STATUS))[0] & 4)
        assert ready, "HOLD with HALF and FREEZE never reported"
        await until(now() + 200e-9)
        assert plant.controls["lostref"] == 1, "LOSTREF cleared with no acknowledge"
        assert await apb.write(CMD, 2) == 0
        t = await plant.wait_for(lambda: plant.controls["lostref"] == 0, 200e-9)
        assert t is not None, "acknowledge in HOLD did not clear LOSTREF"
    t_ack = now()

    # relock: ACQUIRE on HALF when a band was found, else BYPASS and a new search
    t = await plant.wait_for(lambda: plant.lock_times and plant.lock_times[-1] > t_ack,
                             LOCK_LIMIT + 1e-6)
    assert t is not None, "no lock after the reference returned"
    between = [s for (ts, s) in plant.selects if t_ack <= ts < plant.lock_times[-1]]
    if state in (ACQUIRE, LOCKED):
        assert all(s == "half" for s in between), f"selects before relock: {between}"
    assert plant.controls["selfull"] == 1
    return plant, periods
