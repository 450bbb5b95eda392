import threading
import time

import pytest

from isavex import cores


class Meter:
    """Counts how many fake simulations run at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.inside = 0
        self.most = 0
        self.order = []

    def task(self, name, seconds=0.15, fail=False):
        def run():
            with self.lock:
                self.inside += 1
                self.most = max(self.most, self.inside)
                self.order.append(name)
            time.sleep(seconds)
            with self.lock:
                self.inside -= 1
            if fail:
                raise RuntimeError(f"{name} failed")
            return name
        return run


def test_no_spare_cores_runs_one_after_the_other(tmp_path):
    meter = Meter()
    tasks = [meter.task(name) for name in "abc"]
    assert cores.run_tasks(tasks, count=0, folder=tmp_path, poll=0.01) == ["a", "b", "c"]
    assert meter.most == 1
    assert meter.order == ["a", "b", "c"]


def test_one_spare_core_runs_two_at_once_never_three(tmp_path):
    meter = Meter()
    tasks = [meter.task(name) for name in "abc"]
    assert cores.run_tasks(tasks, count=1, folder=tmp_path, poll=0.01) == ["a", "b", "c"]
    assert meter.most == 2


def test_a_taken_spare_core_is_not_used(tmp_path):
    meter = Meter()
    held = cores.try_take(1, tmp_path)
    assert held is not None
    try:
        assert cores.run_tasks([meter.task("a"), meter.task("b")], count=1, folder=tmp_path, poll=0.01) == ["a", "b"]
    finally:
        held.close()
    assert meter.most == 1


def test_the_first_failure_is_raised_after_every_task_ends(tmp_path):
    meter = Meter()
    tasks = [meter.task("a", fail=True), meter.task("b", seconds=0.3, fail=True)]
    with pytest.raises(RuntimeError, match="a failed"):
        cores.run_tasks(tasks, count=1, folder=tmp_path, poll=0.01)
    assert meter.inside == 0
    assert sorted(meter.order) == ["a", "b"]


def test_a_spare_core_is_held_until_closed(tmp_path):
    handle = cores.try_take(1, tmp_path)
    assert handle is not None
    assert cores.try_take(1, tmp_path) is None
    handle.close()
    again = cores.try_take(1, tmp_path)
    assert again is not None
    again.close()


@pytest.mark.parametrize("value, expected", [(None, 0), ("", 0), ("3", 3)])
def test_spare_count(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("ISAVEX_SPARE_CORES", raising=False)
    else:
        monkeypatch.setenv("ISAVEX_SPARE_CORES", value)
    assert cores.spare_count() == expected


@pytest.mark.parametrize("value", ["two", "-1", "1.5"])
def test_spare_count_garbled(monkeypatch, value):
    monkeypatch.setenv("ISAVEX_SPARE_CORES", value)
    with pytest.raises(ValueError):
        cores.spare_count()
