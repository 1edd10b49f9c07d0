import atexit
import multiprocessing
import os
import sys
import time
from pathlib import Path

from uglis.cache import Cache

# each new deck loaded into one ngspice instance costs more than the one before (4.8, 11,
# 19, 28 s for four loads of the kit models), so a worker process sources one deck only
# and each deck has a pool of its own
# rough relative cost of one point, for ordering only; a search runs 6 to 30 transients,
# and a run's cost grows with its window, which the slews set
WEIGHT = {
    "constraint": 12, "pulse": 12, "latch_constraint": 12, "open_phase": 12, "recovery": 12, "removal": 12,
    "clear_pulse": 12, "preset_pulse": 12,
}
_worker = {}
_pools = {}
costs = []


def _start(run_root):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    _worker["run_folder"] = Path(run_root) / f"worker-{os.getpid()}"


def engine_for(job):
    from uglis.ngspice import Engine

    deck = str(Path(job["deck"]).resolve())
    if _worker.get("deck") != deck:
        if "deck" in _worker:
            raise RuntimeError(f"a worker process that loaded {_worker['deck']} was given {deck}")
        engine = Engine(_worker["run_folder"])
        engine.source(deck, seed=job.get("seed"), cell=job["cell"], corner=job["corner"], sample=job["sample"])
        _worker.update(deck=deck, engine=engine)
    return _worker["engine"]


def execute_job(entry):
    from uglis.measure import MeasurementError
    from uglis.measure.jobs import run_job

    index, job = entry
    engine = engine_for(job)
    start = time.monotonic()
    try:
        results = run_job(engine, job)
    except MeasurementError as error:
        return index, {"error": str(error)}
    return index, {"results": results, "seconds": time.monotonic() - start}


def weight(job):
    total = 0.0
    for point in job["points"]:
        slews = sum(point.get(name, 0.0) for name in ("slew", "related", "constrained"))
        total += WEIGHT.get(job["kind"], 1) * (1 + slews) + 10 * point.get("load", 0.0)
    return total


def by_deck(jobs, indices):
    """Pending jobs grouped by deck, the heaviest deck first and each deck's heaviest job first,
    so that a pool does not end on one long job."""
    groups = {}
    for index in indices:
        groups.setdefault(jobs[index]["deck"], []).append(index)
    for members in groups.values():
        members.sort(key=lambda index: (-weight(jobs[index]), index))
    return sorted(groups.values(), key=lambda members: (-sum(weight(jobs[index]) for index in members), members[0]))


class Progress:
    def __init__(self, total, label, stream=sys.stderr):
        self.total = total
        self.done = 0
        self.label = label
        self.start = time.monotonic()
        self.stream = stream
        self.last = 0.0

    def step(self, count=1):
        self.done += count
        now = time.monotonic()
        if now - self.last < 5 and self.done < self.total:
            return
        self.last = now
        elapsed = now - self.start
        left = elapsed / self.done * (self.total - self.done) if self.done else 0.0
        print(f"{self.label}: {self.done}/{self.total} jobs, about {left:.0f} s left", file=self.stream, flush=True)


def pool_for(deck, workers, run_root):
    """The pool of one deck, kept for the later passes, so that each of its workers loads the deck once a build."""
    key = (deck, workers, str(Path(run_root).resolve()))
    if key not in _pools:
        context = multiprocessing.get_context("spawn")
        _pools[key] = context.Pool(workers, initializer=_start, initargs=(key[2],))
    return _pools[key]


def close():
    while _pools:
        _, workers_pool = _pools.popitem()
        workers_pool.close()
        workers_pool.join()


def outcomes(jobs, pending, workers, run_root):
    """(index, outcome) of each pending job, as the pools' workers finish them."""
    for members in by_deck(jobs, pending):
        workers_pool = pool_for(jobs[members[0]]["deck"], workers, run_root)
        yield from workers_pool.imap_unordered(execute_job, [(index, jobs[index]) for index in members])


def deck_outcomes(jobs, pending, workers, run_root):
    """(index, outcome) of each pending job, where a fresh worker process takes every job of one deck; for many decks
    of few jobs each, which would otherwise each keep a pool open."""
    groups = by_deck(jobs, pending)
    context = multiprocessing.get_context("spawn")
    with context.Pool(min(workers, len(groups)), initializer=_start, initargs=(str(Path(run_root).resolve()),),
                      maxtasksperchild=1) as workers_pool:
        for found in workers_pool.imap_unordered(execute_deck, [[(index, jobs[index]) for index in members]
                                                                for members in groups]):
            yield from found


def execute_deck(entries):
    return [execute_job(entry) for entry in entries]


def run(jobs, workers, cache_folder, run_root, label="jobs", by_process=False):
    """Run measurement jobs in a pool of single-threaded workers; cached jobs are not run again. With `by_process`,
    each deck's jobs run in one fresh process."""
    cache = Cache(cache_folder)
    results = [None] * len(jobs)
    pending = []
    for index, job in enumerate(jobs):
        key = cache.key(job["deck_key"], job["kind"], job["points"], job["settings"])
        job["cache_key"] = key
        cached = cache.get(key, len(job["points"]))
        if cached is not None:
            results[index] = cached
        else:
            pending.append(index)
    progress = Progress(len(pending), label)
    errors = []
    if pending:
        found = (deck_outcomes if by_process else outcomes)(jobs, pending, workers, run_root)
        for index, outcome in found:
            progress.step()
            if "error" in outcome:
                errors.append(outcome["error"])
                continue
            results[index] = outcome["results"]
            cache.put(jobs[index]["cache_key"], outcome["results"])
            costs.append({
                "kind": jobs[index]["kind"], "corner": jobs[index]["corner"], "cell": jobs[index]["cell"],
                "points": len(jobs[index]["points"]),
                "runs": sum(result.get("runs", 0) for result in outcome["results"]),
                "seconds": outcome["seconds"],
            })
    if errors:
        from uglis.measure import MeasurementError

        raise MeasurementError("measurement failed:\n" + "\n".join(errors))
    return results


atexit.register(close)
