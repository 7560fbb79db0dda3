"""Command line of Merbit."""

import argparse
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

from merbit import (check, crosscheck, crossings, decks, decoder, decoder_sizing, montecarlo, perf, ratios, search,
                    sizing, wordlines)
from merbit.design import DesignError, load_decoder_sizes, load_sizes
from merbit.estimate import EstimateError
from merbit.run import Runner, RunError
from merbit.spec import SpecError, load_spec

LIMITS = "signoff/sram8t.toml"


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
    delay = crosscheck.compare_delay(spec, args.check, args.signoff)
    print(crosscheck.table(comparisons))
    print()
    print(crosscheck.delay_table(delay))

    failed = [c for c in comparisons if not c.passed]
    if failed:
        print(f"merbit crosscheck: {len(failed)} of {len(comparisons)} spreads differ from signoff's "
              "by more than chance allows", file=sys.stderr)
    if not delay.passed:
        print(f"merbit crosscheck: read delay at {delay.where} is {delay.ratio:.3f} of signoff's, outside "
              f"{delay.low:.2f} to {delay.high:.2f}", file=sys.stderr)
    if failed or not delay.passed:
        return 1
    print(f"merbit crosscheck: {len(comparisons)} spreads and the read delay agree with signoff's")
    return 0


def command_mc(args):
    spec = load_spec(args.limits)
    cell = decks.cell_netlist(args.design)
    runner = Runner(folder=args.sim, jobs=args.jobs)
    # taken before the run, which rewrites the committed report and plot
    revision = montecarlo.commit()
    report = check.evaluate(spec, cell, design=args.design, rows=args.rows.split(","), samples=args.samples,
                            seed=args.seed, runner=runner, progress=Progress(label="merbit mc"))
    items = montecarlo.panels(spec, report)
    montecarlo.plot(items, args.plot)
    words = sys.argv[1:] if args.argv is None else args.argv
    text = montecarlo.markdown(spec, report, items, "merbit " + " ".join(words), args.plot, runner.jobs,
                               revision=revision)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(check.table(report))
    print(f"merbit mc: wrote {args.report} and {args.plot}")
    return 0


def command_perf(args):
    spec = load_spec(args.limits)
    cell = decks.cell_netlist(args.design)
    folder = Path(args.sim)
    ours, theirs = perf.latency(spec, cell, args.corner, args.samples, folder, deck=args.deck)
    rate, jobs, seconds = perf.throughput(spec, cell, args.corner, args.throughput_samples, folder, args.jobs,
                                          deck=args.deck)
    bare_rate = perf.bare_throughput(spec, cell, args.corner, args.throughput_samples, folder, jobs, deck=args.deck)
    result = {"deck": args.deck, "corner": args.corner, "latency_samples": args.samples, "merbit_s": ours, "bare_s": theirs,
              "ratio": ours / theirs, "throughput_samples": args.throughput_samples, "jobs": jobs,
              "merbit_per_minute": rate, "bare_per_minute": bare_rate, "throughput_s": seconds}
    print(f"{args.deck} deck, one at a time, {args.samples} samples at {args.corner}: merbit.run {ours:.3f} s, "
          f"bare ngspice -b {theirs:.3f} s per sample, ratio {ours / theirs:.3f}")
    print(f"{args.throughput_samples} samples on {jobs} cores: merbit.run {rate:.0f} per minute, "
          f"bare ngspice -b {bare_rate:.0f} per minute")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(result, indent=1) + "\n")
    return 0


def command_size(args):
    started = time.perf_counter()
    spec = load_spec(args.limits)
    settings = _settings(args, spec)
    corners = settings.corners
    vdd_min = settings.vdd_min
    words = sys.argv[1:] if args.argv is None else args.argv
    command = "merbit " + " ".join(words)
    commit = montecarlo.commit()
    runner = Runner(folder=args.sim, jobs=args.jobs, keep=False)

    def say(text):
        print(f"merbit size: {text}", file=sys.stderr, flush=True)

    say(f"ratio start point on {runner.jobs} cores")
    start = ratios.start_point(spec, runner, corners=corners or None, settings=settings)
    for line in start.lines:
        say(line)
    outcome = search.run(spec, settings, start.devices, runner, progress=say)
    info = {"command": command, "commit": commit, "cores": runner.jobs, "limits": str(args.limits), "out": args.out,
            "corners": list(corners or spec.corners), "vdd_min": args.vdd_min,
            "runs_per_minute": (outcome.counts.stage1_runs + outcome.counts.stage2_runs) / (outcome.seconds / 60)}

    def save(chosen):
        if args.json:
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(sizing.to_json(outcome, chosen, start, info), indent=1,
                                                  default=str) + "\n")

    if not outcome.points():
        save(None)
        say(f"no feasible candidate among {outcome.counts.candidates}; {args.out} is left as it was")
        return 1
    chosen = outcome.pick()

    # The pick replaces the sizes file only once merbit check has passed it.
    out = Path(args.out)
    pending = Path(args.sim) / "pick.toml"
    pending.parent.mkdir(parents=True, exist_ok=True)
    pending.write_text(sizing.design_text(chosen.devices, command, commit, settings))
    say(f"merbit check on the pick ({pending})")
    check_runner = Runner(folder=Path(args.sim) / "check", jobs=args.jobs, keep=False)
    report = check.evaluate(spec, decks.cell_netlist(pending), design=pending, samples=args.samples,
                            seed=args.sample_seed, runner=check_runner)
    if report.passed:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(pending.read_text())
    else:
        say(f"the pick fails merbit check, so {out} is left as it was and the pick stays in {pending}")
    info["seconds"] = time.perf_counter() - started
    info["pick_file"] = str(out if report.passed else pending)
    report_path = Path(args.report)
    info["plot_link"] = os.path.relpath(args.plot, report_path.parent)
    if vdd_min is not None:
        info["title_suffix"] = f" at VDD_min {vdd_min:g} V"
        committed = Path("design/sram8t.toml")
        if committed.resolve() != out.resolve() and committed.is_file():
            info["committed"] = {"design": str(committed), "area": check.cell_area(committed)}
    sizing.plot(outcome, chosen, args.plot, title=f"{command} at commit {commit}")
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(sizing.markdown(outcome, chosen, start, report, info))
    save(chosen)
    print(check.table(report))
    written = out if report.passed else pending
    print(f"merbit size: picked {chosen.area:.4f} um2, wrote {written}, {report_path} and {args.plot} "
          f"in {info['seconds'] / 60:.1f} min")
    return 0 if report.passed else 1


def _settings(args, spec):
    corners = tuple(args.corners.split(",")) if args.corners else ()
    for name in corners:
        spec.corner(name)
    supplies = {spec.corner(name).vdd for name in (corners or spec.corners)}
    vdd_min = args.vdd_min
    if vdd_min is not None and vdd_min > min(supplies) + 1e-9:
        raise search.SearchError(f"--vdd-min {vdd_min:g} V lies above the corners' supply of "
                                 f"{min(supplies):g} V, where the rows of the specification already hold")
    if vdd_min is not None and all(abs(vdd_min - vdd) < 1e-9 for vdd in supplies):
        vdd_min = None
    mu_sigma = args.mu_sigma if args.mu_sigma is not None else search.mu_sigma_target(spec)
    return search.Settings(population=getattr(args, "population", 16), generations=getattr(args, "generations", 10),
                           corners=corners, samples=args.samples, seed=getattr(args, "seed", 1),
                           sample_seed=args.sample_seed, mu_sigma=mu_sigma, vdd_min=vdd_min)


def command_judge(args):
    spec = load_spec(args.limits)
    settings = _settings(args, spec)
    evaluator = search.Evaluator(spec, settings, Runner(folder=args.sim, jobs=args.jobs, keep=False))
    candidate, = evaluator.evaluate([search.variables_of(load_sizes(args.design))])
    print(f"{args.design}: {candidate.area:.4f} um2, read delay at ss {candidate.objectives[1]:.3f} ns")
    for name, value in zip(search.constraint_names(evaluator.target), candidate.constraints):
        print(f"  {name:40s} {value:+.3f}  {'met' if value <= 0 else 'MISSED'}")
    for (figure, where), bound in sorted(candidate.bounds.items()):
        seed, value, _ = candidate.least_sample(figure, {where})
        print(f"  {figure} at {where}: mu/sigma bound {bound:.2f}, least sample {value:.1f} (seed {seed})")
    print("feasible" if candidate.feasible else "infeasible" + (f" ({candidate.note or candidate.failed})"
                                                                 if candidate.note or candidate.failed else ""))
    return 0 if candidate.feasible else 1


def command_crossings(args):
    commit = montecarlo.commit()
    started = time.perf_counter()
    jobs = args.jobs or len(os.sched_getaffinity(0))
    spec, results = crossings.run_all(args.folder, jobs)
    folder = Path(args.folder)
    info = {"command": "make crossings", "commit": commit, "jobs": jobs,
            "minutes": (time.perf_counter() - started) / 60,
            "commands": {r.run.name: crossings.command(r.run, folder / r.run.name, jobs) for r in results},
            "rc_counts": crossings.network_counts(folder / "rc_read" / "netlists" / f"{crossings.ARRAY}.spice")}
    Path(args.page).write_text(crossings.page(results, spec, info))
    for result in results:
        missed = [row[0] for row in result.rows if not row[1].startswith("met")]
        print(f"merbit crossings: {result.run.name} in {result.seconds:.0f} s"
              + (f", missed {', '.join(missed)}" if missed else ""))
    print(f"merbit crossings: wrote {args.page}")
    return 0


def command_size_decoder(args):
    spec = load_spec(args.limits)
    corners = tuple(args.corners.split(",")) if args.corners else ()
    for key in corners:
        spec.corner(decoder.split_key(key)[0])
    settings = decoder.Settings(population=args.population, generations=args.generations, seed=args.seed,
                                corners=corners)
    words = sys.argv[1:] if args.argv is None else args.argv
    command = "merbit " + " ".join(words)
    revision = decoder.commit()
    jobs = Runner(folder=args.sim, jobs=args.jobs, keep=False).jobs

    def say(text):
        print(f"merbit size-decoder: {text}", file=sys.stderr, flush=True)

    result = decoder_sizing.run(spec, settings, jobs, cell_design=args.design, sizes_path=args.out, folder=args.sim,
                                rounds=args.rounds, progress=say)
    chosen = result.last.chosen
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(decoder.design_text(chosen.sizes, command, revision))
    info = {"command": command, "commit": revision, "cores": jobs, "out": args.out, "target_ns": settings.target_ns}
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(decoder_sizing.markdown(result, info))
    print(f"merbit size-decoder: picked candidate {chosen.index} of round {result.last.number}, {chosen.area:.3f} "
          f"um2, wrote {out} and {args.report} in {result.seconds / 60:.1f} min")
    if result.last.failed:
        # the tool's best sizes are kept, and the run says that they miss
        print(f"merbit size-decoder: the pick MISSED its checks at {', '.join(result.last.failed)} "
              f"({args.report})", file=sys.stderr)
        return 1
    return 0


def command_check_decoder(args):
    spec = load_spec(args.limits)
    target = decoder.target_of(spec)
    sizes = load_decoder_sizes(args.design)
    runner = Runner(folder=args.sim, jobs=args.jobs)
    bench = decoder.bench_for(sizes, wordlines.FULL, args.cell, wiring=args.wiring or None)
    names = tuple(args.corners.split(",")) if args.corners else None
    corners = decoder.check_pick(spec, runner, bench, sizes, corners=names, group="check")
    print(decoder.check_table(corners, target))
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps({name: dataclasses.asdict(found) | {"delays": None, "energy_fj": {
            f"{a:04b}_{b:04b}": value for (a, b), value in found.energy_fj.items()}}
            for name, found in corners.items()}, indent=1) + "\n")
    if not decoder.holds(corners, target):
        print(f"merbit check-decoder: {args.design} misses a decoder row on the schematic", file=sys.stderr)
        return 1
    return 0


def command_decode_load(args):
    text = decoder.load_text(args.extracted, args.source or args.extracted)
    Path(args.out).write_text(text)
    print(f"merbit decode-load: wrote {args.out}")
    return 0


def command_decoder_wiring(args):
    text = decoder.wiring_text(args.extracted, args.source or args.extracted)
    Path(args.out).write_text(text)
    print(f"merbit decoder-wiring: wrote {args.out}")
    return 0


def command_front(args):
    path = Path(args.json)
    if not path.is_file():
        raise search.SearchError(f"{path}: no JSON of a merbit size run")
    try:
        data = json.loads(path.read_text())
        sizing.plot_from_json(data, args.plot)
    except ValueError as err:
        raise search.SearchError(f"{path}: {err}") from None
    print(f"merbit front: wrote {args.plot}")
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

    sub = commands.add_parser("crosscheck", help="compare the sigma/mean and read delay of merbit check with signoff's")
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
    sub.add_argument("--deck", choices=sorted(perf.MAKERS), default="stability")
    sub.add_argument("--samples", type=int, default=20, help="samples of each kind, one at a time")
    sub.add_argument("--throughput-samples", type=int, default=160)
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/perf")
    sub.add_argument("--json")
    sub.set_defaults(run=command_perf)

    sub = commands.add_parser("size", help="choose the cell's sizes: ratio start point, then a pymoo search")
    sub.add_argument("--vdd-min", type=float, help="supply of the mismatch stage (default: the corners' own)")
    sub.add_argument("--mu-sigma", type=float,
                     help="least 90 %% lower bound of mu/sigma (default: the inverse of the sigma/mean rows' bound)")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--population", type=int, default=16)
    sub.add_argument("--generations", type=int, default=10)
    sub.add_argument("--corners", help="comma-separated corners of stage 1 (default: all of the specification)")
    sub.add_argument("--samples", type=int, default=40, help="mismatch samples per corner in stage 2")
    sub.add_argument("--seed", type=int, default=1, help="seed of the search")
    sub.add_argument("--sample-seed", type=int, default=1, help="base seed: sample k uses seed + k")
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/size")
    sub.add_argument("--out", default="design/sram8t.toml")
    sub.add_argument("--report", default="doc/sizing_report.md")
    sub.add_argument("--plot", default="doc/sizing_front.png")
    sub.add_argument("--json", default="build/merbit/size.json")
    sub.set_defaults(run=command_size)

    sub = commands.add_parser("size-decoder", help="size the decoder and word-line drivers: logical effort, then pymoo")
    sub.add_argument("--design", default="design/sram8t.toml", help="the cell, whose gates load the word lines")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--population", type=int, default=decoder.Settings.population)
    sub.add_argument("--generations", type=int, default=decoder.Settings.generations)
    sub.add_argument("--rounds", type=int, default=decoder_sizing.ROUNDS,
                     help="rounds of drawing, extraction and sizing at most")
    sub.add_argument("--corners", help="comma-separated corners of the search (default: those that bind on the start)")
    sub.add_argument("--seed", type=int, default=1)
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/size_decoder")
    sub.add_argument("--out", default="design/dec4to16.toml")
    sub.add_argument("--report", default="doc/decoder_report.md")
    sub.set_defaults(run=command_size_decoder)

    sub = commands.add_parser("check-decoder", help="the full decode bench at every corner on a decoder's sizes")
    sub.add_argument("design", nargs="?", default="design/dec4to16.toml")
    sub.add_argument("--cell", default="design/sram8t.toml", help="the cell, whose gates load the word lines")
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/check_decoder")
    sub.add_argument("--json", help="write every corner's figures to this file")
    sub.add_argument("--wiring", default=str(decoder.WIRING_FILE.relative_to(decks.ROOT)),
                     help="the decoder's own capacitors added to its schematic (\"\" for none)")
    sub.add_argument("--corners", help="comma-separated corners (default: all of the specification)")
    sub.set_defaults(run=command_check_decoder)

    sub = commands.add_parser("decode-load", help="word-line wiring of an extracted 16x16 for the decode bench")
    sub.add_argument("extracted", nargs="?", default="build/extracted/sram8t_array_16x16.spice")
    sub.add_argument("--source", help="words for the table's first line (default: the netlist's path)")
    sub.add_argument("--out", default=str(decoder.LOAD_FILE.relative_to(decks.ROOT)))
    sub.set_defaults(run=command_decode_load)

    sub = commands.add_parser("decoder-wiring", help="write the decoder's own wiring per net from its extracted netlist")
    sub.add_argument("extracted", nargs="?", default="build/extracted/sram8t_dec4to16.spice")
    sub.add_argument("--source", help="words for the table's first line (default: the netlist's path)")
    sub.add_argument("--out", default=str(decoder.WIRING_FILE.relative_to(decks.ROOT)))
    sub.set_defaults(run=command_decoder_wiring)

    sub = commands.add_parser("judge", help="both stages of the search on one sizing, with every constraint")
    sub.add_argument("design", nargs="?", default="design/sram8t.toml")
    sub.add_argument("--vdd-min", type=float)
    sub.add_argument("--mu-sigma", type=float)
    sub.add_argument("--limits", default=LIMITS)
    sub.add_argument("--corners")
    sub.add_argument("--samples", type=int, default=40)
    sub.add_argument("--sample-seed", type=int, default=1)
    sub.add_argument("--jobs", type=int)
    sub.add_argument("--sim", default="build/sim/judge")
    sub.set_defaults(run=command_judge)

    sub = commands.add_parser("crossings", help="the benches at 1.2 V, with mismatch, on scaled wiring and with R, through signoff sim")
    sub.add_argument("--folder", default="build/crossings")
    sub.add_argument("--page", default="doc/crossings.md")
    sub.add_argument("--jobs", type=int, default=None)
    sub.set_defaults(run=command_crossings)

    sub = commands.add_parser("front", help="draw the front of a merbit size run again from its JSON")
    sub.add_argument("--json", default="build/merbit/size.json")
    sub.add_argument("--plot", default="doc/sizing_front.png")
    sub.set_defaults(run=command_front)

    args = parser.parse_args(argv)
    args.argv = argv
    try:
        return args.run(args)
    except (SpecError, DesignError, RunError, EstimateError, check.CheckError,
            crosscheck.CrosscheckError, search.SearchError, RuntimeError, wordlines.MeasureError) as err:
        print(f"merbit {args.command}: {err}", file=sys.stderr)
        return 2
