"""Wall time per mismatch sample through merbit.run against bare ngspice -b on the same deck."""

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

from merbit import check, decks
from merbit.run import KIT, Runner, RunError


def bare_run(runner, job):
    """The deck exactly as merbit.run writes it, run by `ngspice -b` with nothing around it."""
    place = runner.prepare(job)
    environment = dict(os.environ, PDK=KIT)
    started = time.perf_counter()
    with open(place / "run.log", "w") as log:
        done = subprocess.run([shutil.which("ngspice"), "-b", "run.sp"], cwd=place, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, timeout=runner.timeout)
    seconds = time.perf_counter() - started
    if done.returncode != 0:
        raise RunError(f"{job.describe()}: bare ngspice ended with status {done.returncode}")
    return seconds


MAKERS = {"stability": decks.stability_job, "read": decks.read_job}


def latency(spec, cell, corner_name, samples, folder, seed=1, deck="stability"):
    """Seconds per sample, one run at a time, the two ways taken in turns."""
    corner = spec.corner(corner_name)
    make = MAKERS[deck]
    merbit_runner = Runner(folder=folder / "merbit", jobs=1)
    bare_runner = Runner(folder=folder / "bare", jobs=1)
    ours, theirs = [], []
    for k in range(samples):
        job = make(cell, corner, corner_name, seed + k)
        theirs.append(bare_run(bare_runner, job))
        started = time.perf_counter()
        check.figures_of(merbit_runner.run(job))
        ours.append(time.perf_counter() - started)
    return sum(ours) / samples, sum(theirs) / samples


def throughput(spec, cell, corner_name, samples, folder, jobs=None, seed=1, deck="stability"):
    """Samples per minute with every usable core busy, figures read as merbit check reads them."""
    corner = spec.corner(corner_name)
    runner = Runner(folder=folder / "throughput", jobs=jobs)
    work = [MAKERS[deck](cell, corner, corner_name, seed + k) for k in range(samples)]
    started = time.perf_counter()
    for result in runner.run_all(work):
        check.figures_of(result)
    seconds = time.perf_counter() - started
    return 60 * samples / seconds, runner.jobs, seconds


def bare_throughput(spec, cell, corner_name, samples, folder, jobs, seed=1, deck="stability"):
    corner = spec.corner(corner_name)
    work = [MAKERS[deck](cell, corner, corner_name, seed + k) for k in range(samples)]
    runner = Runner(folder=folder / "bare_throughput", jobs=1)
    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda job: bare_run(runner, job), work))
    seconds = time.perf_counter() - started
    return 60 * samples / seconds
