"""Parallel ngspice runs with a cache"""

import dataclasses
import hashlib
import os
import resource
import shutil
import signal
import subprocess
import sys
from functools import lru_cache
from multiprocessing import resource_tracker
from pathlib import Path

import joblib

from . import deck, kit, measure

SEED = 1
# What a job may take as an outcome in place of a failure: a run that finds no operating point, or any failed run.
# Each leaves its one measure, and the cache keeps it.
OPERATING_POINT = "operating point"
ANY_FAILURE = "any failure"
NO_OPERATING_POINT = "no_operating_point"
RUN_FAILED = "run_failed"


class RunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    """One deck, with what it includes and the measures it must leave. outcome is OPERATING_POINT where a run that
    finds no operating point is no failure but leaves the one measure NO_OPERATING_POINT, and ANY_FAILURE where any
    other failed run leaves RUN_FAILED as well."""
    deck: str
    includes: tuple
    expected: tuple
    cell: str
    corner: str
    kind: str
    outcome: str = ""


@dataclasses.dataclass(frozen=True)
class Joined:
    """Decks whose measures make one result, each run and cached on its own: the two edges of a measurement where
    the second runs apart from its own start."""
    parts: tuple

    @property
    def cell(self):
        return self.parts[0].cell

    @property
    def corner(self):
        return self.parts[0].corner

    @property
    def kind(self):
        return self.parts[0].kind


def file_digest(path):
    path = Path(path)
    if not path.exists():
        raise RunError(f"included file {path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    """The version line that ngspice -v prints."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip("* ").strip() for line in (done.stdout + done.stderr).split("\n") if "ngspice-" in line]
    if done.returncode != 0 or not lines:
        raise RunError("ngspice -v printed no version line")
    return lines[0]


def spiceinit_text(models):
    """A worker's .spiceinit: one thread, a fixed seed, and each OSDI model of models."""
    return f"set num_threads=1\nset rndseed={SEED}\n" + "".join(f"osdi {model}\n" for model in models)


def osdi_models(build):
    """The kit's BSIM-CMG model and the arc decks' step bound, compiled under build where missing."""
    return [str(kit.osdi_path()), str(deck.step_bound_model(build))]


def cache_key(job, digests=None, build=None):
    """SHA-256 of what decides a run, with no path in it.

    That is the deck text with each included file's path replaced by the SHA-256 of its bytes, the worker's
    .spiceinit text with the OSDI file's path replaced the same way, the ngspice version line and the measures that
    the run must leave. A copy of the
    project and its build in another folder therefore finds every run it already has. digests maps a path to its
    file's digest, read once for a batch; without it every file is read again.
    """
    def digest_of(path):
        return digests[path] if digests and path in digests else file_digest(path)

    text = job.deck
    for path in sorted(set(job.includes), key=len, reverse=True):
        if path not in text:
            raise RunError(f"{job.cell} at {job.corner}, {job.kind} deck: included file {path} is not named in the deck")
        text = text.replace(path, digest_of(path))
    init = spiceinit_text(digest_of(model) for model in osdi_models(build or build_folder()))
    # the measures that a run must leave, and whether a failed operating point is an outcome, decide what it keeps
    parts = (text, init, ngspice_version(), " ".join(job.expected)) + ((f"outcome: {job.outcome}",) if job.outcome else ())
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def build_folder():
    return Path(os.environ.get("GUCAP_BUILD", "build")).resolve()


def run_folder(build):
    """This worker's own run folder, with a .spiceinit that loads the OSDI model and sets one thread."""
    folder = Path(build) / "runs" / f"worker{os.getpid()}"
    init = folder / ".spiceinit"
    text = spiceinit_text(osdi_models(build))
    if not init.exists() or init.read_text() != text:
        folder.mkdir(parents=True, exist_ok=True)
        init.write_text(text)
    return folder


def simulate(key, job, build):
    """Run one deck in this worker's folder. Returns its measures and the CPU seconds ngspice took.

    Raises RunError on any failure.
    """
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = run_folder(build)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(job.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = done.stdout + done.stderr
    log.write_text(text)
    try:
        if done.returncode != 0:
            raise measure.MeasureError(f"ngspice exited with {done.returncode}")
        return measure.read(text, job.expected), seconds
    except measure.MeasureError as error:
        if job.outcome and measure.lacks_operating_point(text):
            return {NO_OPERATING_POINT: 1.0}, seconds
        if job.outcome == ANY_FAILURE:
            return {RUN_FAILED: 1.0}, seconds
        kept = Path(build) / "failed" / f"{job.cell}.{job.corner}.{job.kind}.{key[:12]}"
        kept.mkdir(parents=True, exist_ok=True)
        (kept / "deck.sp").write_text(job.deck)
        (kept / "deck.log").write_text(text)
        raise RunError(f"{job.cell} at {job.corner}, {job.kind} deck: {error}; see {kept}/deck.log") from None


def _cached_simulate(key, job, build):
    return simulate(key, job, build)


@lru_cache(maxsize=None)
def memory(build):
    return joblib.Memory(Path(build) / "cache", verbose=0)


def cached_function(build):
    # only the key decides a hit; the job and folder ride along unhashed
    return memory(build).cache(_cached_simulate, ignore=["job", "build"])


def run_one(job, build=None, key=None):
    """The measures of one job through the cache under build."""
    return _run_with_cost(job, build, key)[0]


def _run_with_cost(job, build=None, key=None):
    """(measures, CPU seconds of the run that made them). The build folder is passed in, since pool workers
    outlive a batch."""
    build = str(build or build_folder())
    key = key or cache_key(job, build=build)
    return cached_function(build)(key, job, build)


def workers():
    given = os.environ.get("GUCAP_JOBS")
    if given:
        if not given.isdigit() or int(given) < 1:
            raise RunError(f"GUCAP_JOBS={given!r} is not a positive whole number")
        return int(given)
    # the cores this process may run on, which taskset narrows
    return len(os.sched_getaffinity(0)) or 1


def start_tracker():
    """Start multiprocessing's resource tracker with this thread's signal mask kept.

    loky starts that tracker just before its first worker, in the thread that starts the worker. Python 3.11's
    tracker unblocks SIGINT and SIGTERM in that thread once it has started, whatever the mask was, so every worker
    began with SIGINT unblocked beside Python's own handler, and one that the signal reached while it was still
    importing printed a traceback. loky leaves the mask alone while the tracker it finds still runs, and the
    tracker ignores SIGINT and SIGTERM.
    """
    mask = signal.pthread_sigmask(signal.SIG_BLOCK, [])
    try:
        resource_tracker.ensure_running()
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, mask)


@dataclasses.dataclass
class Tally:
    """Runs of a build: how many came from the cache and how many were simulated, with the CPU seconds of the runs
    simulated now and of the runs that first made the cached results."""
    cached: int = 0
    simulated: int = 0
    seconds: float = 0.0
    cached_seconds: float = 0.0

    def add(self, other):
        self.cached += other.cached
        self.simulated += other.simulated
        self.seconds += other.seconds
        self.cached_seconds += other.cached_seconds


TALLY = Tally()


def run(jobs, what="runs"):
    """Measures of every job, in order, where a Joined job's parts give one result between them. The first failure
    raises and stops the batch."""
    groups = [job.parts if isinstance(job, Joined) else (job,) for job in jobs]
    found = iter(run_decks([part for group in groups for part in group], what))
    results = []
    for group in groups:
        merged = {}
        for part, measures in zip(group, found):
            shared = sorted(set(merged) & set(measures))
            if shared:
                raise RunError(f"{part.cell} at {part.corner}, {part.kind} deck: two parts of one result both measure {shared[0]}")
            merged |= measures
        results.append(merged)
    return results


def run_decks(jobs, what):
    """Measures of every deck, in order. Runs already in the cache are read here. The others go to the workers, and
    the batch prints both counts.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    build = str(build_folder())
    digests = {path: file_digest(path) for path in {path for job in jobs for path in job.includes} | set(osdi_models(build))}
    keys = [cache_key(job, digests, build) for job in jobs]
    cached = cached_function(build)

    # read what the cache holds
    results = [None] * len(jobs)
    missing = []
    tally = Tally()
    for at, (job, key) in enumerate(zip(jobs, keys)):
        if cached.check_call_in_cache(key, job, build):
            results[at], seconds = cached(key, job, build)
            tally.cached_seconds += seconds
        else:
            missing.append(at)
    count = workers()
    tally.cached, tally.simulated = len(jobs) - len(missing), len(missing)
    print(f"  {what}: {len(jobs)} planned, {tally.cached} from the cache, {tally.simulated} to simulate on {count} workers", flush=True)

    # simulate the rest, on workers that start with this thread's signal mask
    if missing:
        start_tracker()
        chunk = max(1, len(missing) // 10)
        parallel = joblib.Parallel(n_jobs=count, backend="loky", batch_size="auto", return_as="generator")
        calls = (joblib.delayed(_run_with_cost)(jobs[at], build, keys[at]) for at in missing)
        for done, (at, (measures, seconds)) in enumerate(zip(missing, parallel(calls)), 1):
            results[at] = measures
            tally.seconds += seconds
            if done % chunk == 0 or done == len(missing):
                print(f"  {what}: {done} of {len(missing)} simulated", flush=True)
        print(f"  {what}: {len(missing)} simulated in {tally.seconds / 60:.2f} CPU-min of ngspice", flush=True)
    TALLY.add(tally)
    sys.stdout.flush()
    return results
