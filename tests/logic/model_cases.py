# ------------------------------------------------------------------------------------------
# model_cases.py  Model with logic: cold starts and lost references at one corner
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import os

import cocotb

from harness import ACQUIRE, BYPASS, LOCKED, SEARCH, STATE_NAMES
from model.params import Params
from scenarios import LOCK_LIMIT, cold_start, lose_reference

PARAMS  = os.environ.get("HURDLE_PARAMS", "")
RESULTS = os.environ.get("HURDLE_RESULTS", "")
MULTS   = [int(x) for x in os.environ.get("HURDLE_MULTS", "8 9 10 11 12").split()]


def params() -> Params:
    return Params.load(PARAMS) if PARAMS else Params.nominal("tt")


def record(**figures) -> None:
    with open(RESULTS, "a") as f:
        f.write(json.dumps(figures) + "\n")


@cocotb.test()
@cocotb.parametrize(m=MULTS)
async def cold(dut, m):
    """Cold start to the lock flag."""
    plant, apb, lock_us = await cold_start(dut, params(), m, seed=100 + m)
    record(kind="lock", m=m, lock_us=lock_us)


@cocotb.test()
@cocotb.parametrize(m=MULTS, state=[BYPASS, SEARCH, ACQUIRE, LOCKED], stuck=[1, 0])
async def lost(dut, m, state, stuck):
    """REF sticks in a state: reference periods from its first missing edge to LOSTREF."""
    plant, periods = await lose_reference(dut, params(), m, state, stuck,
                                          seed=200 + 10 * m + 2 * state + stuck, ret=False)
    record(kind="watchdog", m=m, state=state, stuck=stuck, periods=periods,
           state_name=STATE_NAMES[state])
