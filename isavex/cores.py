"""Spare cores: the simulations that a command bench runs beside its own.

`make test SPARE=N` gives the sign-off N fewer jobs than there are cores and names them in
ISAVEX_SPARE_CORES (none by default). Every job runs one simulation on its own core; a bench with
more than one simulation (adc_ten's two pieces and its model decks) runs each further one on a
spare core while one is free, and otherwise after its own, so that no more simulations run at
once than there are cores. A spare core is a lock file in build/spare_cores, held with flock for
as long as its simulation runs; the kernel releases it when the holder dies."""

import fcntl
import os
import threading
import time

from isavex import spice

FOLDER = spice.ROOT / "build" / "spare_cores"
POLL_S = 5.0


def spare_count():
    """Spare cores that make test left beside the sign-off's jobs; none when unset."""
    value = os.environ.get("ISAVEX_SPARE_CORES", "0").strip() or "0"
    try:
        count = int(value)
    except ValueError:
        raise ValueError(f"ISAVEX_SPARE_CORES is not a count: {value!r}") from None
    if count < 0:
        raise ValueError(f"ISAVEX_SPARE_CORES is negative: {count}")
    return count


def try_take(count=None, folder=None):
    """An open, locked spare-core file, or None when every spare core is taken."""
    count = spare_count() if count is None else count
    folder = FOLDER if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"core{index}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def run_tasks(tasks, count=None, folder=None, poll=None):
    """Run callables and return their results in order. This job's own core takes them first to
    last; a helper for each further task takes the next one whenever it holds a spare core. The
    first error is raised once every started task has ended."""
    count = spare_count() if count is None else count
    poll = POLL_S if poll is None else poll
    pending = list(range(len(tasks)))
    results, errors = [None] * len(tasks), []
    lock = threading.Lock()

    def take():
        with lock:
            return pending.pop(0) if pending else None

    def run(index):
        try:
            results[index] = tasks[index]()
        except BaseException as error:  # noqa: B902 - handed back to the caller below
            with lock:
                errors.append((index, error))

    def own():
        while (index := take()) is not None:
            run(index)

    def helper():
        while True:
            with lock:
                if not pending:
                    return
            handle = try_take(count, folder)
            if handle is None:
                time.sleep(poll)
                continue
            try:
                index = take()
                if index is None:
                    return
                run(index)
            finally:
                handle.close()

    threads = [threading.Thread(target=own)]
    if count > 0:
        threads += [threading.Thread(target=helper) for _ in tasks[1:]]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise min(errors, key=lambda item: item[0])[1]
    return results
