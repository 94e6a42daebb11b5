# ------------------------------------------------------------------------------------------
# model_cases.py  Model with logic: cold starts and lost references at one corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import itertools
import json
import os

import cocotb

from harness import ACQUIRE, BYPASS, LOCKED, SEARCH, STATE_NAMES
from model.params import Params
from scenarios import (CHANGE_LOSSES, ENTRY, LOCK_LIMIT, RESET_LOSSES, SPREAD, cold_start,
                       lose_after_change, lose_after_override, lose_after_reset, lose_on_override,
                       lose_reference)

PARAMS  = os.environ.get("HURDLE_PARAMS", "")
RESULTS = os.environ.get("HURDLE_RESULTS", "")
MULTS   = [int(x) for x in os.environ.get("HURDLE_MULTS", "8 9 10 11 12").split()]
GROUPS  = os.environ.get("HURDLE_GROUPS", "").split()
RANDOM  = json.loads(os.environ.get("HURDLE_RANDOM", "[]"))   # [index, m, stuck, delay_ns]

# overrides far below the target at M = 12, and the M of the slowest override taken
FAR_CODES      = [15, 12, 9]
FAR_MULTS      = [m for m in MULTS if m == 12]
SLOWEST_MULTS  = [m for m in MULTS if m in (8, 12)]

# this worker's share of the cases: every n-th from k, counted over the whole file
SHARD   = [int(x) for x in os.environ.get("HURDLE_SHARD", "0 1").split()]
_counter = itertools.count()


def params() -> Params:
    return Params.load(PARAMS) if PARAMS else Params.nominal("tt")


def record(**figures) -> None:
    with open(RESULTS, "a") as f:
        f.write(json.dumps(figures) + "\n")


def share(group: str, cases: list) -> list:
    """This worker's cases of a group; none when the run names other groups."""
    if GROUPS and group not in GROUPS:
        return []
    k, n = SHARD
    return [c for c in cases if next(_counter) % n == k]


def grid(**axes) -> tuple:
    """Every combination of the axes, for a packed parametrize."""
    names = tuple(axes)
    return names, list(itertools.product(*axes.values()))


def packed(group: str, **axes) -> tuple:
    names, cases = grid(**axes)
    return names, share(group, cases)


@cocotb.test()
@cocotb.parametrize(packed("cold", m=MULTS))
async def cold(dut, m):
    """Cold start to the lock flag."""
    plant, apb, lock_us = await cold_start(dut, params(), m, seed=100 + m)
    record(kind="lock", m=m, lock_us=lock_us)


@cocotb.test()
@cocotb.parametrize(packed("lost", m=MULTS, state=[BYPASS, SEARCH, ACQUIRE, LOCKED],
                           stuck=[1, 0]))
async def lost(dut, m, state, stuck):
    """REF sticks in a state: reference periods from its first missing edge to LOSTREF."""
    plant, periods = await lose_reference(dut, params(), m, state, stuck,
                                          seed=200 + 10 * m + 2 * state + stuck, ret=False)
    record(kind="watchdog", m=m, state=state, stuck=stuck, periods=periods,
           state_name=STATE_NAMES[state])


@cocotb.test()
@cocotb.parametrize(packed("lost_after_reset", m=MULTS,
                           delay_ns=[round(t * 1e9) for t in RESET_LOSSES], stuck=[1, 0]))
async def lost_after_reset(dut, m, delay_ns, stuck):
    """REF sticks before the first count after reset's release."""
    plant, periods = await lose_after_reset(dut, params(), m, delay_ns * 1e-9, stuck,
                                            seed=300 + 10 * m + delay_ns + stuck)
    record(kind="watchdog_reset", m=m, delay_ns=delay_ns, stuck=stuck, periods=periods)


@cocotb.test()
@cocotb.parametrize(packed("lost_after_override", m=MULTS, at_load=[0, 1], stuck=[1, 0]))
async def lost_after_override(dut, m, at_load, stuck):
    """REF sticks 10 ns after an override's BYPASS entry or its band's load."""
    plant, periods = await lose_after_override(dut, params(), m, bool(at_load), stuck,
                                               seed=400 + 10 * m + 2 * at_load + stuck)
    record(kind="watchdog_override", m=m, at_load=at_load, stuck=stuck, periods=periods)


@cocotb.test()
@cocotb.parametrize(packed("lost_spread", m=MULTS, state=[BYPASS, SEARCH],
                           eighth=list(range(SPREAD)), stuck=[1, 0]))
async def lost_spread(dut, m, state, eighth, stuck):
    """REF sticks at eight instants across one FB period of BYPASS and of SEARCH."""
    plant, periods = await lose_reference(dut, params(), m, state, stuck, ret=False,
                                          eighth=eighth,
                                          seed=500 + 100 * m + 20 * state + 2 * eighth + stuck)
    record(kind="watchdog_spread", m=m, state=state, eighth=eighth, stuck=stuck,
           periods=periods)


@cocotb.test()
@cocotb.parametrize(packed("lost_after_change", m=MULTS, change=list(range(ENTRY + 1)),
                           delay_ns=[round(t * 1e9) for t in CHANGE_LOSSES], stuck=[1, 0]))
async def lost_after_change(dut, m, change, delay_ns, stuck):
    """REF sticks 0 to 60 ns after a band load of the search or the entry to acquisition."""
    plant, periods = await lose_after_change(dut, params(), m, change, delay_ns * 1e-9, stuck,
                                             seed=600 + 10 * m + stuck)
    t_loss = plant.ref.stuck[0]
    code, mult = max(s for s in plant.settings if s[0] <= t_loss)[1:3]
    record(kind="watchdog_change", m=m, change=change, delay_ns=delay_ns, stuck=stuck,
           periods=periods, code=code, mult=mult)


@cocotb.test()
@cocotb.parametrize((("index", "m", "stuck", "delay_ns"), share("lost_at_random", RANDOM)))
async def lost_at_random(dut, index, m, stuck, delay_ns):
    """REF sticks at a seeded random instant from reset's release to 0.5 us after lock, on
    the cold start's own seed, so that its lock time bounds the instants."""
    plant, periods = await lose_after_reset(dut, params(), m, delay_ns * 1e-9, stuck,
                                            seed=100 + m)
    t_loss = plant.t_release + delay_ns * 1e-9
    state = max([(t, s) for t, s in plant.states if t <= t_loss] or [(0.0, 0)])[1]
    record(kind="watchdog_random", index=index, m=m, stuck=stuck, delay_ns=delay_ns,
           state=state, periods=periods)


@cocotb.test()
@cocotb.parametrize(packed("lost_after_far_override", m=FAR_MULTS, code=FAR_CODES,
                           stuck=[1, 0]))
async def lost_after_far_override(dut, m, code, stuck):
    """BAND written with the override on a far code right after reset's release: refused, or
    REF sticks 200 ns into the acquisition on it."""
    plant, taken, periods = await lose_on_override(dut, params(), m, [code], False, stuck,
                                                   seed=700 + code + stuck)
    record(kind="watchdog_far_override", m=m, code=code, stuck=stuck, refused=taken is None,
           periods=periods)


@cocotb.test()
@cocotb.parametrize(packed("lost_after_slowest_override", m=SLOWEST_MULTS, locked=[0, 1],
                           stuck=[1, 0]))
async def lost_after_slowest_override(dut, m, locked, stuck):
    """The slowest override taken, codes written from 15 down right after reset's release or
    once locked: REF sticks 200 ns into the acquisition on it."""
    plant, code, periods = await lose_on_override(dut, params(), m, range(15, -1, -1),
                                                  bool(locked), stuck,
                                                  seed=800 + 10 * m + 2 * locked + stuck)
    assert code is not None, "every override refused"
    record(kind="watchdog_slowest_override", m=m, locked=locked, stuck=stuck, code=code,
           periods=periods)


@cocotb.test()
@cocotb.parametrize(packed("lost_after_override_entry", m=SLOWEST_MULTS,
                           delay_ns=[round(t * 1e9) for t in CHANGE_LOSSES], stuck=[1, 0]))
async def lost_after_override_entry(dut, m, delay_ns, stuck):
    """The slowest override taken right after reset's release: REF sticks 0 to 60 ns after
    the entry to acquisition on it, where FB starts from VREF at the new M."""
    plant, code, periods = await lose_on_override(dut, params(), m, range(15, -1, -1), False,
                                                  stuck, seed=900 + 10 * m + delay_ns + stuck,
                                                  delay=delay_ns * 1e-9)
    assert code is not None, "every override refused"
    record(kind="watchdog_override_entry", m=m, delay_ns=delay_ns, stuck=stuck, code=code,
           periods=periods)
