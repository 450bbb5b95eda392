"""Cores for the simulations that the project's own benches start.

Every simulation or flow that a command bench starts waits for a free core: it starts only when
fewer simulators and flow tools run on the machine than there are cores (ISAVEX_CORES, or all of
them), and only when no start of a higher priority (a lower number), or of the same priority asked
for earlier, is waiting. The count is read from /proc, so it holds the sign-off's own deck runs, the
planted-fault copies and the second configuration's runs as well. A machine-wide lock makes each
count and its start one step, and a start keeps the lock until its tool shows in the count.

The sign-off's deck runs start without asking, so make test gives the sign-off no more jobs than
leave a core for every deck run that it can start at once (Makefile).

Priorities, first to last: the logic bench's short builds and runs, adc_ten's first piece, its
second piece and its model decks, the settling simulation, the loop bench and the logic flow, the
model bench's block decks."""

import fcntl
import os
import subprocess
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

SHORT, PIECE_A, PIECE_B, SETTLE, BLOCKS = 0, 1, 2, 3, 4
FLOW = SETTLE
# simulators and flow tools, as /proc names them (at most 15 characters): several of this machine's
# tools are scripts that run a binary of another name (openroad.bin, yosys.bin, klayout.bin,
# verilator_bin, magicexec or magicdnull, netgenexec)
TOOLS = frozenset({"ngspice", "openroad", "openroad.bin", "yosys", "yosys.bin", "sta", "iverilog", "ivl",
                   "vvp", "verilator", "verilator_bin", "cc1plus", "klayout", "klayout.bin", "magic",
                   "magicexec", "magicdnull", "netgen", "netgenexec"})
FOLDER = Path(tempfile.gettempdir()) / "isavex-cores"
POLL_S = 2.0
SHOW_S = 3.0


def core_count():
    """The cores that simulations may take: ISAVEX_CORES, or every core of the machine."""
    value = os.environ.get("ISAVEX_CORES", "").strip()
    if not value:
        return os.cpu_count() or 1
    try:
        count = int(value)
    except ValueError:
        raise ValueError(f"ISAVEX_CORES is not a count: {value!r}") from None
    if count < 1:
        raise ValueError(f"ISAVEX_CORES must be at least 1: {count}")
    return count


def running(proc=Path("/proc")):
    """Simulators and flow tools that run on the machine now (zombies and stopped ones left out)."""
    count = 0
    for stat in proc.glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        name, _, rest = text.partition("(")[2].rpartition(")")
        if name in TOOLS and rest.split()[:1] not in (["Z"], ["T"], ["X"]):
            count += 1
    return count


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _waiting(folder):
    """Live tickets, first to start first; tickets of ended processes are removed."""
    found = []
    for ticket in (folder / "waiting").glob("*"):
        try:
            pid = int(ticket.name.split("-")[2])
        except (IndexError, ValueError):
            continue
        if _alive(pid):
            found.append(ticket.name)
        else:
            ticket.unlink(missing_ok=True)
    return sorted(found)


@contextmanager
def _locked(folder):
    with open(folder / "start.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def start(argv, priority, cores=None, folder=None, poll=None, count=None, **popen):
    """Popen(argv, **popen) once a core is free and this start is first among those waiting."""
    cores = core_count() if cores is None else cores
    folder = FOLDER if folder is None else Path(folder)
    poll = POLL_S if poll is None else poll
    count = running if count is None else count
    (folder / "waiting").mkdir(parents=True, exist_ok=True)
    ticket = folder / "waiting" / f"{priority:02d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        while True:
            with _locked(folder):
                before = count()
                if _waiting(folder)[:1] == [ticket.name] and before < cores:
                    process = subprocess.Popen(argv, **popen)
                    ticket.unlink(missing_ok=True)
                    shown = time.monotonic() + SHOW_S
                    while count() <= before and process.poll() is None and time.monotonic() < shown:
                        time.sleep(0.05)
                    return process
            time.sleep(poll)
    finally:
        ticket.unlink(missing_ok=True)


def run(argv, priority, timeout, **popen):
    """subprocess.run's (returncode, stdout, stderr) for a started process; a time-out kills it."""
    process = start(argv, priority, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, **popen)
    try:
        out, err = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise
    return process.returncode, out, err


def run_tasks(tasks):
    """Run callables at once, each in its own thread (their simulations wait for cores), and return
    their results in order. The first error is raised once every task has ended."""
    results, errors = [None] * len(tasks), []
    lock = threading.Lock()

    def run_one(index):
        try:
            results[index] = tasks[index]()
        except BaseException as error:  # noqa: B902 - handed back to the caller below
            with lock:
                errors.append((index, error))

    threads = [threading.Thread(target=run_one, args=(index,)) for index in range(len(tasks))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise min(errors, key=lambda item: item[0])[1]
    return results
