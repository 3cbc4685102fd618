"""Core slots: never more runs at once than slots, a higher rank first, a bad count refused."""

import threading
import time

import pytest

from benches import cores


@pytest.fixture
def slots(tmp_path, monkeypatch):
    monkeypatch.setenv("KLAVIK_CORE_SLOTS", str(tmp_path))
    monkeypatch.setattr(cores, "POLL_SECONDS", 0.01)
    return tmp_path


def test_no_more_runs_than_slots(slots, monkeypatch):
    monkeypatch.setenv("KLAVIK_CORES", "2")
    running, most, guard = [0], [0], threading.Lock()

    def run():
        with cores.core(rank=1):
            with guard:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with guard:
                running[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_higher_rank_goes_first(slots, monkeypatch):
    monkeypatch.setenv("KLAVIK_CORES", "1")
    order = []
    holding = threading.Event()
    release = threading.Event()

    def holder():
        with cores.core(rank=0):
            holding.set()
            release.wait()

    def waiter(rank, name):
        with cores.core(rank=rank):
            order.append(name)

    first = threading.Thread(target=holder)
    first.start()
    holding.wait()
    low = threading.Thread(target=waiter, args=(2, "blocks"))
    low.start()
    time.sleep(0.05)
    high = threading.Thread(target=waiter, args=(1, "loop"))
    high.start()
    time.sleep(0.05)
    release.set()
    for thread in (first, low, high):
        thread.join()
    assert order == ["loop", "blocks"]


def test_rank_by_bench_name():
    assert cores.RANKS["sampler"] < cores.RANKS["loop"] < cores.RANKS["blocks"]


@pytest.mark.parametrize("given", ["0", "-3", "eight"])
def test_bad_core_count_refused(monkeypatch, given):
    monkeypatch.setenv("KLAVIK_CORES", given)
    with pytest.raises(ValueError):
        cores.count()


def test_a_thread_runs_at_its_own_rank(slots):
    cores.set_rank("blocks")
    seen = {}

    def worker(name, rank=None):
        if rank is None:
            seen[name] = cores.current_rank()
            return
        with cores.ranked(rank):
            seen[name] = cores.current_rank()

    threads = [threading.Thread(target=worker, args=("plain",)),
               threading.Thread(target=worker, args=("lifted", cores.CHAIN))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen == {"plain": cores.RANKS["blocks"], "lifted": cores.CHAIN}
    assert cores.current_rank() == cores.RANKS["blocks"]


def test_a_pool_worker_carries_the_submitting_rank(slots):
    import concurrent.futures

    cores.set_rank("blocks")
    with cores.ranked(cores.CHAIN):
        task = cores.carry(cores.current_rank)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        assert pool.submit(task).result() == cores.CHAIN
        assert pool.submit(cores.current_rank).result() == cores.RANKS["blocks"]
