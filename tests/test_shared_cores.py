# ------------------------------------------------------------------------------------------
# test_shared_cores.py  The sign-off's shared cores: a run waits for a free one
# ------------------------------------------------------------------------------------------
import os
import threading
import time

from hurdle import spice


def test_no_folder_starts_at_once(monkeypatch):
    monkeypatch.delenv(spice.CORES_ENV, raising=False)
    t0 = time.time()
    with spice.shared_cores(1000):
        pass
    assert time.time() - t0 < 0.1


def test_run_waits_while_every_core_is_held(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.CORES_ENV, str(tmp_path))
    total = len(os.sched_getaffinity(0))
    started = threading.Event()
    release = threading.Event()

    def hold_all():
        with spice.shared_cores(total):
            started.set()
            release.wait(10)

    holder = threading.Thread(target=hold_all)
    holder.start()
    assert started.wait(5)

    # every core held: a further run waits until the holder lets them go
    got = threading.Event()

    def take_one():
        with spice.shared_cores(1):
            got.set()

    waiter = threading.Thread(target=take_one)
    waiter.start()
    assert not got.wait(4 * spice.CORES_POLL)
    release.set()
    assert got.wait(5)
    holder.join()
    waiter.join()
    assert len(list(tmp_path.glob("core*"))) == total


def test_more_than_all_takes_all(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.CORES_ENV, str(tmp_path))
    t0 = time.time()
    with spice.shared_cores(1000):
        pass
    assert time.time() - t0 < 1.0
