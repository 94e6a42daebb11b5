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


def test_whole_loop_waiter_goes_first(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.CORES_ENV, str(tmp_path))

    # a live waiter of the whole-loop bench holds back every other run
    mark = tmp_path / f"first.{os.getpid()}.1"
    mark.touch()
    got = threading.Event()

    def take_one():
        with spice.shared_cores(1):
            got.set()

    waiter = threading.Thread(target=take_one)
    waiter.start()
    assert not got.wait(4 * spice.CORES_POLL)
    mark.unlink()
    assert got.wait(5)
    waiter.join()


def test_dead_waiter_is_dropped(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.CORES_ENV, str(tmp_path))
    dead = 2 ** 22 + 17                    # above the kernel's largest pid
    mark = tmp_path / f"first.{dead}.1"
    mark.touch()
    t0 = time.time()
    with spice.shared_cores(1):
        pass
    assert time.time() - t0 < 1.0
    assert not mark.exists()


def test_first_run_leaves_no_mark(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.CORES_ENV, str(tmp_path))
    monkeypatch.setattr(spice, "FIRST", True)
    with spice.shared_cores(1):
        assert not list(tmp_path.glob("first.*"))
    assert not list(tmp_path.glob("first.*"))


def test_workers_fill_the_cores_when_shared(monkeypatch, tmp_path):
    cores = len(os.sched_getaffinity(0))
    monkeypatch.setenv(spice.CORES_ENV, str(tmp_path))
    assert spice.workers(3) == max(1, min(3, cores))
    monkeypatch.delenv(spice.CORES_ENV)
    assert spice.workers(3) == max(1, min(3, cores // 4))
