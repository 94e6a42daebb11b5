# ------------------------------------------------------------------------------------------
# cases.py  Logic bench cases: cocotb under Icarus, loops closed around the model
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import math
import random

import cocotb
from cocotb.triggers import Edge, First, ReadOnly, RisingEdge, Timer

from harness import (ACQUIRE, BAND, BYPASS, CMD, CONTROLS, DUTY, DUTY_WINDOW, FLAGS, F_ADDR,
                     F_BUSY, F_DUTY, F_FAIL, F_LOSS, F_LOST, F_MULT, F_OVERRIDE, F_TIMEOUT,
                     HOLD, LOCKED, MODE, MULT, PUMP, RESET_EDGES, RESET_HOLD, SEARCH,
                     STATE_NAMES, STATUS, T_PCLK, T_REF, Apb, DutyStream, Plant, Synthetic,
                     level, now, until)
from model.params import Params
from scenarios import (ENTRY, FB_NEED, LOCK_LIMIT, RESET_LOSSES, SEARCH_LOADS, SPREAD,
                       WATCHDOG_LIMIT, check, cold_start, fb_at_vref, flagged, lose_after_change,
                       lose_after_override, lose_after_reset, lose_after_return, lose_reference,
                       next_change, slowest_override, start)


def nominal() -> Params:
    return Params.nominal("tt")


def scaled(factor: float) -> Params:
    """Every band's frequency times factor: a slower or faster corner, or an unreachable one."""
    p = nominal()
    return dataclasses.replace(p, vco_f=[[f * factor for f in row] for row in p.vco_f])


async def locked_loop(dut, m: int = 12, seed: int = 1, params: Params | None = None):
    params = params or nominal()
    plant, apb, lock_us = await cold_start(dut, params, m, seed)
    assert lock_us <= LOCK_LIMIT * 1e6, f"lock in {lock_us:.3f} us"
    return plant, apb


async def synthetic_loop(dut, phase: float, m: int = 12, code: int = 3, period_of=None):
    """FB at REF's rate and a set phase from REF (or at period_of(div, code)), an ideal pfd;
    the band is overridden so that no search runs."""
    syn = Synthetic(period_of or (lambda div, code: T_REF), phase=phase)
    plant = Plant(dut, nominal(), seed=2, synthetic=syn)
    apb = Apb(dut)
    await plant.reset()
    if m != 12:
        assert await apb.write(MULT, m) == 0
    assert await apb.write(BAND, 0x10 | code) == 0
    return plant, apb, syn


# ------------------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def reset_known(dut):
    """Every output is 0 or 1 in reset and after it, with the clocks running."""
    plant = Plant(dut, nominal(), seed=1)
    await plant.reset()
    for name in CONTROLS:
        level(getattr(dut, name))
    await until(now() + 300e-9)
    for name in CONTROLS:
        level(getattr(dut, name))
    check(plant)


# ------------------------------------------------------------------------------------------
# DR-25: the core takes a reset only once the output has stopped
# ------------------------------------------------------------------------------------------
CORE = ("bt", "div", "pfdrst", "preset", "freeze", "selref", "selfull", "selhalf")


async def reset_delay(dut, offset: float) -> float:
    """presetn falls offset after a pclk rising edge and stays low for the stated minimum.
    RSTB falls at once, the core's controls hold for two pclk periods and take the reset
    within four, and band 0, PRESET and M = 8 are in place at the release. Returns the
    delay from presetn's fall to the first change of a core control."""
    await RisingEdge(dut.pclk)
    await Timer(max(round(offset * 1e15), 1), unit="fs")
    t_fall = now()
    dut.presetn.value = 0
    await ReadOnly()
    assert level(dut.rstb) == 0, "RSTB did not follow presetn at once"

    changes = [Edge(getattr(dut, name)) for name in CORE]
    await First(*changes, Timer(round(5 * T_PCLK * 1e15), unit="fs"))
    delay = now() - t_fall
    assert 2 * T_PCLK - 1e-12 <= delay <= (RESET_EDGES + 1) * T_PCLK, \
        f"core controls changed {delay * 1e9:.2f} ns after presetn fell"

    await until(t_fall + RESET_HOLD)
    assert (level(dut.bt), level(dut.div), level(dut.preset)) == (0, 0, 1), \
        "band 0, M = 8 and PRESET not in place at the release"
    dut.presetn.value = 1
    return delay


@cocotb.test()
async def dr25_reset_waits_for_stop(dut):
    """presetn falls while the core runs on FULL, at eight instants across a pclk period and
    four drawn from a fixed seed, each from a new lock; then once in HOLD with REF dead."""
    plant, apb = await locked_loop(dut)
    rng = random.Random(2025)
    offsets = [k / 8 * T_PCLK for k in range(8)] + [rng.uniform(0, T_PCLK) for _ in range(4)]
    for k, offset in enumerate(offsets):
        if k:
            n = len(plant.lock_times)
            t = await plant.wait_for(lambda: len(plant.lock_times) > n, LOCK_LIMIT + 1e-6)
            assert t is not None, f"no lock after reset {k}"
        assert plant.controls["selfull"] == 1
        delay = await reset_delay(dut, offset)
        dut._log.info(f"reset {k}, {offset * 1e9:.2f} ns after pclk: core controls "
                      f"{delay * 1e9:.2f} ns after presetn")

    # REF dead: the reset still reaches the core through pclk
    n = len(plant.lock_times)
    t = await plant.wait_for(lambda: len(plant.lock_times) > n, LOCK_LIMIT + 1e-6)
    assert t is not None, "no lock before the dead reference"
    plant.ref.stick(now(), 0)
    t = await plant.wait_for(lambda: plant.controls["selhalf"] == 1, 100e-9)
    assert t is not None, "the core never moved to HALF"
    await reset_delay(dut, 0.3 * T_PCLK)
    check(plant)


# ------------------------------------------------------------------------------------------
# Cold start at every N; DR-14: coincident edges resolved at random, several seeds
# ------------------------------------------------------------------------------------------
async def cold(dut, m: int, seed: int = 1) -> None:
    p = nominal()
    plant, apb = await locked_loop(dut, m, seed, p)
    chosen = plant.controls["code"]
    target = 2 * m * p.f_ref
    err = [abs(p.f_vco(c, p.vref) / target - 1) for c in range(16)]
    pair = [c for c in range(15) if p.f_vco(c, p.vref) >= target > p.f_vco(c + 1, p.vref)]
    assert pair and chosen in (pair[0], pair[0] + 1), f"code {chosen} does not bracket"
    other = pair[0] + 1 if chosen == pair[0] else pair[0]
    assert err[chosen] <= err[other] + 1 / (8 * m), f"code {chosen} the farther of the pair"
    assert plant.controls["div"] == m - 8
    flags = (await apb.read(FLAGS))[0]
    assert not flags & (F_TIMEOUT | F_FAIL | F_LOSS | F_LOST), f"flags {flags:#x}"
    # lock holds, with no false alarm of any kind
    await until(now() + 1e-6)
    assert plant.controls["lock"] == 1 and not plant.unlock_times, "lock lost on a clean loop"
    assert not plant.lost_times, "LOSTREF on a live reference"
    check(plant)


@cocotb.test()
async def cold_start_n16(dut):
    await cold(dut, 8)


@cocotb.test()
async def cold_start_n18(dut):
    await cold(dut, 9)


@cocotb.test()
async def cold_start_n20(dut):
    await cold(dut, 10)


@cocotb.test()
async def cold_start_n22(dut):
    await cold(dut, 11)


@cocotb.test()
async def cold_start_n24(dut):
    await cold(dut, 12)


# Locked FB edges lie within a few ps of REF's and each is resolved at random: every seed
# locks at its first acquisition and holds lock.
@cocotb.test()
async def dr14_random_edges_seed11(dut):
    await cold(dut, 12, 11)


@cocotb.test()
async def dr14_random_edges_seed12(dut):
    await cold(dut, 12, 12)


@cocotb.test()
async def dr14_random_edges_seed13(dut):
    await cold(dut, 12, 13)


# ------------------------------------------------------------------------------------------
# Loss and return of lock
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def lock_loss_and_return(dut):
    """The reference's phase steps 3 ns over two edges (no gap between its edges reaches a
    period, so the reference stays live): lock drops, the loop searches and locks again."""
    plant, apb = await locked_loop(dut)
    plant.ref.step(1.5e-9)
    await until(plant.ref.t_next + 0.1e-9)
    plant.ref.step(1.5e-9)
    t = await plant.wait_for(lambda: plant.unlock_times, 300e-9)
    assert t is not None, "loss of lock not declared"
    await until(now() + 50e-9)
    assert (await apb.read(FLAGS))[0] & F_LOSS
    t0 = now()
    t = await plant.wait_for(lambda: plant.lock_times[-1] > t0, LOCK_LIMIT + 1e-6)
    assert t is not None, "no relock"
    assert not plant.lost_times
    check(plant)


# ------------------------------------------------------------------------------------------
# Lost and returned reference in each state (DR-4, DR-13; second review, case 2)
# ------------------------------------------------------------------------------------------
async def lost(dut, state: int, stuck: int) -> None:
    plant, periods = await lose_reference(dut, nominal(), 12, state, stuck, seed=3 + stuck)
    assert periods <= WATCHDOG_LIMIT, f"LOSTREF after {periods:.2f} periods"
    check(plant)


@cocotb.test()
async def ref_returns_auto_ack(dut):
    """pll_seq acknowledges the lost reference by itself from HOLD on the returned
    reference; the core stays on HALF until the loop locks again."""
    plant, periods = await lose_reference(dut, nominal(), 12, LOCKED, 0, seed=14, autoack=True)
    assert periods <= WATCHDOG_LIMIT, f"LOSTREF after {periods:.2f} periods"
    check(plant)


@cocotb.test()
async def ref_stuck_high_bypass(dut):
    await lost(dut, BYPASS, 1)


@cocotb.test()
async def ref_stuck_low_bypass(dut):
    await lost(dut, BYPASS, 0)


@cocotb.test()
async def ref_stuck_high_search(dut):
    await lost(dut, SEARCH, 1)


@cocotb.test()
async def ref_stuck_low_search(dut):
    await lost(dut, SEARCH, 0)


@cocotb.test()
async def ref_stuck_high_acquire(dut):
    await lost(dut, ACQUIRE, 1)


@cocotb.test()
async def ref_stuck_low_acquire(dut):
    await lost(dut, ACQUIRE, 0)


@cocotb.test()
async def ref_stuck_high_locked(dut):
    await lost(dut, LOCKED, 1)


@cocotb.test()
async def ref_stuck_low_locked(dut):
    await lost(dut, LOCKED, 0)


# ------------------------------------------------------------------------------------------
# DR-16: lost before the first count, and across one FB period, at every N
# ------------------------------------------------------------------------------------------
MULTS = (8, 9, 10, 11, 12)


async def each_loss(dut, runs) -> None:
    """Runs each loss from its own reset; every one is flagged within 4 periods."""
    late = []
    for label, run in runs:
        plant, periods = await run()
        check(plant)
        plant.close()
        if periods is None or periods > WATCHDOG_LIMIT:
            late.append(f"{label}: {periods}")
    assert not late, "LOSTREF late: " + "; ".join(late)


@cocotb.test()
async def dr16_ref_lost_after_reset(dut):
    """REF sticks 8 and 24 ns after reset's release, while M is written."""
    await each_loss(dut, [
        (f"N = {2 * m}, {t * 1e9:.0f} ns, stuck {v}",
         lambda m=m, t=t, v=v: lose_after_reset(dut, nominal(), m, t, v, seed=30 + m + v))
        for m in MULTS for t in RESET_LOSSES for v in (1, 0)])


@cocotb.test()
async def dr16_ref_lost_after_override(dut):
    """REF sticks 10 ns after an override's BYPASS entry and after its band's load."""
    await each_loss(dut, [
        (f"N = {2 * m}, {'band load' if a else 'BYPASS entry'}, stuck {v}",
         lambda m=m, a=a, v=v: lose_after_override(dut, nominal(), m, a, v, seed=40 + m + v))
        for m in MULTS for a in (False, True) for v in (1, 0)])


async def lose_across(dut, state, seed):
    """REF sticks at eight instants across one FB period of a state, at every M."""
    await each_loss(dut, [
        (f"N = {2 * m}, eighth {e}, stuck {v}",
         lambda m=m, e=e, v=v: lose_reference(dut, nominal(), m, state, v, seed=seed + e,
                                              ret=False, eighth=e))
        for m in MULTS for e in range(SPREAD) for v in (1, 0)])


@cocotb.test()
async def dr16_ref_lost_across_bypass(dut):
    """REF sticks at eight instants across one FB period of BYPASS."""
    await lose_across(dut, BYPASS, 50)


@cocotb.test()
async def dr16_ref_lost_across_search(dut):
    """REF sticks at eight instants across one FB period of SEARCH."""
    await lose_across(dut, SEARCH, 60)


# ------------------------------------------------------------------------------------------
# DR-22: lost in the first tens of ns after a change of band or M
# ------------------------------------------------------------------------------------------
CHANGE_MULTS  = (12, 10)
CHANGE_LOSSES = (0.0, 15e-9, 30e-9, 45e-9)


@cocotb.test()
async def dr22_ref_lost_after_search_loads(dut):
    """REF sticks 0 to 45 ns after each band load of the search, at N = 24 and 20."""
    await each_loss(dut, [
        (f"N = {2 * m}, band load {c}, {t * 1e9:.0f} ns, stuck {v}",
         lambda m=m, c=c, t=t, v=v: lose_after_change(dut, nominal(), m, c, t, v,
                                                      seed=70 + m + v))
        for m in CHANGE_MULTS for c in range(SEARCH_LOADS) for t in CHANGE_LOSSES
        for v in (1, 0)])


@cocotb.test()
async def dr22_ref_lost_after_acquire_entry(dut):
    """REF sticks 0 to 45 ns after the entry to acquisition, at N = 24 and 20."""
    await each_loss(dut, [
        (f"N = {2 * m}, {t * 1e9:.0f} ns, stuck {v}",
         lambda m=m, t=t, v=v: lose_after_change(dut, nominal(), m, ENTRY, t, v,
                                                 seed=80 + m + v))
        for m in CHANGE_MULTS for t in CHANGE_LOSSES for v in (1, 0)])


# A reference lost again in the first tens of ns after its return's acquisition: the count
# that spans the outage must never set the threshold. Outages of 200 ns, losses at 0 to 60 ns
# and at two instants drawn from a fixed seed; outages of 3 us, past the FB count's wrap, at
# the first two instants.
RETURN_LOSSES = (0.0, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9)
RETURN_SEED   = 2212


@cocotb.test()
async def dr22_ref_lost_after_return(dut):
    """REF sticks, returns, is acknowledged at once and sticks again 0 to 60 ns after the
    entry to acquisition on HALF, at N = 24, both levels."""
    rng = random.Random(RETURN_SEED)
    delays = list(RETURN_LOSSES) + [rng.uniform(0, 60e-9) for _ in range(2)]
    runs = [(200e-9, t) for t in delays] + [(3e-6, t) for t in RETURN_LOSSES[:2]]
    await each_loss(dut, [
        (f"outage {o * 1e9:.0f} ns, {t * 1e9:.1f} ns after the return's acquisition, "
         f"stuck {v}",
         lambda t=t, v=v, o=o: lose_after_return(dut, nominal(), 12, t, v, o, seed=95 + v))
        for o, t in runs for v in (1, 0)])


# FB from a HALF of 2.4 GHz on band 0 and 1.089 a band step, the override's band 0 kept from
# reset: 300 MHz at M = 8 (counts of 9 and 10, a threshold of two windows) and 200 MHz at
# M = 12 (one window). The entry to acquisition must take the slower FB's threshold at once;
# the faster one's flags up to 4.5 periods late.
def half_at_2g4(div: int, code: int) -> float:
    return (8 + div) / (2.4e9 / 1.089 ** code)


async def lose_after_ratio(dut, delay: float, stuck: int):
    syn = Synthetic(half_at_2g4, phase=0.77e-9)
    plant = Plant(dut, nominal(), seed=90 + stuck, synthetic=syn)
    apb = Apb(dut)
    await plant.reset()
    assert await apb.write(BAND, 0x10) == 0
    await until(await next_change(dut, ENTRY) + delay)
    periods = await flagged(plant, stuck)
    dut._log.info(f"FB 300 to 200 MHz, {delay * 1e9:.0f} ns after acquisition, stuck {stuck}: "
                  f"LOSTREF {periods:.2f} periods after the first missing edge")
    return plant, periods


@cocotb.test()
async def dr22_ref_lost_after_ratio_step(dut):
    """M steps from 8 to 12 at the entry to acquisition and FB slows 1.5 times: REF sticks
    every 5 ns from 0 to 60 ns after it."""
    await each_loss(dut, [
        (f"{k * 5} ns, stuck {v}", lambda k=k, v=v: lose_after_ratio(dut, k * 5e-9, v))
        for k in range(13) for v in (1, 0)])


# ------------------------------------------------------------------------------------------
# DR-3: SEARCH holds PRESET, FREEZE, PFDRST (monitored in every case); ACQUIRE times out
# ------------------------------------------------------------------------------------------
# The model's VCTRL is not bounded by the rails, so its loop reaches every band: the time-out
# is driven by a synthetic FB 2 % slow on band 3 and at REF's rate on band 2. Band 3 is the
# slowest override that the registers accept at M = 12 before the watchdog's first count.
def band_rate(div: int, code: int) -> float:
    return T_REF * (1.02 if code >= 3 else 0.98 if code <= 1 else 1.0)


@cocotb.test()
async def dr3_acquire_timeout_steps(dut):
    """A band that cannot lock: ACQUIRE times out after 1.5 us, steps one band faster (the
    strobe sees UPMON) and locks there."""
    plant, apb, syn = await synthetic_loop(dut, phase=0.5e-9, code=3, period_of=band_rate)
    t = await plant.wait_for(lambda: plant.state() == ACQUIRE, 1e-6)
    assert t is not None
    t_acq = now()
    t = await plant.wait_for(lambda: plant.controls["code"] != 3, 2e-6)
    assert t is not None, "no time-out"
    assert plant.controls["code"] == 2, f"stepped to code {plant.controls['code']}"
    assert t - t_acq >= 1.5e-6, "stepped before the time-out"
    # FB on the new band takes a phase 0.5 ns behind REF, as the loop would pull it
    nxt = plant.ref.ideal if plant.ref.rising else plant.ref.ideal + T_REF / 2
    syn.retime(nxt + T_REF + 0.5e-9)
    t = await plant.wait_for(lambda: plant.lock_times, 1.5e-6)
    assert t is not None, "no lock after the time-out's step"
    assert (await apb.read(FLAGS))[0] & F_TIMEOUT
    check(plant)


async def lose_after_timeout(dut, delay: float, stuck: int):
    """REF sticks delay after the time-out's step from band 3 to band 2 (DR-22)."""
    plant, apb, syn = await synthetic_loop(dut, phase=0.5e-9, code=3, period_of=band_rate)
    assert await plant.wait_for(lambda: plant.state() == ACQUIRE, 1e-6) is not None
    await First(Edge(dut.bt), Timer(2, unit="us"))
    assert plant.state() == ACQUIRE and level(dut.bt) == 0b11, "no time-out step to band 2"
    await until(now() + delay)
    periods = await flagged(plant, stuck)
    dut._log.info(f"{delay * 1e9:.0f} ns after the time-out's step, stuck {stuck}: LOSTREF "
                  f"{periods:.2f} periods after the first missing edge")
    return plant, periods


@cocotb.test()
async def dr22_ref_lost_after_timeout_step(dut):
    """REF sticks 0, 20 and 40 ns after an acquisition time-out's band step."""
    await each_loss(dut, [
        (f"{k * 20} ns, stuck {v}", lambda k=k, v=v: lose_after_timeout(dut, k * 20e-9, v))
        for k in range(3) for v in (1, 0)])


@cocotb.test()
async def dr3_acquire_gives_up(dut):
    """No band locks: three time-outs, then a flag and BYPASS, never a hang."""
    plant, apb, syn = await synthetic_loop(dut, phase=0.5e-9, code=3,
                                           period_of=lambda div, code: T_REF * 1.03)
    t = await plant.wait_for(lambda: int(dut.u_seq.parked.value) == 1, 7e-6)
    assert t is not None, "never gave up"
    assert plant.state() == BYPASS and not plant.lock_times
    await until(now() + 50e-9)
    flags = (await apb.read(FLAGS))[0]
    assert flags & F_TIMEOUT and flags & F_FAIL, f"flags {flags:#x}"
    assert (await apb.state()) == BYPASS
    check(plant)


# ------------------------------------------------------------------------------------------
# DR-5: M outside 8..12 rejected; M and band changes served through BYPASS
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def dr5_mult_rejected(dut):
    plant, apb = await locked_loop(dut)
    for m in (7, 13, 15):
        assert await apb.write(MULT, m) == 1, f"M = {m} not refused"
        assert (await apb.read(MULT))[0] == 12, f"M = {m} changed MULT"
        assert (await apb.read(FLAGS))[0] & F_MULT
        assert await apb.write(FLAGS, F_MULT) == 0
    await until(now() + 300e-9)
    assert plant.controls["lock"] == 1 and not plant.unlock_times
    assert plant.controls["div"] == 4 and plant.bt_changes_on_full == 0
    check(plant)


@cocotb.test()
async def dr5_override_while_locked(dut):
    """A band override written while locked never lands under the running FULL clock."""
    p = nominal()
    plant, apb = await locked_loop(dut, params=p)
    want, _ = p.locked_point(24)
    t0 = now()
    assert await apb.write(BAND, 0x10 | want) == 0
    t = await plant.wait_for(lambda: plant.lock_times[-1] > t0, LOCK_LIMIT)
    assert t is not None, "no relock on the override"
    assert any(s == BYPASS for ts, s in plant.states if ts > t0), "not served through BYPASS"
    assert not any(s == SEARCH for ts, s in plant.states if ts > t0), "searched on an override"
    assert plant.bt_changes_on_full == 0, "band changed under FULL"
    assert plant.controls["code"] == want
    check(plant)


@cocotb.test()
async def dr5_mult_change_while_locked(dut):
    p = nominal()
    plant, apb = await locked_loop(dut, params=p)
    t0 = now()
    assert await apb.write(MULT, 10) == 0
    t = await plant.wait_for(lambda: plant.lock_times[-1] > t0, LOCK_LIMIT + 0.5e-6)
    assert t is not None, "no relock at N = 20"
    assert plant.controls["div"] == 2
    assert plant.controls["code"] == p.locked_point(20)[0]
    assert any(s == BYPASS for ts, s in plant.states if ts > t0)
    assert plant.bt_changes_on_full == 0
    check(plant)


# ------------------------------------------------------------------------------------------
# DR-26: an acknowledge while the returned reference dies again
# ------------------------------------------------------------------------------------------
ACK_CYCLES = 32              # REF edges from HOLD's entry to pll_seq's own acknowledge
ACK_SEED   = 2626
ACK_TAIL   = 100e-9          # LOSTREF watched this long after the second stop


async def hold_after_loss(dut, seed: int, autoack: bool):
    """Locked at N = 24 on the override of the lock band, so that no search runs, with REF's
    grid drawn from the seed; REF stuck high 20 ns after lock and back 50 ns after LOSTREF.
    The plant, the bus and the instant pll_seq entered HOLD."""
    p = nominal()
    phase = random.Random(seed).uniform(0, T_REF)
    plant, apb = await start(dut, p, 12, seed=seed, autoack=autoack, ref_phase=phase)
    assert await apb.setting(BAND, 0x10 | p.locked_point(24)[0]) == 0, "override refused"
    assert await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT) is not None, "no lock"
    await until(now() + 20e-9)
    await flagged(plant, 1)
    plant.ref.resume(now() + 50e-9)
    t = await plant.wait_for(lambda: plant.state() == HOLD, 300e-9)
    assert t is not None, "HOLD not reached after the return"
    return plant, apb, max(ts for ts, s in plant.states if s == HOLD)


def held_after(plant: Plant, t_from: float, label: str) -> str | None:
    """A miss unless LOSTREF is high at t_from and stays high to now."""
    events = sorted([(t, 1) for t in plant.lost_times] +
                    [(t, 0) for t in plant.lost_clear_times])
    before = [lvl for t, lvl in events if t <= t_from]
    if not before or not before[-1]:
        return f"{label}: LOSTREF low at {(t_from - plant.t_release) * 1e9:.1f} ns"
    clears = [t for t, lvl in events if not lvl and t > t_from]
    if clears:
        return f"{label}: LOSTREF cleared at {(clears[0] - plant.t_release) * 1e9:.1f} ns"
    return None


async def each_run(runs) -> None:
    """Runs each from its own reset; no run may miss."""
    misses = []
    for run in runs:
        plant, miss = await run()
        check(plant)
        plant.close()
        if miss:
            misses.append(miss)
    assert not misses, "; ".join(misses)


async def stop_near_own_ack(dut, delay: float, stuck: int, seed: int):
    """REF stops again delay after pll_seq's own acknowledge from HOLD (negative: before
    it). LOSTREF must be high 4 periods after the first missing edge and stay high."""
    plant, apb, t_hold = await hold_after_loss(dut, seed, autoack=True)
    await until(t_hold + ACK_CYCLES * T_REF + delay)
    plant.ref.stick(now(), stuck)
    await until(now() + ACK_TAIL)
    label = f"{delay * 1e9:.0f} ns, stuck {stuck}"
    if plant.ref.first_missing is None:
        return plant, f"{label}: no REF edge went missing"
    periods = plant.watchdog_periods()
    dut._log.info(f"{label}: LOSTREF high from {periods} periods after the first missing edge")
    return plant, held_after(plant, plant.ref.first_missing + WATCHDOG_LIMIT * T_REF, label)


@cocotb.test()
async def dr26_ref_dies_near_own_ack(dut):
    """REF stops again every 1 ns from 5 ns before to 30 ns after pll_seq's own acknowledge
    of the first loss, high and low."""
    await each_run(
        lambda d=d, v=v: stop_near_own_ack(dut, d * 1e-9, v, ACK_SEED + 2 * (d + 5) + v)
        for d in range(-5, 31) for v in (1, 0))


async def ack_on_dead_ref(dut, delay: float, stuck: int, seed: int):
    """MODE[1] clear: HOLD ready is read, REF stops at its next edge to the stuck level and
    CMD[1] is written delay later. LOSTREF must stay high."""
    plant, apb, t_hold = await hold_after_loss(dut, seed, autoack=False)
    ready = False
    t_end = now() + 300e-9
    while now() < t_end and not ready:
        ready = bool((await apb.read(STATUS))[0] & 4)
    assert ready, "HOLD with HALF and FREEZE never reported"
    plant.ref.stick(now(), stuck)
    await until(now() + delay)
    t_write = now()
    assert await apb.write(CMD, 2) == 0
    await until(now() + ACK_TAIL)
    label = f"CMD[1] {delay * 1e9:.0f} ns after the stop, stuck {stuck}"
    return plant, held_after(plant, t_write, label)


@cocotb.test()
async def dr26_ack_written_on_dead_ref(dut):
    """With MODE[1] clear, REF stops in HOLD and CMD[1] is written 20, 100 and 400 ns later,
    high and low."""
    await each_run(
        lambda d=d, v=v: ack_on_dead_ref(dut, d * 1e-9, v, ACK_SEED + 100 + d + v)
        for d in (20, 100, 400) for v in (1, 0))


# ------------------------------------------------------------------------------------------
# DR-29: an override on which FB could run too slow for the watchdog is refused
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def dr29_override_bound(dut):
    """Right after reset, and locked at N = 16: an override whose FB at VREF would fall under
    the watchdog's need is refused with PSLVERR and its flag, and BAND keeps its value; the
    slowest code taken still meets the need, and the lock band is taken. With the override
    on, a MULT write that would slow FB under the need is refused in the same way."""
    p = nominal()
    plant, apb = await start(dut, p, 12, seed=29)

    # the far codes, before the watchdog's first count
    for code in (15, 12, 9):
        assert fb_at_vref(p, code, 12) < FB_NEED
        assert await apb.write(BAND, 0x10 | code) == 1, f"override on code {code} taken"
    flags = (await apb.read(FLAGS))[0]
    assert flags & F_OVERRIDE and not flags & (F_BUSY | F_MULT), f"flags {flags:#x}"
    assert (await apb.read(BAND))[0] == 0, "a refused override changed BAND"
    assert await apb.write(FLAGS, F_OVERRIDE) == 0
    assert not (await apb.read(FLAGS))[0] & F_OVERRIDE

    # no override was taken, so the search runs and locks
    assert await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT) is not None, "no lock"
    assert await apb.setting(MULT, 8) == 0
    t_write = now()
    assert await plant.wait_for(lambda: plant.lock_times[-1] > t_write, LOCK_LIMIT) \
        is not None, "no relock at N = 16"

    # the slowest code taken at M = 8, from the search's floor
    code = await slowest_override(apb, range(15, -1, -1))
    assert code is not None, "no override taken"
    assert fb_at_vref(p, code, 8) >= FB_NEED, \
        f"code {code} taken with FB {fb_at_vref(p, code, 8) / 1e6:.1f} MHz at VREF"
    assert code >= p.locked_point(16)[0], f"lock band refused, code {code} taken"
    dut._log.info(f"N = 16: slowest override taken code {code}, FB "
                  f"{fb_at_vref(p, code, 8) / 1e6:.1f} MHz at VREF")

    # M = 12 on that override would run FB under the need
    assert fb_at_vref(p, code, 12) < FB_NEED
    assert await apb.setting(MULT, 12) == 1, "MULT 12 taken with the override on"
    assert (await apb.read(MULT))[0] == 8
    assert (await apb.read(FLAGS))[0] & F_OVERRIDE
    check(plant)


# ------------------------------------------------------------------------------------------
# DR-27: a change of M or a lost reference in the search's last cycles
# ------------------------------------------------------------------------------------------
SEARCH_CYCLES = 246          # REF edges from SEARCH's entry to its result, no SLIP
LATE_CYCLES   = 40           # the search's last cycles, one write or loss in each
TAKE_EDGES    = 4            # REF edges from the write's pclk edge to SEARCH's exit
EDGE_CLEAR    = 50e-12       # the write's pclk edge this far from REF's (REF jitters 8 ps)
LATE_OUTAGE   = 1e-6         # a reference lost in the search comes back after this
LATE_SEED     = 2727


def take_edge(t_pclk: float, t_entry: float, cycle: int) -> float | None:
    """The pclk edge, on the grid through t_pclk, that makes pll_seq leave SEARCH `cycle` REF
    edges after its entry at t_entry: the first one clear of the REF edge TAKE_EDGES before
    the exit, if it comes clear of the next. None when no edge lies between them."""
    early = t_entry + (cycle - TAKE_EDGES) * T_REF + EDGE_CLEAR
    late = t_entry + (cycle - TAKE_EDGES + 1) * T_REF - EDGE_CLEAR
    t_take = t_pclk + math.ceil((early - t_pclk) / T_PCLK) * T_PCLK
    return t_take if t_take <= late else None


async def write_in_search(dut, m: int, new: int, cycle: int, phase: float):
    """Cold start at M = m with REF's grid moved by phase, then MULT = new written so that
    pll_seq leaves SEARCH for BYPASS `cycle` REF edges after entering it. Returns the plant
    and a miss (or None), or no plant when no pclk edge lies clear of REF's for that cycle
    at this phase."""
    plant, apb = await start(dut, nominal(), m, seed=LATE_SEED + cycle, ref_phase=phase)
    assert await plant.wait_for(lambda: plant.state() == SEARCH, 2e-6) is not None, \
        "SEARCH never reached"
    t_entry = next(ts for ts, s in plant.states if s == SEARCH)

    # the pclk edge that takes the write
    await RisingEdge(dut.pclk)
    t_take = take_edge(now(), t_entry, cycle)
    if t_take is None:
        plant.close()
        return None, None

    # the transfer's setup edge comes two pclk edges before the one that takes it
    await until(t_take - 2.5 * T_PCLK)
    assert await apb.write(MULT, new) == 0, "MULT write refused"
    t = await plant.wait_for(lambda: plant.state() != SEARCH, 6 * T_REF, step=0.1e-9)
    assert t is not None, "the write did not end the search"
    t_exit, state = next((ts, s) for ts, s in plant.states if ts > t_entry and s != SEARCH)
    seen = round((t_exit - t_entry) / T_REF)
    assert (seen, state) == (cycle, BYPASS), \
        f"aimed at leaving SEARCH for BYPASS at cycle {cycle}, left for " \
        f"{STATE_NAMES[state]} at {seen}"

    # a new search at the new M, and lock there with no park
    t = await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT)
    flags = (await apb.read(FLAGS))[0]
    miss = None
    if t is None:
        miss = f"cycle {cycle}: no lock in {LOCK_LIMIT * 1e6:.0f} us, " \
               f"{STATE_NAMES[plant.state()]}, FLAGS {flags:#04x}"
    elif plant.controls["div"] != new - 8 or flags & (F_FAIL | F_TIMEOUT):
        miss = f"cycle {cycle}: locked with DIV {plant.controls['div']}, FLAGS {flags:#04x}"
    dut._log.info(f"N = {2 * m} to {2 * new}, MULT taken at search cycle {cycle}: "
                  f"{miss or 'locked'}")
    return plant, miss


async def lose_in_search(dut, m: int, cycle: int, stuck: int, phase: float):
    """Cold start at M = m with REF's grid moved by phase; REF's last rising edge comes
    `cycle` edges after SEARCH's entry, stuck high or low, and returns 1 us later. Returns
    the plant and a miss (or None)."""
    plant, apb = await start(dut, nominal(), m, seed=LATE_SEED + 500 + cycle, ref_phase=phase)
    assert await plant.wait_for(lambda: plant.state() == SEARCH, 2e-6) is not None, \
        "SEARCH never reached"
    t_entry = next(ts for ts, s in plant.states if s == SEARCH)
    await until(t_entry + cycle * T_REF + T_REF / 4)
    assert plant.state() == SEARCH, "the search ended before the loss"
    plant.ref.stick(now(), stuck)
    plant.ref.resume(now() + LATE_OUTAGE)

    # flagged in time, then the return, a new search and lock with no park
    t = await plant.wait_for(lambda: plant.lost_times, 200e-9, step=0.1e-9)
    assert t is not None, "no LOSTREF in 200 ns"
    periods = plant.watchdog_periods()
    t_back = now() + LATE_OUTAGE
    t = await plant.wait_for(lambda: plant.lock_times, LATE_OUTAGE + LOCK_LIMIT)
    flags = (await apb.read(FLAGS))[0]
    miss = None
    if periods > WATCHDOG_LIMIT:
        miss = f"cycle {cycle}: LOSTREF after {periods:.2f} periods"
    elif t is None:
        miss = f"cycle {cycle}: no lock in {LOCK_LIMIT * 1e6:.0f} us after the return, " \
               f"{STATE_NAMES[plant.state()]}, FLAGS {flags:#04x}"
    elif plant.controls["div"] != m - 8 or flags & (F_FAIL | F_TIMEOUT):
        miss = f"cycle {cycle}: locked with DIV {plant.controls['div']}, FLAGS {flags:#04x}"
    dut._log.info(f"N = {2 * m}, REF stuck {'high' if stuck else 'low'} after search cycle "
                  f"{cycle}: LOSTREF after {periods:.2f} periods, "
                  f"{miss or f'locked {(t - t_back) * 1e6:.2f} us after the return'}")
    return plant, miss


async def each_late_cycle(cycles, seed: int, run) -> None:
    """Runs run(cycle, phase) at each cycle, each from its own reset with REF's phase drawn
    from the cycle's seed, moved half a period where run finds no pclk edge clear of REF's.
    No run may miss."""
    misses = []
    for cycle in cycles:
        phase = random.Random(seed + cycle).uniform(0, T_REF)
        plant, miss = await run(cycle, phase)
        if plant is None:
            plant, miss = await run(cycle, (phase + T_REF / 2) % T_REF)
        assert plant is not None, f"no pclk edge clear of REF's for cycle {cycle}"
        check(plant)
        plant.close()
        if miss:
            misses.append(miss)
    assert not misses, "; ".join(misses)


# writes taken at the exits 207 to 246, losses after the rising edges 206 to 245
WRITE_CYCLES = range(SEARCH_CYCLES - LATE_CYCLES + 1, SEARCH_CYCLES + 1)
LOSS_CYCLES  = range(SEARCH_CYCLES - LATE_CYCLES, SEARCH_CYCLES)


@cocotb.test()
async def dr27_mult_write_late_search_n24(dut):
    """Cold start at N = 24; MULT = 8 taken at each of the search's last 40 cycles."""
    await each_late_cycle(WRITE_CYCLES, LATE_SEED + 12000,
                          lambda c, ph: write_in_search(dut, 12, 8, c, ph))


@cocotb.test()
async def dr27_mult_write_late_search_n16(dut):
    """Cold start at N = 16; MULT = 12 taken at each of the search's last 40 cycles."""
    await each_late_cycle(WRITE_CYCLES, LATE_SEED + 8000,
                          lambda c, ph: write_in_search(dut, 8, 12, c, ph))


@cocotb.test()
async def dr27_ref_lost_late_search_n24(dut):
    """N = 24; REF lost after each of the search's last 40 rising edges, high and low in
    turn, back 1 us later."""
    await each_late_cycle(LOSS_CYCLES, LATE_SEED + 24000,
                          lambda c, ph: lose_in_search(dut, 12, c, c % 2, ph))


@cocotb.test()
async def dr27_ref_lost_late_search_n16(dut):
    """N = 16; REF lost after each of the search's last 40 rising edges, high and low in
    turn, back 1 us later."""
    await each_late_cycle(LOSS_CYCLES, LATE_SEED + 16000,
                          lambda c, ph: lose_in_search(dut, 8, c, c % 2, ph))


# ------------------------------------------------------------------------------------------
# DR-9: a slipping divider gives no lock
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def dr9_slip_no_lock(dut):
    """SLIP toggles at every count: the search repeats its step, gives up with a flag and
    parks in BYPASS; an override then times out without lock. Never a lock, never a hang."""
    p = dataclasses.replace(nominal(), div_offset=0.2)
    plant, apb = await start(dut, p, 12, seed=6)
    t = await plant.wait_for(lambda: plant.state() == BYPASS and now() - plant.t_release > 1e-6,
                             4e-6)
    assert t is not None
    assert (await apb.read(FLAGS))[0] & F_FAIL, "search did not flag the slipping divider"
    want, _ = p.locked_point(24)
    assert await apb.write(BAND, 0x10 | want) == 0
    await until(now() + 6e-6)
    assert not plant.lock_times, "locked while SLIP toggled"
    assert (await apb.read(FLAGS))[0] & F_TIMEOUT
    assert (await apb.state()) == BYPASS, "not parked after the time-outs"
    check(plant)


@cocotb.test()
async def dr9_slip_in_lock(dut):
    """One SLIP toggle while locked drops lock."""
    plant, apb, syn = await synthetic_loop(dut, phase=0.3e-9)
    t = await plant.wait_for(lambda: plant.lock_times, 2e-6)
    assert t is not None, "synthetic loop did not lock"
    await until(now() + 200e-9)
    syn.toggle_slip(now() + 1e-9)
    t = await plant.wait_for(lambda: plant.unlock_times, 100e-9)
    assert t is not None, "SLIP in lock not seen"
    await until(now() + 50e-9)
    assert (await apb.read(FLAGS))[0] & F_LOSS
    check(plant)


# ------------------------------------------------------------------------------------------
# DR-12: FB one HALF cycle wide, REF leading and lagging
# ------------------------------------------------------------------------------------------
async def phase_case(dut, lead: float) -> None:
    """REF leads FB by a fixed lead (lags when negative). Within half a period the loop
    locks; beyond it UPMON or DNMON at the strobe refuses lock, and the time-out steps the
    band towards the side the strobe saw."""
    plant, apb, syn = await synthetic_loop(dut, phase=lead)
    t = await plant.wait_for(lambda: plant.state() == ACQUIRE, 1e-6)
    assert t is not None
    if abs(lead) < T_REF / 2:
        t = await plant.wait_for(lambda: plant.lock_times, 1.4e-6)
        assert t is not None, f"no lock with REF {lead * 1e9:+.2f} ns ahead"
    else:
        t = await plant.wait_for(lambda: plant.lock_times or plant.controls["code"] != 3,
                                 1.7e-6)
        assert not plant.lock_times, f"locked with REF {lead * 1e9:+.2f} ns ahead"
        assert t is not None, "time-out did not step the band"
        step = plant.controls["code"] - 3
        assert step == (-1 if lead > 0 else 1), f"band stepped {step:+d}"
    check(plant)


@cocotb.test()
async def dr12_ref_leading_locks(dut):
    await phase_case(dut, 1.2e-9)


@cocotb.test()
async def dr12_ref_leading_refused(dut):
    await phase_case(dut, 2.6e-9)


@cocotb.test()
async def dr12_ref_lagging_locks(dut):
    await phase_case(dut, -1.2e-9)


@cocotb.test()
async def dr12_ref_lagging_refused(dut):
    await phase_case(dut, -2.6e-9)


# ------------------------------------------------------------------------------------------
# DR-3: the time-out steps towards the side UPMON or DNMON holds, FB slow or fast
# ------------------------------------------------------------------------------------------
async def drift_case(dut, slow: bool) -> None:
    """FB 0.5 % slow (REF's lead grows 20 ps a cycle) or fast (its lag grows): every window
    counts W or one less, so only UPMON or DNMON at the strobe refuses lock; the time-out
    steps the band towards the side the strobe saw."""
    eps = 1 / 200 if slow else -1 / 200
    plant, apb, syn = await synthetic_loop(dut, phase=0.3e-9 if slow else -0.3e-9,
                                           period_of=lambda div, code: T_REF * (1 + eps))
    t = await plant.wait_for(lambda: plant.state() == ACQUIRE, 1e-6)
    assert t is not None
    t = await plant.wait_for(lambda: plant.lock_times or plant.controls["code"] != 3, 1.7e-6)
    assert not plant.lock_times, f"locked with FB {'slow' if slow else 'fast'}"
    assert t is not None, "time-out did not step the band"
    step = plant.controls["code"] - 3
    assert step == (-1 if slow else 1), f"band stepped {step:+d}"
    check(plant)


@cocotb.test()
async def dr3_timeout_side_fb_slow(dut):
    await drift_case(dut, slow=True)


@cocotb.test()
async def dr3_timeout_side_fb_fast(dut):
    await drift_case(dut, slow=False)


# ------------------------------------------------------------------------------------------
# Second review, case 1: an output off by less than one count a window is caught
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def review2_case1_slow_output(dut):
    plant, apb, syn = await synthetic_loop(dut, phase=0.2e-9)
    t = await plant.wait_for(lambda: plant.lock_times, 2e-6)
    assert t is not None, "synthetic loop did not lock"
    await until(now() + 100e-9)
    syn.scale = 1 + 1 / 128          # half a count slow a 32-cycle window
    t0 = now()
    t = await plant.wait_for(lambda: plant.unlock_times, 600e-9)
    assert t is not None, "a slow output was not caught"
    # the phase reaches half a period after 2 ns / 31 ps = 59 cycles
    assert t - t0 < 400e-9, f"caught after {(t - t0) * 1e9:.0f} ns"
    check(plant)


# ------------------------------------------------------------------------------------------
# Second review, case 2: acknowledging a dead reference never releases the pump
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def review2_case2_ack_dead_ref(dut):
    plant, apb = await locked_loop(dut)
    plant.ref.stick(now(), 0)
    t = await plant.wait_for(lambda: plant.lost_times, 100e-9)
    assert t is not None
    for _ in range(3):
        assert await apb.write(CMD, 2) == 0
        await until(now() + 150e-9)
        assert plant.controls["lostref"] == 1 and plant.controls["freeze"] == 1
        assert plant.controls["selhalf"] == 1
    assert not (await apb.read(STATUS))[0] & 4, "HOLD reported on a dead reference"
    check(plant)


# ------------------------------------------------------------------------------------------
# Second review, case 3, and DR-13: catches, not a sampled level, at every FB rate
# ------------------------------------------------------------------------------------------
async def fb_rate(dut, f_fb: float, timed: bool = True) -> None:
    """FB at a fixed rate while pll_seq stays in BYPASS: no false alarm on a live reference,
    then REF sticks and LOSTREF comes within 4 periods."""
    syn = Synthetic(lambda div, code: 1 / f_fb, width=min(333e-12, 0.4 / f_fb), phase=0.77e-9)
    plant = Plant(dut, nominal(), seed=7, synthetic=syn)
    apb = Apb(dut)
    await plant.reset()
    assert await apb.write(MODE, 0x11) == 0
    await until(now() + 1.5e-6)
    assert not plant.lost_times, f"false alarm at FB {f_fb / 1e6:.0f} MHz"
    for stuck in (1, 0):
        n = len(plant.lost_times)
        plant.ref.stick(now(), stuck)
        t = await plant.wait_for(lambda: len(plant.lost_times) > n, 300e-9, step=0.1e-9)
        assert t is not None, f"no LOSTREF at FB {f_fb / 1e6:.0f} MHz"
        periods = plant.watchdog_periods()
        dut._log.info(f"FB {f_fb / 1e6:.0f} MHz, stuck {stuck}: {periods:.2f} periods")
        if timed:
            assert periods <= WATCHDOG_LIMIT, f"{periods:.2f} periods"
        # back to a live reference and a clear flag
        plant.ref.resume(now() + 20e-9)
        t = await plant.wait_for(lambda: plant.state() == HOLD, 300e-9)
        assert t is not None
        await until(now() + 100e-9)
        assert await apb.write(CMD, 2) == 0
        t = await plant.wait_for(lambda: not plant.controls["lostref"], 200e-9)
        assert t is not None
        n = len(plant.lost_times)
        await until(now() + 1e-6)
        assert len(plant.lost_times) == n, "false alarm after the return"
    check(plant)


@cocotb.test()
async def review2_case3_fb_at_half_ref(dut):
    """FB at exactly half REF's rate, where a sampled REF/2 level never moves: no false
    alarm (the watchdog's delay is not judged at a rate the search never runs)."""
    await fb_rate(dut, 125e6, timed=False)


@cocotb.test()
async def dr13_fb_207mhz(dut):
    """Slowest FB of the search: band 8 at M = 8 with the slowest corner's oscillator."""
    await fb_rate(dut, 207e6)


@cocotb.test()
async def dr13_fb_250mhz_coincident(dut):
    await fb_rate(dut, 250e6)


@cocotb.test()
async def dr13_fb_500mhz(dut):
    await fb_rate(dut, 500e6)


@cocotb.test()
async def dr13_fb_800mhz(dut):
    """Fastest FB: band 0 at M = 8 at the fastest corner (DR-11)."""
    await fb_rate(dut, 800e6)


@cocotb.test()
async def dr13_search_slow_corner(dut):
    """The oscillator 0.82 times typical (band 0 near 6.5 GHz): REF lost in SEARCH."""
    plant, periods = await lose_reference(dut, scaled(0.82), 12, SEARCH, 0, seed=8, ret=False)
    assert periods <= WATCHDOG_LIMIT, f"{periods:.2f} periods"
    check(plant)


@cocotb.test()
async def dr13_search_fast_corner(dut):
    """The oscillator 1.25 times typical: REF lost in SEARCH at M = 8."""
    plant, periods = await lose_reference(dut, scaled(1.25), 8, SEARCH, 1, seed=9, ret=False)
    assert periods <= WATCHDOG_LIMIT, f"{periods:.2f} periods"
    check(plant)


# ------------------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------------------
async def unreachable(dut, factor: float) -> None:
    plant, apb = await start(dut, scaled(factor), 12, seed=10)
    for attempt in range(2):
        t0 = now()
        t = await plant.wait_for(lambda: (now() - t0 > 0.5e-6) and plant.state() == BYPASS
                                 and (int(dut.u_seq.parked.value) == 1), 3e-6)
        assert t is not None, "search neither failed nor parked"
        await until(now() + 50e-9)
        assert (await apb.read(FLAGS))[0] & F_FAIL
        assert await apb.write(FLAGS, F_FAIL) == 0
        assert not plant.lock_times
        # a restart searches again
        assert await apb.write(CMD, 1) == 0
    check(plant)


@cocotb.test()
async def calfail_too_slow(dut):
    await unreachable(dut, 0.55)


@cocotb.test()
async def calfail_too_fast(dut):
    await unreachable(dut, 3.0)


# ------------------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def reg_errors(dut):
    plant, apb = await start(dut, nominal(), 12, seed=12)
    assert (await apb.read(MULT))[0] == 12
    assert (await apb.read(BAND))[0] == 0
    assert (await apb.read(PUMP))[0] == 3
    assert (await apb.read(MODE))[0] == 0x12

    # unknown address, read-only register
    assert (await apb.read(0x40))[1] == 1
    assert await apb.write(0x40, 1) == 1
    assert await apb.write(STATUS, 0) == 1
    assert (await apb.read(FLAGS))[0] & F_ADDR

    # M outside 8..12
    for m in (0, 7, 13, 15, 0x1C):
        assert await apb.write(MULT, m) == 1
    assert (await apb.read(MULT))[0] == 12
    assert (await apb.read(FLAGS))[0] & F_MULT

    # flags clear by writing ones
    assert await apb.write(FLAGS, F_ADDR | F_MULT) == 0
    assert (await apb.read(FLAGS))[0] & (F_ADDR | F_MULT) == 0

    # settings reach the core
    assert await apb.write(PUMP, 5) == 0
    t = await plant.wait_for(lambda: plant.controls["icp"] == 5, 100e-9)
    assert t is not None, "ICP not applied"

    # with the reference dead a request stays open; a second write is refused
    plant.ref.stick(now(), 1)
    await until(now() + 50e-9)
    assert await apb.write(PUMP, 6) == 0
    await until(now() + 100e-9)
    assert (await apb.read(STATUS))[0] & 8, "request not open"
    assert await apb.write(PUMP, 7) == 1
    assert (await apb.read(FLAGS))[0] & F_BUSY
    assert (await apb.read(PUMP))[0] == 6
    assert (await apb.read(FLAGS))[0] & F_LOST
    check(plant)


# ------------------------------------------------------------------------------------------
# Duty-cycle sensor readout: counts, band, register and flag
# ------------------------------------------------------------------------------------------
DUTY_LOW, DUTY_HIGH = 58, 70       # counts in band, 45.3 to 54.7 % (duty_count.sv)
MODE_DUTY = 0x04

# ones in each window: 40, 44, 46, 50, 54, 56 and 60 % to the count, and each band edge
DUTY_COUNTS = [51, 56, 59, 64, 69, 72, 77, 57, 58, 70, 71]


async def duty_reading(apb) -> tuple[int, int, int]:
    """DUTY read: count, valid, out of band."""
    word, err = await apb.read(DUTY)
    assert err == 0, "DUTY read refused"
    return word & 0xFF, (word >> 8) & 1, (word >> 9) & 1


@cocotb.test()
async def duty_readout(dut):
    """Bit streams of known density on duty_q: each window's count, the band flag, the
    DUTY register, the sticky flag and the enable."""
    window = DUTY_WINDOW * T_REF
    plant, apb, syn = await synthetic_loop(dut, phase=0.2e-9)
    stream = DutyStream(dut, DUTY_COUNTS[0])

    # parked at reset: no enable, nothing valid
    assert level(dut.duty_en) == 0
    assert (await duty_reading(apb))[1] == 0

    # enable: the first window is dropped, the second is read
    assert await apb.setting(MODE, 0x12 | MODE_DUTY) == 0
    assert (await apb.read(MODE))[0] == 0x12 | MODE_DUTY
    t = await plant.wait_for(lambda: level(dut.duty_en) == 1, 50e-9)
    assert t is not None, "duty_en did not rise"
    await until(now() + 0.9 * window)
    assert (await duty_reading(apb))[1] == 0, "valid within the first window"
    await until(now() + 1.3 * window)
    count, valid, oob = await duty_reading(apb)
    assert valid and count == DUTY_COUNTS[0], f"first reading {count}, valid {valid}"

    # each density: a whole window after the change is read, then the flag is cleared and
    # read again after one more window
    for ones in DUTY_COUNTS:
        stream.set(ones)
        await until(now() + 2.1 * window)
        count, valid, oob = await duty_reading(apb)
        out = ones < DUTY_LOW or ones > DUTY_HIGH
        dut._log.info(f"{ones} ones: count {count}, valid {valid}, out of band {oob}")
        assert valid == 1, f"{ones} ones: not valid"
        assert count == ones, f"{ones} ones: count {count}"
        assert oob == int(out), f"{ones} ones: out of band {oob}"
        assert await apb.write(FLAGS, F_DUTY) == 0
        await until(now() + 1.1 * window)
        flags = (await apb.read(FLAGS))[0]
        assert bool(flags & F_DUTY) == out, f"{ones} ones: FLAGS {flags:#x}"

    # read-only register
    assert await apb.write(DUTY, 0) == 1
    assert (await apb.read(FLAGS))[0] & F_ADDR
    assert await apb.write(FLAGS, F_ADDR | F_DUTY) == 0

    # parked again: the enable falls, the count is held, nothing is valid
    assert await apb.setting(MODE, 0x12) == 0
    t = await plant.wait_for(lambda: level(dut.duty_en) == 0, 50e-9)
    assert t is not None, "duty_en did not fall"
    await until(now() + 50e-9)
    count, valid, oob = await duty_reading(apb)
    assert (count, valid, oob) == (DUTY_COUNTS[-1], 0, 0), f"parked: {count}, {valid}, {oob}"
    assert await apb.write(FLAGS, F_DUTY) == 0
    await until(now() + 1.1 * window)
    assert not (await apb.read(FLAGS))[0] & F_DUTY, "flag set while parked"
    check(plant)


# densities of the chopped readout: (ones, comparator offset in counts a window); each half
# window of the stream holds half of its pattern's ones, so ones and offset are even
DUTY_CHOPPED = [(64, 64), (58, 12), (70, 20), (50, 0)]


@cocotb.test()
async def duty_chop(dut):
    """The sensor's chop: low while parked, changed only on REF's falling edge, high for 64
    of every 128 REF cycles, so a sensor whose comparator errs one way unchopped and the
    other way chopped is read at its mean."""
    window = DUTY_WINDOW * T_REF
    plant, apb, syn = await synthetic_loop(dut, phase=0.2e-9)
    ones, offset = DUTY_CHOPPED[0]
    stream = DutyStream(dut, ones, offset)
    assert level(dut.duty_chop) == 0, "chop high while parked"

    # chop's changes: the edge of REF just before each, and the time between them
    changes = []

    async def watch():
        last = level(dut.duty_chop)
        while True:
            await Edge(dut.duty_chop)
            if dut.duty_chop.value.is_resolvable and level(dut.duty_chop) != last:
                last = level(dut.duty_chop)
                changes.append((now(), level(dut.ref_clk)))

    watcher = cocotb.start_soon(watch())
    assert await apb.setting(MODE, 0x12 | MODE_DUTY) == 0
    t = await plant.wait_for(lambda: level(dut.duty_en) == 1, 50e-9)
    assert t is not None, "duty_en did not rise"

    # every offset: the mean count, a whole window after the change
    await until(now() + 2.2 * window)
    for ones, offset in DUTY_CHOPPED:
        stream.offset = offset
        stream.set(ones)
        await until(now() + 2.1 * window)
        count, valid, oob = await duty_reading(apb)
        dut._log.info(f"{ones} ones, offset {offset}: count {count}, valid {valid}")
        assert valid == 1, f"{ones} ones, offset {offset}: not valid"
        assert count == ones, f"{ones} ones, offset {offset}: count {count}"

    # changes on falling edges, 64 REF cycles apart
    assert len(changes) >= 8, f"chop changed {len(changes)} times"
    assert all(ref == 0 for _, ref in changes), "chop changed while REF was high"
    gaps = [b - a for (a, _), (b, _) in zip(changes, changes[1:])]
    assert all(abs(g - 64 * T_REF) < 1e-12 for g in gaps), f"chop's half periods {gaps}"

    # parked again: chop low
    assert await apb.setting(MODE, 0x12) == 0
    t = await plant.wait_for(lambda: level(dut.duty_en) == 0, 50e-9)
    assert t is not None, "duty_en did not fall"
    await until(now() + 20e-9)
    assert level(dut.duty_chop) == 0, "chop high while parked"
    watcher.cancel()
    check(plant)
