"""Command line of Merbit."""

import argparse
import json
import sys
import time
from pathlib import Path

from merbit import check, crosscheck, decks, montecarlo, perf
from merbit.design import DesignError
from merbit.estimate import EstimateError
from merbit.run import Runner, RunError
from merbit.spec import SpecError, load_spec

LIMITS = "signoff/sram8t.limits.toml"


class Progress:
    """One line that is rewritten on a terminal, and a line each tenth of the runs elsewhere."""

    def __init__(self, stream=sys.stderr, label="merbit"):
        self.stream = stream
        self.label = label
        self.started = time.perf_counter()
        self.terminal = stream.isatty()
        self.shown = -1

    def __call__(self, done, total):
        seconds = time.perf_counter() - self.started
        text = f"{self.label}: {done}/{total} runs, {total - done} left, {seconds:.0f} s"
        if self.terminal:
            self.stream.write("\r" + text + ("\n" if done == total else ""))
        else:
            tenth = 10 * done // total
            if tenth == self.shown:
                return
            self.shown = tenth
            self.stream.write(text + "\n")
        self.stream.flush()


def command_check(args):
    spec = load_spec(args.limits)
    cell = decks.cell_netlist(args.design)
    runner = Runner(folder=args.sim, jobs=args.jobs)
    rows = args.rows.split(",") if args.rows else None
    report = check.evaluate(spec, cell, design=args.design, rows=rows, samples=args.samples, seed=args.seed,
                            runner=runner, progress=Progress(label="merbit check"))
    print(check.table(report))
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(check.to_json(report), indent=1) + "\n")
    return 0 if report.passed else 1


def command_crosscheck(args):
    spec = load_spec(args.limits)
    comparisons = crosscheck.compare(spec, args.check, args.signoff)
    print(crosscheck.table(comparisons))
    failed = [c for c in comparisons if not c.passed]
    if failed:
        print(f"merbit crosscheck: {len(failed)} of {len(comparisons)} spreads differ from signoff's "
              "by more than chance allows", file=sys.stderr)
        return 1
    print(f"merbit crosscheck: {len(comparisons)} spreads agree with signoff's")
    return 0


def command_mc(args):
    spec = load_spec(args.limits)
    cell = decks.cell_netlist(args.design)
    runner = Runner(folder=args.sim, jobs=args.jobs)
    report = check.evaluate(spec, cell, design=args.design, rows=args.rows.split(","), samples=args.samples,
                            seed=args.seed, runner=runner, progress=Progress(label="merbit mc"))
    items = montecarlo.panels(spec, report)
    montecarlo.plot(items, args.plot)
    words = sys.argv[1:] if args.argv is None else args.argv
    text = montecarlo.markdown(spec, report, items, "merbit " + " ".join(words), args.plot, runner.jobs)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(check.table(report))
    print(f"merbit mc: wrote {args.report} and {args.plot}")
    return 0


def command_perf(args):
    spec = load_spec(args.limits)
    cell = decks.cell_netlist(args.design)
    folder = Path(args.sim)
    ours, theirs = perf.latency(spec, cell, args.corner, args.samples, folder)
    rate, jobs, seconds = perf.throughput(spec, cell, args.corner, args.throughput_samples, folder, args.jobs)
    bare_rate = perf.bare_throughput(spec, cell, args.corner, args.throughput_samples, folder, jobs)
    result = {"corner": args.corner, "latency_samples": args.samples, "merbit_s": ours, "bare_s": theirs,
              "ratio": ours / theirs, "throughput_samples": args.throughput_samples, "jobs": jobs,
              "merbit_per_minute": rate, "bare_per_minute": bare_rate, "throughput_s": seconds}
    print(f"one at a time, {args.samples} samples at {args.corner}: merbit.run {ours:.3f} s, "
          f"bare ngspice -b {theirs:.3f} s per sample, ratio {ours / theirs:.3f}")
    print(f"{args.throughput_samples} samples on {jobs} cores: merbit.run {rate:.0f} per minute, "
          f"bare ngspice -b {bare_rate:.0f} per minute")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merbit", description="Sizing of the 8T SRAM bitcell on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("check", help="simulate a sizing at every corner and with mismatch, and judge the rows")
    sub.add_argument("design", nargs="?", default="design/sram8t.toml")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--rows", help="comma-separated rows of the specification (default: all Merbit can simulate)")
    sub.add_argument("--samples", type=int, help="mismatch samples per corner instead of each row's own count")
    sub.add_argument("--seed", type=int, default=1, help="base seed: sample k uses seed + k (default 1)")
    sub.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    sub.add_argument("--sim", default="build/sim/check", help="folder of the run folders")
    sub.add_argument("--json", help="write every figure to this file")
    sub.set_defaults(run=command_check)

    sub = commands.add_parser("crosscheck", help="compare the sigma/mean of merbit check with signoff's")
    sub.add_argument("--check", default="build/merbit/check.json", help="JSON written by merbit check --json")
    sub.add_argument("--signoff", default="build/signoff/sram8t", help="signoff's output folder of the design")
    sub.add_argument("--limits", default=LIMITS)
    sub.set_defaults(run=command_crosscheck)

    sub = commands.add_parser("mc", help="a large mismatch run with a report and histograms")
    sub.add_argument("design", nargs="?", default="design/sram8t.toml")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--rows", default=",".join(montecarlo.ROWS))
    sub.add_argument("--samples", type=int, default=1000)
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/mc")
    sub.add_argument("--report", default="doc/mc1000.md")
    sub.add_argument("--plot", default="doc/mc1000.png")
    sub.set_defaults(run=command_mc)

    sub = commands.add_parser("perf", help="time per sample through merbit.run against bare ngspice -b")
    sub.add_argument("design", nargs="?", default="design/sram8t.toml")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--corner", default="ss_cold")
    sub.add_argument("--samples", type=int, default=20, help="samples of each kind, one at a time")
    sub.add_argument("--throughput-samples", type=int, default=160)
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/perf")
    sub.add_argument("--json")
    sub.set_defaults(run=command_perf)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        return args.run(args)
    except (SpecError, DesignError, RunError, EstimateError, check.CheckError,
            crosscheck.CrosscheckError, RuntimeError) as err:
        print(f"merbit {args.command}: {err}", file=sys.stderr)
        return 2
