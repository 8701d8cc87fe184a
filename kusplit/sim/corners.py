"""Operating points of the campaign and a parallel job pool with a progress line.

Full grid: {tt,ss,ff,sf,fs} x {1.08,1.2,1.32 V} x {-55,27,125 C} (45 points).
Short form (CI): typical, ss/1.08 V/125 C, ff/1.32 V/-55 C, ss/1.08 V/-55 C
(the hardest strike corner of the sizing sweep) and ff/1.32 V/125 C (where the energy per
comparison is highest, schematic and extracted alike: the full grid put it there).
Each job is one ngspice run, single-threaded (the runner sets num_threads=1
and OMP_NUM_THREADS=1), so one job per usable core (cores()) runs side by side.
"""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

from .. import kit

TYPICAL = ("tt", kit.VDD_NOM, kit.T_NOM)
SHORT = (TYPICAL, ("ss", kit.VDD_MIN, kit.T_MAX), ("ff", kit.VDD_MAX, kit.T_MIN),
         ("ss", kit.VDD_MIN, kit.T_MIN), ("ff", kit.VDD_MAX, kit.T_MAX))
HOT = ("tt", kit.VDD_MAX, kit.T_MAX)        # the typical hot point: the noise cross-checks run here
# where the extracted two-path's noise is highest on the full grid (fitted sigma and 95 % upper
# bound, docs/check-report.md): the post-layout CI form measures it, so that the noise row is
# graded in CI where it is worst after extraction
POST_NOISE_WORST = ("ff", kit.VDD_NOM, kit.T_MAX)
HOT_CORNERS = tuple((c, kit.VDD_MAX, kit.T_MAX) for c in kit.CORNERS)   # every corner at 1.32 V/125 C
GRID = tuple((c, v, t) for c in kit.CORNERS for v in (kit.VDD_MIN, kit.VDD_NOM, kit.VDD_MAX)
             for t in (kit.T_MIN, kit.T_NOM, kit.T_MAX))


def tag(pt) -> str:
    c, v, t = pt
    return f"{c}_{v:g}V_{t:g}C"


def label(pt) -> str:
    c, v, t = pt
    return f"{c}/{v:g} V/{t:g} C"


def cores() -> int:
    """Cores this process may run on (the CPU affinity, e.g. a CI container), not the host's."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


class Pool:
    """Run callables on `workers` threads; `submit` may be called from callbacks.

    A job is (name, fn); fn() returns a result or raises.  `then(result)` may
    return more jobs (a two-stage bench submits its second stage that way); they go to
    the front of the queue, so that long second stages do not trail at the end."""

    def __init__(self, workers: int | None = None, quiet: bool = False):
        self.workers = workers or cores()
        self.quiet = quiet
        self.pending = []
        self.done = 0
        self.total = 0
        self.failed = []
        self.t0 = time.time()

    def add(self, name, fn, then=None, first=False):
        if first:
            self.pending.insert(0, (name, fn, then))
        else:
            self.pending.append((name, fn, then))
        self.total += 1

    def _line(self, name):
        if not self.quiet:
            el = time.time() - self.t0
            sys.stderr.write(f"\r[{self.done}/{self.total}] {el:6.0f} s  {name[:60]:<60}")
            sys.stderr.flush()

    def run(self):
        with ThreadPoolExecutor(self.workers) as ex:
            live = {}
            while self.pending or live:
                while self.pending and len(live) < self.workers:
                    name, fn, then = self.pending.pop(0)
                    live[ex.submit(fn)] = (name, then)
                finished, _ = wait(live, return_when=FIRST_COMPLETED)
                for f in finished:
                    name, then = live.pop(f)
                    self.done += 1
                    try:
                        res = f.result()
                    except Exception as e:          # recorded, reported, counted as FAIL
                        self.failed.append((name, f"{type(e).__name__}: {e}"))
                        res = None
                    if then is not None and res is not None:
                        for job in reversed(then(res) or []):
                            self.add(*job, first=True)
                    self._line(name)
        if not self.quiet:
            sys.stderr.write("\n")
        return time.time() - self.t0
