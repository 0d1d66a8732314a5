"""Parallel ngspice runs with a cache"""

import dataclasses
import hashlib
import os
import shutil
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import joblib

from . import kit, measure

SEED = 1


class RunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    """One deck, with what it includes and the measures it must leave."""
    deck: str
    includes: tuple
    expected: tuple
    cell: str
    corner: str
    kind: str


def file_digest(path):
    path = Path(path)
    if not path.exists():
        raise RunError(f"included file {path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def cache_key(job, digests=None):
    """SHA-256 of the deck text and the bytes of every file it includes, the OSDI model among them.

    digests maps a path to its file's digest, read once for a batch; without it every file is read again.
    """
    digest = hashlib.sha256(job.deck.encode())
    for path in sorted(set(job.includes) | {str(kit.osdi_path())}):
        digest.update(path.encode())
        digest.update((digests[path] if digests else file_digest(path)).encode())
    return digest.hexdigest()


def build_folder():
    return Path(os.environ.get("GUCAP_BUILD", "build")).resolve()


def run_folder(build):
    """This worker's own run folder, with a .spiceinit that loads the OSDI model and sets one thread."""
    folder = Path(build) / "runs" / f"worker{os.getpid()}"
    init = folder / ".spiceinit"
    if not init.exists():
        folder.mkdir(parents=True, exist_ok=True)
        init.write_text(f"set num_threads=1\nset rndseed={SEED}\nosdi {kit.osdi_path()}\n")
    return folder


def simulate(key, job, build):
    """Run one deck in this worker's folder and return its measures. Raises RunError on any failure."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = run_folder(build)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(job.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    log.write_text(text)
    try:
        if done.returncode != 0:
            raise measure.MeasureError(f"ngspice exited with {done.returncode}")
        return measure.read(text, job.expected)
    except measure.MeasureError as error:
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


def run_one(job, build=None, key=None):
    """One job through the cache under build. The build folder is passed in, since pool workers outlive a batch."""
    build = str(build or build_folder())
    key = key or cache_key(job)
    # only the key decides a hit; the job and folder ride along unhashed
    cached = memory(build).cache(_cached_simulate, ignore=["job", "build"])
    return cached(key, job, build)


def workers():
    given = os.environ.get("GUCAP_JOBS")
    if given:
        if not given.isdigit() or int(given) < 1:
            raise RunError(f"GUCAP_JOBS={given!r} is not a positive whole number")
        return int(given)
    # the cores this process may run on, which taskset narrows
    return len(os.sched_getaffinity(0)) or 1


def run(jobs, what="runs"):
    """Measures of every job, in order. The first failure raises and stops the batch."""
    jobs = list(jobs)
    if not jobs:
        return []
    count = workers()
    print(f"  {what}: {len(jobs)} planned on {count} workers", flush=True)
    results = []
    chunk = max(1, len(jobs) // 10)
    build = str(build_folder())
    digests = {path: file_digest(path) for path in {path for job in jobs for path in job.includes} | {str(kit.osdi_path())}}
    keys = [cache_key(job, digests) for job in jobs]
    parallel = joblib.Parallel(n_jobs=count, backend="loky", batch_size="auto", return_as="generator")
    for done, result in enumerate(parallel(joblib.delayed(run_one)(job, build, key) for job, key in zip(jobs, keys)), 1):
        results.append(result)
        if done % chunk == 0 or done == len(jobs):
            print(f"  {what}: {done} of {len(jobs)} done", flush=True)
    sys.stdout.flush()
    return results
