"""Runs of one bench side by side: jobs with needs and urgency, on a fixed number of worker threads."""

import math
import os
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

# ngspice runs side by side in one bench, each with one thread, and never more than the run's cores
CORES = len(os.sched_getaffinity(0))
WORKERS = min(3, CORES)

# order among ready jobs: the chain to the longest run first, then the runs that the estimates need, then the rest
URGENT, SOON, LATER = 2, 1, 0

# Niceness of the benches that run beside the loop bench (model, soa, logic and the short block benches). The loop's
# settling and closed runs at each corner are the longest chain of a sign-off run, and at equal priority beside the
# model benches' 24 workers they got about half a core. The flow's three threads take a smaller step down, because
# at niceness 10 the flow came within 4% of half its time-out, and at 0 it slowed the loop by 330 s at ff_cold. The
# benches that run before the loop (ring, divider and the drawn cells' own) keep normal priority, as do the iq
# bench's decks, which signoff starts itself.
BACKGROUND_NICENESS = 10
FLOW_NICENESS = 5


def run_in_background(niceness=BACKGROUND_NICENESS):
    """Lower the priority of this bench and of every run it starts."""
    os.nice(niceness)


class Jobs:
    """Runs side by side on a fixed number of threads, each job at most one ngspice run at a time.

    A job starts once every job it needs has finished, and gets their results as arguments in that order. Among the
    ready jobs the most urgent starts first, then the one added first. A failed job fails every job that needs it,
    with the same exception, while the others still run, so that one failed estimate leaves the other rows their
    figures.
    """

    def __init__(self, workers=WORKERS):
        if workers < 1:
            raise ValueError("at least one worker is needed")
        self.workers = workers
        self.pending = {}
        self.done = {}
        self.failed = {}
        self.seconds = {}
        self.order = []
        self.added = 0

    def add(self, name, function, needs=(), urgency=LATER):
        if name in self.pending or name in self.done or name in self.failed:
            raise ValueError(f"job {name} is added twice")
        self.pending[name] = (function, tuple(needs), urgency, self.added)
        self.added += 1
        return name

    def _fail_dependents(self):
        changed = True
        while changed:
            changed = False
            for name, (_, needs, _, _) in list(self.pending.items()):
                broken = [need for need in needs if need in self.failed]
                if broken:
                    del self.pending[name]
                    self.failed[name] = self.failed[broken[0]]
                    changed = True

    def run(self):
        known = set(self.pending) | set(self.done) | set(self.failed)
        unknown = {need for _, needs, _, _ in self.pending.values() for need in needs} - known
        if unknown:
            raise ValueError(f"jobs need {sorted(unknown)}, which were never added")
        running = {}
        with ThreadPoolExecutor(self.workers) as pool:
            while self.pending or running:
                self._fail_dependents()
                ready = sorted((name for name, (_, needs, _, _) in self.pending.items()
                                if all(need in self.done for need in needs)),
                               key=lambda name: (-self.pending[name][2], self.pending[name][3]))
                for name in ready[:self.workers - len(running)]:
                    function, needs, _, _ = self.pending.pop(name)
                    self.order.append(name)
                    running[pool.submit(self._timed, name, function, [self.done[need] for need in needs])] = name
                if not running:
                    if self.pending:
                        raise ValueError(f"jobs {sorted(self.pending)} wait on each other")
                    break
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    name = running.pop(future)
                    try:
                        self.done[name] = future.result()
                    except Exception as failure:  # noqa: BLE001 (kept for result(), which raises it)
                        self.failed[name] = failure
        return self

    def _timed(self, name, function, arguments):
        started = time.monotonic()
        try:
            return function(*arguments)
        finally:
            self.seconds[name] = time.monotonic() - started

    def result(self, name):
        if name in self.failed:
            raise self.failed[name]
        return self.done[name]

    def write_times(self, path):
        """Each job's wall seconds, in the order the jobs started."""
        with open(path, "w") as handle:
            handle.write("job,seconds\n")
            for name in self.order:
                handle.write(f"{name},{self.seconds.get(name, math.nan):.2f}\n")

    def slowest(self):
        return max(self.seconds.items(), key=lambda item: item[1])
