import os
import sys
import threading
import time

import pytest

from isavex import cores


class Load:
    """A machine-wide count of running tools for the tests: a set base plus the live processes
    that carry this test's marker, read from /proc as the real count is."""

    def __init__(self, marker, base=0):
        self.marker = marker.encode()
        self.base = base

    def __call__(self):
        live = 0
        for cmdline in cores.Path("/proc").glob("[0-9]*/cmdline"):
            try:
                live += self.marker in cmdline.read_bytes()
            except OSError:
                continue
        return self.base + live


def fake_proc(root, processes):
    for pid, (name, state) in enumerate(processes, start=100):
        folder = root / str(pid)
        folder.mkdir()
        (folder / "stat").write_text(f"{pid} ({name}) {state} 1 1 1 0 -1\n")
    (root / "self").mkdir()
    return root


def test_running_counts_simulators_and_tools_but_not_zombies_or_others(tmp_path):
    proc = fake_proc(tmp_path, [("ngspice", "R"), ("ngspice", "S"), ("ngspice", "Z"), ("openroad", "R"),
                                ("openroad.bin", "R"), ("python3", "R"), ("bash", "S"), ("yosys", "T"),
                                ("my tool) x", "R")])
    assert cores.running(proc) == 4


def test_running_reads_this_machine():
    assert cores.running() >= 0


def start_later(load, order, name, priority, folder, cores_count=1, seconds=0.3):
    def run():
        argv = [sys.executable, "-c", "import sys, time; time.sleep(float(sys.argv[1]))", str(seconds),
                load.marker.decode()]
        process = cores.start(argv, priority, cores=cores_count, folder=folder, poll=0.01, count=load)
        order.append(name)
        process.wait()
    thread = threading.Thread(target=run)
    thread.start()
    return thread


def test_a_start_waits_for_a_free_core(tmp_path):
    load, order = Load(f"marker-{tmp_path.name}", base=1), []
    thread = start_later(load, order, "a", 0, tmp_path)
    time.sleep(0.3)
    assert order == []
    load.base = 0
    thread.join(10)
    assert order == ["a"]


def test_the_higher_priority_starts_first_then_the_earlier_ticket(tmp_path):
    load, order = Load(f"marker-{tmp_path.name}", base=1), []
    threads = [start_later(load, order, "model", cores.BLOCKS, tmp_path)]
    time.sleep(0.05)
    threads.append(start_later(load, order, "late model", cores.BLOCKS, tmp_path))
    time.sleep(0.05)
    threads.append(start_later(load, order, "piece", cores.PIECE_A, tmp_path))
    time.sleep(0.3)
    assert order == []
    load.base = 0
    for thread in threads:
        thread.join(10)
    assert order == ["piece", "model", "late model"]


def test_never_more_running_than_cores(tmp_path):
    load, order = Load(f"marker-{tmp_path.name}"), []
    most = []
    threads = [start_later(load, order, str(index), 0, tmp_path, cores_count=3, seconds=0.5) for index in range(6)]
    while any(thread.is_alive() for thread in threads):
        most.append(load())
        time.sleep(0.01)
    assert len(order) == 6
    assert max(most) == 3


def test_a_ticket_of_an_ended_process_does_not_block(tmp_path):
    (tmp_path / "waiting").mkdir()
    ended = os.fork()
    if ended == 0:
        os._exit(0)
    os.waitpid(ended, 0)
    stale = tmp_path / "waiting" / f"00-{0:020d}-{ended}-1"
    stale.touch()
    load, order = Load(f"marker-{tmp_path.name}"), []
    start_later(load, order, "a", cores.BLOCKS, tmp_path).join(10)
    assert order == ["a"]
    assert not stale.exists()


def test_run_returns_code_and_output_and_kills_on_time_out(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "FOLDER", tmp_path)
    monkeypatch.setattr(cores, "running", lambda: 0)
    code, out, err = cores.run([sys.executable, "-c", "print('x')"], cores.BLOCKS, 30)
    assert (code, out, err) == (0, "x\n", "")
    with pytest.raises(cores.subprocess.TimeoutExpired):
        cores.run([sys.executable, "-c", "import time; time.sleep(30)"], cores.BLOCKS, 0.5)


class Meter:
    def __init__(self):
        self.lock = threading.Lock()
        self.inside = 0
        self.most = 0

    def task(self, name, seconds=0.2, fail=False):
        def run():
            with self.lock:
                self.inside += 1
                self.most = max(self.most, self.inside)
            time.sleep(seconds)
            with self.lock:
                self.inside -= 1
            if fail:
                raise RuntimeError(f"{name} failed")
            return name
        return run


def test_tasks_run_at_once_and_return_in_order():
    meter = Meter()
    assert cores.run_tasks([meter.task(name) for name in "abc"]) == ["a", "b", "c"]
    assert meter.most == 3


def test_the_first_failure_is_raised_after_every_task_ends():
    meter = Meter()
    tasks = [meter.task("a", fail=True), meter.task("b", seconds=0.4, fail=True)]
    with pytest.raises(RuntimeError, match="a failed"):
        cores.run_tasks(tasks)
    assert meter.inside == 0


@pytest.mark.parametrize("value, expected", [(None, os.cpu_count()), ("", os.cpu_count()), ("3", 3)])
def test_core_count(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("ISAVEX_CORES", raising=False)
    else:
        monkeypatch.setenv("ISAVEX_CORES", value)
    assert cores.core_count() == expected


@pytest.mark.parametrize("value", ["two", "0", "-1", "1.5"])
def test_core_count_garbled(monkeypatch, value):
    monkeypatch.setenv("ISAVEX_CORES", value)
    with pytest.raises(ValueError):
        cores.core_count()
