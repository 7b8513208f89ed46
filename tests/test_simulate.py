# ---------------------------------------------------------------------------
# test_simulate.py  slots that bound the ngspice runs at once
# ---------------------------------------------------------------------------

import threading
import time

from maepix import simulate


def test_slots_bound_the_runs_at_once(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "SLOT_POLL", 0.01)
    running, peak, lock = [0], [0], threading.Lock()

    def run():
        with simulate.slot(str(tmp_path), 2):
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert peak[0] == 2
    assert running[0] == 0


def test_a_slot_is_freed_when_its_run_fails(tmp_path):
    try:
        with simulate.slot(str(tmp_path), 1):
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    done = []
    worker = threading.Thread(target=lambda: done.append(simulate.slot(str(tmp_path), 1).__enter__()))
    worker.start()
    worker.join(2)
    assert done == [None]
