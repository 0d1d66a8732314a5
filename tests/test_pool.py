"""Pool runs, failures and the cache key"""

import dataclasses
import hashlib
import os
import pickle
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from gucap import characterise, corners, kit, logic, pool

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOAD_INDEX = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


# stands in for ngspice: prints a version line, and adds the signal mask it inherited from its worker to a file.
# grep runs through exec, since dash clears the signal mask of each command that it runs otherwise.
MASK_NGSPICE = """#!/bin/sh
if [ "$1" = -v ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
exec grep '^SigBlk:' /proc/self/status >> {masks}
"""
# blocks SIGINT as gucap's main does, runs the pickled job through the pool, and says whether SIGINT is still blocked
BLOCKED_RUN = """
import signal, pickle, sys
from gucap import pool
signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
try:
    pool.run([pickle.loads(open(sys.argv[1], "rb").read())], "run with SIGINT blocked")
except pool.RunError as error:
    print(f"RunError: {error}")
print("main thread blocks SIGINT:", signal.SIGINT in signal.pthread_sigmask(signal.SIG_BLOCK, []))
"""


@pytest.fixture
def job():
    """A capacitance job of the 1 fF test cell SIMCAP at typical, 10 ps on both edges."""
    header = kit.header("R")
    netlist = (CASES / "sim_capacitor.sp").resolve()
    subcircuit = kit.Subcircuit("SIMCAP", ["VSS", "VDD", "A", "Y"], netlist.read_text())
    info = kit.CellInfo(name="SIMCAP", inputs=["A"], output="Y", function="0", index_2=LOAD_INDEX,
                        area=0.0, width=0.0, height=0.0, header_path=header.path)
    prepared = characterise.Prepared(info, subcircuit, netlist, header)
    corner = corners.load_named(ROOT / "corners", ["typical"], header.number("nom_voltage"))[0]
    state, = logic.side_states(info.function, info.inputs, "A", "SIMCAP")
    return characterise.capacitance_job(prepared, corner, state, {"rise": 10.0, "fall": 10.0})


def cached_results(folder):
    """Result files in a build's joblib cache."""
    return sorted((folder / "cache").rglob("output.pkl"))


def counted(monkeypatch):
    """Count the calls of pool.simulate in this process."""
    calls = []
    simulate = pool.simulate

    def counting(key, job, build):
        calls.append(key)
        return simulate(key, job, build)

    monkeypatch.setattr(pool, "simulate", counting)
    return calls


def with_copied_model(job, tmp_path):
    """The job with its model card swapped for a copy under tmp_path."""
    model = kit.model_path("tt")
    assert str(model) in job.includes
    copy = tmp_path / model.name
    shutil.copyfile(model, copy)
    includes = tuple(str(copy) if path == str(model) else path for path in job.includes)
    return dataclasses.replace(job, deck=job.deck.replace(str(model), str(copy)), includes=includes), copy


def changed_byte(path):
    """Flip one bit of the byte in the middle of a file."""
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle] ^= 1
    path.write_bytes(bytes(data))
    return middle


# Cache key

def test_cache_key_follows_the_model_bytes(job, tmp_path):
    copied, model = with_copied_model(job, tmp_path)
    first = pool.cache_key(copied)
    assert pool.cache_key(copied) == first
    print(f"\nkey with the copied model: {first[:16]}", flush=True)

    # change one byte of the copy
    at = changed_byte(model)
    changed = pool.cache_key(copied)
    print(f"key after byte {at} changed: {changed[:16]}", flush=True)
    assert changed != first

    # put the byte back
    changed_byte(model)
    assert pool.cache_key(copied) == first


def test_cache_key_follows_the_model_bytes_at_an_unchanged_modification_time(job, tmp_path):
    copied, model = with_copied_model(job, tmp_path)
    first = pool.cache_key(copied)
    status = model.stat()

    # change a byte, keep its time
    changed_byte(model)
    os.utime(model, ns=(status.st_atime_ns, status.st_mtime_ns))
    changed = pool.cache_key(copied)
    print(f"\nkey {first[:16]} before and {changed[:16]} after one byte changed at the same size and time", flush=True)
    assert changed != first


def moved(job, folder):
    """The job as it reads from a copy of the project under folder: every included file copied there."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, includes = job.deck, []
    for path in job.includes:
        copy = folder / Path(path).name
        shutil.copyfile(path, copy)
        deck = deck.replace(path, str(copy))
        includes.append(str(copy))
    return dataclasses.replace(job, deck=deck, includes=tuple(includes))


def test_cache_key_is_free_of_the_project_folder(job, tmp_path):
    first, second = moved(job, tmp_path / "first"), moved(job, tmp_path / "second")
    assert first.deck != second.deck

    # key both copies
    keys = pool.cache_key(first), pool.cache_key(second)
    print(f"\nkeys of two copies: {keys[0][:16]} and {keys[1][:16]}", flush=True)
    assert keys[0] == keys[1] == pool.cache_key(job)

    # change one byte of an included file in one copy
    at = changed_byte(Path(second.includes[-1]))
    changed = pool.cache_key(second)
    print(f"key after byte {at} of {Path(second.includes[-1]).name} changed: {changed[:16]}", flush=True)
    assert changed != keys[0]


def test_cache_key_follows_a_copied_osdi_file(job, tmp_path, monkeypatch):
    before = pool.cache_key(job)

    # copy the OSDI file into a kit of its own
    osdi = tmp_path / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    shutil.copyfile(kit.osdi_path(), osdi)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.osdi_path() == osdi
    same = pool.cache_key(job)
    print(f"\nkey {before[:16]} with the kit's OSDI file, {same[:16]} with a copy", flush=True)
    assert same == before

    # change one byte of the copy
    at = changed_byte(osdi)
    changed = pool.cache_key(job)
    print(f"key after byte {at} of the copied OSDI file changed: {changed[:16]}", flush=True)
    assert changed != before


def test_cache_key_takes_the_ngspice_version(job, monkeypatch):
    before = pool.cache_key(job)
    monkeypatch.setattr(pool, "ngspice_version", lambda: "ngspice-99 : a version not on this machine")
    assert pool.cache_key(job) != before


def test_cache_key_fails_on_an_include_the_deck_does_not_name(job, tmp_path):
    stray = tmp_path / "stray.sp"
    stray.write_text("* not in the deck\n")
    wrong = dataclasses.replace(job, includes=job.includes + (str(stray),))
    with pytest.raises(pool.RunError, match="is not named in the deck"):
        pool.cache_key(wrong)


def test_cache_key_fails_on_a_missing_include(job, tmp_path):
    gone = moved(job, tmp_path / "gone")
    Path(gone.includes[0]).unlink()
    with pytest.raises(pool.RunError, match="is missing"):
        pool.cache_key(gone)


# Cache across build folders

COMPILE = "import sys; from pathlib import Path; from gucap import deck; print(deck.step_bound_model(Path(sys.argv[1])))"


def test_step_bound_compiles_to_the_same_bytes_in_every_build_folder(tmp_path):
    digests = []
    for name in ("first", "second"):
        done = subprocess.run([sys.executable, "-c", COMPILE, str(tmp_path / name)], capture_output=True, text=True,
                              cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))
        assert done.returncode == 0, done.stderr
        digests.append(hashlib.sha256(Path(done.stdout.strip()).read_bytes()).hexdigest())
        print(f"\n{name} build folder: step_bound.osdi {digests[-1][:16]}", flush=True)
    assert digests[0] == digests[1]


# Failed runs

def test_good_run_is_cached(build, job, monkeypatch):
    calls = counted(monkeypatch)

    # run one job twice
    print("\nrunning SIMCAP twice", flush=True)
    first = pool.run_one(job)
    second = pool.run_one(job)
    print(f"ngspice ran {len(calls)} times, {len(cached_results(build))} cached result", flush=True)
    assert first == second
    assert len(calls) == 1
    assert len(cached_results(build)) == 1


def test_deck_with_a_syntax_error_raises_and_is_not_cached(build, job, monkeypatch):
    broken = dataclasses.replace(job, deck=job.deck.replace("\ncload ", "\nxbroken a y NOSUCHCELL\ncload "))
    assert broken.deck != job.deck

    # run it through the pool
    print("\nrunning a deck with an unknown subcircuit", flush=True)
    with pytest.raises(pool.RunError) as raised:
        pool.run([broken], "broken run")
    message = str(raised.value)
    print(f"RunError: {message}", flush=True)

    # check the error's names
    assert message.startswith("SIMCAP at typical, capacitance deck:")
    log = Path(message.rsplit("see ", 1)[1])
    assert log.name == "deck.log" and log.is_relative_to(build)
    assert "unknown subckt" in log.read_text()

    # run it twice more in process
    calls = counted(monkeypatch)
    for _ in range(2):
        with pytest.raises(pool.RunError):
            pool.run_one(broken)
    print(f"ngspice ran {len(calls)} times, {len(cached_results(build))} cached results", flush=True)
    assert len(calls) == 2
    assert cached_results(build) == []


def test_measure_that_cannot_be_made_fails(build, job, monkeypatch):
    # ask for an unreachable 7 V
    unreachable = dataclasses.replace(job, deck=re.sub(r"(meas tran rise_to find charge_run when v\(A\)=)\S+", r"\g<1>7", job.deck))
    assert "rise_to find charge_run when v(A)=7 " in unreachable.deck

    # run it
    print("\nrunning a deck whose rise_to measure cannot be made", flush=True)
    calls = counted(monkeypatch)
    with pytest.raises(pool.RunError) as raised:
        pool.run_one(unreachable)
    message = str(raised.value)
    print(f"RunError: {message}", flush=True)
    assert message.startswith("SIMCAP at typical, capacitance deck:")
    assert "rise_to" in message
    assert len(calls) == 1
    assert cached_results(build) == []


def test_missing_measure_fails(build, job, monkeypatch):
    wanting = dataclasses.replace(job, expected=job.expected + ("peak_charge",))

    # expect a measure never made
    print("\nrunning a deck that lacks an expected measure", flush=True)
    with pytest.raises(pool.RunError) as raised:
        pool.run([wanting], "run with a missing measure")
    message = str(raised.value)
    print(f"RunError: {message}", flush=True)
    assert message.startswith("SIMCAP at typical, capacitance deck: measure peak_charge is missing")
    assert cached_results(build) == []


def test_batch_counts_runs_from_the_cache(build, job, tmp_path, capsys):
    # run the job, then a copy of it from another folder
    pool.run([job], "first batch")
    copied = moved(job, tmp_path / "copy")
    pool.run([job, copied], "second batch")
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert "first batch: 1 planned, 0 from the cache, 1 to simulate" in printed
    assert "second batch: 2 planned, 2 from the cache, 0 to simulate" in printed


# Build folder

def test_pool_run_follows_a_changed_build_folder(build, job, monkeypatch):
    first, second = build.parent / "first", build.parent / "second"

    # run in the first folder
    monkeypatch.setenv("GUCAP_BUILD", str(first))
    pool.memory.cache_clear()
    print(f"\nrunning in {first}", flush=True)
    pool.run([job], "first run")

    # move to the second folder
    monkeypatch.setenv("GUCAP_BUILD", str(second))
    pool.memory.cache_clear()
    print(f"running in {second}", flush=True)
    pool.run([job], "second run")
    print(f"cached results: {len(cached_results(first))} in the first folder, {len(cached_results(second))} in the second", flush=True)
    assert len(cached_results(second)) == 1


# Joined runs and operating-point outcomes

def test_joined_parts_give_one_result(build, job):
    rising = dataclasses.replace(job, expected=("rise_charge", "settled_low"))
    falling = dataclasses.replace(job, expected=("fall_charge", "settled_end"))
    print("\nrunning one deck as two parts of one result", flush=True)
    joined, whole = pool.run([pool.Joined((rising, falling)), job], "joined run")
    print(f"joined {joined}", flush=True)
    assert sorted(joined) == ["fall_charge", "rise_charge", "settled_end", "settled_low"]
    assert all(joined[name] == whole[name] for name in joined)


def test_joined_parts_that_measure_the_same_thing_fail(build, job):
    first = dataclasses.replace(job, expected=("rise_charge", "settled_low"))
    second = dataclasses.replace(job, expected=("fall_charge", "settled_low"))
    with pytest.raises(pool.RunError, match="two parts of one result both measure settled_low"):
        pool.run([pool.Joined((first, second))], "joined run")


def test_a_failed_operating_point_is_an_outcome_only_where_the_job_says(build, job, monkeypatch):
    # a deck that ngspice cannot solve at its operating point: a voltage loop of two sources
    looped = job.deck.replace("\ncload ", "\nvloop_one loop 0 0.3\nvloop_two loop 0 0.4\ncload ")
    plain = dataclasses.replace(job, deck=looped)
    outcome = dataclasses.replace(plain, outcome=pool.OPERATING_POINT)
    print("\nrunning a deck with no operating point, as an outcome and as a plain run", flush=True)
    with pytest.raises(pool.RunError):
        pool.run([plain], "plain run")
    calls = counted(monkeypatch)
    found = pool.run_one(outcome)
    again = pool.run_one(outcome)
    print(f"outcome {found}; ngspice ran {len(calls)} times", flush=True)
    assert found == again == {pool.NO_OPERATING_POINT: 1.0}
    assert len(calls) == 1
    assert len(cached_results(build)) == 1
    assert pool.cache_key(plain) != pool.cache_key(outcome)


def test_an_outcome_run_still_fails_on_other_errors(build, job):
    broken = dataclasses.replace(job, deck=job.deck.replace("\ncload ", "\nxbroken a y NOSUCHCELL\ncload "), outcome=pool.OPERATING_POINT)
    with pytest.raises(pool.RunError, match="SIMCAP at typical, capacitance deck"):
        pool.run([broken], "broken outcome run")

    # a job that takes any failure as an outcome keeps it, under a key of its own
    kept = dataclasses.replace(broken, outcome=pool.ANY_FAILURE)
    found, = pool.run([kept], "broken run kept as an outcome")
    print(f"kept {found}", flush=True)
    assert found == {pool.RUN_FAILED: 1.0}
    assert pool.cache_key(kept) != pool.cache_key(broken)


# Signals

def test_workers_start_with_the_callers_signal_mask(job, tmp_path):
    print("\na fresh process that blocks SIGINT runs a job on the pool, whose stand-in ngspice reads its mask", flush=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    masks = tmp_path / "masks"
    ngspice = tools / "ngspice"
    ngspice.write_text(MASK_NGSPICE.format(masks=masks))
    ngspice.chmod(0o755)
    pickled = tmp_path / "job.pickle"
    pickled.write_bytes(pickle.dumps(job))

    # run in a process of its own, since multiprocessing's resource tracker may already run in this one
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PYTHONPATH=str(ROOT), GUCAP_JOBS="2",
                       GUCAP_BUILD=str(tmp_path / "build"))
    done = subprocess.run([sys.executable, "-c", BLOCKED_RUN, str(pickled)], env=environment, capture_output=True, text=True,
                          timeout=120)
    print(done.stdout + done.stderr, end="", flush=True)
    assert done.returncode == 0
    assert "main thread blocks SIGINT: True" in done.stdout

    # the worker's run inherited the block
    lines = masks.read_text().splitlines()
    print(f"  stand-in ngspice: {lines}", flush=True)
    assert len(lines) == 1
    assert int(lines[0].split()[1], 16) & 1 << signal.SIGINT - 1
