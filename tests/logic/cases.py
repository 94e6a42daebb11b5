# ------------------------------------------------------------------------------------------
# cases.py  Logic bench cases: cocotb under Icarus, loops closed around the model
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import cocotb
from cocotb.triggers import Timer

from harness import (ACQUIRE, BAND, BYPASS, CMD, CONTROLS, FLAGS, F_ADDR, F_BUSY, F_FAIL,
                     F_LOSS, F_LOST, F_MULT, F_TIMEOUT, HOLD, LOCKED, MODE, MULT, PUMP,
                     RESET, SEARCH, STATE_NAMES, STATUS, T_REF, Apb, Plant, Synthetic, level,
                     now, until)
from model.params import Params

LOCK_LIMIT = 4e-6            # cold start to the lock flag


def nominal() -> Params:
    return Params.nominal("tt")


def check(plant: Plant) -> None:
    """Monitors that hold in every case."""
    assert not plant.violations, "; ".join(plant.violations[:5])


# ------------------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------------------
@cocotb.test()
async def reset_known(dut):
    """Every output is 0 or 1 in reset and after it, with the clocks running."""
    plant = Plant(dut, nominal(), seed=1)
    await plant.reset(hold=30e-9)
    for name in CONTROLS:
        level(getattr(dut, name))
    await until(now() + 200e-9)
    for name in CONTROLS:
        level(getattr(dut, name))
    check(plant)


# ------------------------------------------------------------------------------------------
# Cold start at every N
# ------------------------------------------------------------------------------------------
async def cold_start(dut, m: int, seed: int = 1) -> Plant:
    p = nominal()
    plant = Plant(dut, p, seed=seed)
    apb = Apb(dut)
    await plant.reset()
    if m != 12:
        assert await apb.write(MULT, m) == 0
    t = await plant.wait_for(lambda: plant.lock_times, LOCK_LIMIT + 0.5e-6)
    assert t is not None, f"no lock at N = {2 * m} in {(now() - plant.t_release) * 1e6:.2f} us"
    lock_us = (plant.lock_times[0] - plant.t_release) * 1e6
    dut._log.info(f"N = {2 * m}: lock in {lock_us:.3f} us, code {plant.controls['code']}")
    assert lock_us <= LOCK_LIMIT * 1e6
    want, _ = p.locked_point(2 * m)
    assert abs(plant.controls["code"] - want) <= 1, f"code {plant.controls['code']}, want {want}"
    assert not plant.lost_times, "LOSTREF on a live reference"
    assert plant.controls["selfull"] == 1
    check(plant)
    return plant


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start(dut, 12)
