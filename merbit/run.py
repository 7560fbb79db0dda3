"""Batch ngspice runs through spicelib, one folder and one thread per run."""

import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"
END_MARK = re.compile(r"(?m)^merbit_end = 1\s*$")
# ngspice reports trouble on lines like these and may still exit 0
TROUBLE = re.compile(r"(?im)^\s*(error\b|fatal\b|.*\berror:|.*\bfailed\b|.*\btoo many iterations\b|"
                     r".*\bsingular matrix\b|.*\btimestep too small\b|.*\bno convergence\b|"
                     r".*\biteration limit reached\b|.*\bsimulation\(s\) aborted\b)")
# ngspice tries gmin and then source stepping when an operating point does not converge at once
STEPPING_FAILED = re.compile(r"(?i)^\s*warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed\s*$")
STEPPING_DONE = re.compile(r"(?i)^\s*note: ((dynamic gmin|true gmin|spice3 gmin|source) stepping completed|"
                          r"transient op finished successfully)\s*$")
RUN_TIMEOUT = 600


class RunError(RuntimeError):
    pass


class KitNgspice(NGspiceSimulator):
    """ngspice as the kit expects it: no compatibility mode, which the kit's models are not written for."""
    _compatibility_mode = None


@dataclass
class Result:
    job: object
    folder: Path
    traces: dict
    log: str
    seconds: float


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set, so the kit's .spiceinit cannot be found")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RunError(f"{path}: the kit's .spiceinit is missing")
    return path


def read_raw(path, job):
    """Every trace of a raw file as numpy arrays, keyed by lower-case name; the axis is 'axis'.

    job is the Job that wrote it, or words that name the run in errors.
    """
    if isinstance(job, str):
        job = _Named(job)
    if not path.is_file():
        raise RunError(f"{job.describe()}: ngspice wrote no {path.name}")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        traces = {name.lower(): np.real(np.asarray(raw.get_trace(name).get_wave())) for name in names}
        # the raw file's first vector is its sweep or time axis
        traces["axis"] = traces[names[0].lower()]
    except Exception as err:
        raise RunError(f"{job.describe()}: {path.name} cannot be read ({err})") from None
    lengths = {len(values) for values in traces.values()}
    if len(lengths) != 1 or not lengths.pop():
        raise RunError(f"{job.describe()}: {path.name} holds empty or ragged traces")
    if not all(np.all(np.isfinite(values)) for values in traces.values()):
        raise RunError(f"{job.describe()}: {path.name} holds values that are not finite")
    return traces


@dataclass
class _Named:
    words: str

    def describe(self):
        return self.words


def without_recovered_stepping(log):
    """The log without the warnings of a stepping method that a later one in the same solve made good.

    A failed method is followed only by notes until the next one completes; anything else in between
    keeps the warning, and so does a solve whose last method failed as well.
    """
    kept, waiting = [], []
    for line in log.splitlines():
        if STEPPING_FAILED.match(line):
            waiting.append(line)
        elif STEPPING_DONE.match(line):
            waiting = []
            kept.append(line)
        elif waiting and line.strip().lower().startswith("note:"):
            kept.append(line)
        else:
            kept += waiting
            waiting = []
            kept.append(line)
    return "\n".join(kept + waiting)


def check_log(log, job, status):
    if status != 0:
        raise RunError(f"{job.describe()}: ngspice ended with status {status}")
    trouble = TROUBLE.search(without_recovered_stepping(log))
    if trouble:
        raise RunError(f"{job.describe()}: ngspice reported '{trouble.group(0).strip()}'")
    if not END_MARK.search(log):
        raise RunError(f"{job.describe()}: ngspice stopped before the end of the control block")


def usable_cores():
    """Cores this process may run on, which taskset can make fewer than the machine has."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Runner:
    def __init__(self, folder="build/sim", jobs=None, timeout=RUN_TIMEOUT, keep=True):
        self.folder = Path(folder)
        self.jobs = max(1, jobs or usable_cores())
        self.timeout = timeout
        # A search runs tens of thousands of decks, so it drops each folder once its traces are read.
        self.keep = keep
        self.spiceinit = kit_spiceinit()
        executable = shutil.which("ngspice")
        if executable is None:
            raise RunError("ngspice is not on PATH")
        self.simulator = type("Ngspice", (KitNgspice,), {"spice_exe": [executable]})
        # The machine's default kit is another one, so every run gets this one.
        os.environ["PDK"] = KIT

    def prepare(self, job):
        folder = self.folder / job.folder_name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(self.spiceinit, folder / ".spiceinit")
        (folder / job.cell_file).write_text(job.cell)
        (folder / "run.sp").write_text(job.text)
        return folder

    def run(self, job):
        folder = self.prepare(job)
        started = time.perf_counter()
        try:
            status = self.simulator.run("run.sp", cwd=folder, timeout=self.timeout,
                                        stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        except subprocess.TimeoutExpired:
            raise RunError(f"{job.describe()}: ngspice ran past {self.timeout} s") from None
        seconds = time.perf_counter() - started
        log_path = folder / "run.log"
        log = log_path.read_text(errors="replace") if log_path.is_file() else ""
        check_log(log, job, status)
        traces = {name: read_raw(folder / name, job) for name in job.outputs}
        if not self.keep:
            shutil.rmtree(folder)
        return Result(job, folder, traces, log, seconds)

    def run_all(self, jobs, progress=None, keep_going=False):
        """Runs every job, in order of the list; the first failure stops the rest and is raised.

        With keep_going, a run that fails gives its RunError in place of a result and the rest go on.
        """
        jobs = list(jobs)
        results = [None] * len(jobs)
        lock = threading.Lock()
        done = 0
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self.run, job): index for index, job in enumerate(jobs)}
            try:
                for future in as_completed(futures):
                    try:
                        results[futures[future]] = future.result()
                    except RunError as err:
                        if not keep_going:
                            raise
                        results[futures[future]] = err
                    with lock:
                        done += 1
                        if progress:
                            progress(done, len(jobs))
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        return results
