"""Model bench job runner"""

import importlib.util
import os
import threading
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_jobs_run_two_at_a_time(bench):
    lock = threading.Lock()
    count = {"running": 0, "peak": 0}

    def job(value):
        with lock:
            count["running"] += 1
            count["peak"] = max(count["peak"], count["running"])
        time.sleep(0.05)
        with lock:
            count["running"] -= 1
        return 2 * value

    found = bench.run_all({f"run{index}": (job, index) for index in range(6)})
    assert found == {f"run{index}": 2 * index for index in range(6)}
    assert count["peak"] == bench.PROCESSES == 2


def test_failed_job_fails_the_bench_and_drops_the_queue(bench, capsys):
    started = []

    def slow(name):
        started.append(name)
        time.sleep(0.2)

    def broken():
        bench.fail("deck failed")

    jobs = {"broken": (broken,), "slow": (slow, "slow")}
    jobs.update({f"queued{index}": (slow, f"queued{index}") for index in range(3)})
    with pytest.raises(SystemExit) as raised:
        bench.run_all(jobs)
    assert raised.value.code == 1
    assert "model: deck failed" in capsys.readouterr().err
    assert "queued2" not in started
