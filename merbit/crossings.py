"""Crossing runs of the cell and the 16x16 through signoff sim, and their page doc/crossings.md."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from merbit.spec import load_spec

CONFIG = "signoff/sram8t.toml"
CAP_CONFIG = "signoff/crossings_cap.toml"
RC_CONFIG = "signoff/crossings_rc.toml"
DECODE_CONFIG = "signoff/crossings_decode.toml"
# signoff/crossings_decode.toml reads the scaled decode decks from here
DECODE_DECKS = Path("build/crossings")
ARRAY = "sram8t_array_16x16"
DECODER = "sram8t_dec4to16"

HIGH_SUPPLY = 1.2
SUPPLY_BENCHES = ("hold", "write", "disturb", "rbl_leak", "read", "write_array", "leak", "pattern", "decode")
MISMATCH = (("hold", "ff_hot"), ("write", "sf_cold"), ("disturb", "fs_hot"))
MISMATCH_SAMPLES = 40

# The kit's capacitor corners move a capacitor by 10 %. Back-end wiring is taken at 15 %, raised
# at the slow corners and lowered at the fast one.
WIRING = 0.15
WIRING_BENCHES = ("read", "write_array", "pattern")
WIRING_HIGH = ("ss_cold", "sf_cold")
WIRING_LOW = ("ff_hot",)
# RBL15 of the 16x16 has 12.29 fF in kpex's extraction against 17.25 fF in Magic's, so the fast
# corner also runs with Magic's wiring scaled down to kpex's
KPEX_RATIO = 0.71
# The same-row coupling glitch grows with the word lines' edge rate, so the decoder also gets the
# raised wiring at the fast corners, where its function glitch is largest.
DECODE_GLITCH = ("ff_hot", "sf_hot")
# the read delay at ss_cold on more wiring, to find where read_delay fails
READ_SWEEP = (1.20, 1.25, 1.30)

# the R and C netlist of rc_read with VDD and VSS shorted, to tell the supplies' part of its delay
SHORTED = "rc_supplies_shorted"
SUPPLIES = ("VDD", "VSS")

# the figure each bench is tabled by; the rows of the specification name the others
SHOWN = {"hold": ("snm_mv",), "write": ("margin_mv",), "disturb": ("snm_mv",),
         "rbl_leak": ("leak1_na", "leak0_na"), "read": ("delay_ns",), "write_array": ("margin_mv",),
         "leak": ("array_ua",), "pattern": ("errors",),
         "decode": ("delay_ns", "function_glitch_mv", "wrong_lines")}
FULL_DECODE = ("delay_ns", "release_ns", "enable_ns", "glitch_mv", "function_glitch_mv", "wrong_lines", "energy_fj")

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[^\s:]+)*)(?P<mismatch> mismatch)?: "
                      r"(?P<values>\S.*)$")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<text>.+)$")
PAIR = re.compile(r"^(?P<key>\w+)=(?P<value>\S+?)(?:\(sigma (?P<sigma>[^)]+)\))?$")
SPREAD = re.compile(r"^(?P<low>[-+0-9.eE]+)\.\.(?P<high>[-+0-9.eE]+)$")
CLOSING = "Not a sign-off."


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    name: str
    benches: tuple
    corners: tuple
    config: str = CONFIG
    at: tuple = ()
    samples: int = 0
    netlist: str = ""   # a folder of build/crossings with a changed netlist of the 16x16
    wiring: str = ""    # factor on the decode deck's lumped wiring

    @property
    def scale(self):
        return self.wiring or self.netlist.removeprefix("cap_")


@dataclasses.dataclass
class Result:
    run: Run
    figures: dict       # (bench, corner, settings) -> {key: value}
    spreads: dict       # (bench, corner, settings) -> {key: (low, high, sigma)}
    rows: list          # (name, status, text) as signoff printed them
    status: int
    seconds: float


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if math.isnan(value):
        raise CrossingError(f"signoff sim printed a figure that is not a number: {line!r}")
    return value


def _setting(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return value


def settings(text):
    """The settings of a printed run (" temp=125.0 vdd=1.2") as (name, value) pairs in name order.
    Numbers are floats, so that temp=125 and temp=125.0 are one setting."""
    pairs = dict(word.split("=", 1) for word in text.split())
    if len(pairs) != len(text.split()):
        raise CrossingError(f"a setting is given twice: {text.strip()!r}")
    return tuple(sorted((name, _setting(value)) for name, value in pairs.items()))


def parse(text):
    """Figures, mismatch spreads and row verdicts from what signoff sim printed, each bench and
    corner under the settings it ran at."""
    figures, spreads, rows = {}, {}, []
    closed = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith(CLOSING):
            closed = True
            continue
        row = ROW_LINE.match(line)
        if row:
            rows.append((row["name"], row["status"], row["text"]))
            continue
        run = RUN_LINE.match(line)
        if not run:
            raise CrossingError(f"signoff sim printed a line we cannot read: {line!r}")
        try:
            key = (run["bench"], run["corner"], settings(run["at"]))
        except CrossingError as err:
            raise CrossingError(f"signoff sim printed a line we cannot read: {line!r} ({err})") from None
        table = spreads if run["mismatch"] else figures
        if key in table:
            raise CrossingError(f"signoff sim printed {run['bench']} at {run['corner']}{run['at']} twice: {line!r}")
        table[key] = {}
        for pair in run["values"].split(", "):
            found = PAIR.match(pair)
            if not found:
                raise CrossingError(f"signoff sim printed a figure we cannot read: {line!r}")
            if found["key"] in table[key]:
                raise CrossingError(f"signoff sim printed {found['key']} twice on one line: {line!r}")
            if run["mismatch"]:
                spread = SPREAD.match(found["value"])
                if not spread or found["sigma"] is None:
                    raise CrossingError(f"signoff sim printed a spread we cannot read: {line!r}")
                spreads[key][found["key"]] = (
                    _number(spread["low"], line), _number(spread["high"], line), _number(found["sigma"], line))
            else:
                # a bench that measures one figure several times prints its least and greatest
                spread = SPREAD.match(found["value"])
                value = ((_number(spread["low"], line), _number(spread["high"], line)) if spread
                         else _number(found["value"], line))
                figures[key][found["key"]] = value
    if not closed:
        raise CrossingError("signoff sim did not finish its output")
    if not figures and not spreads:
        raise CrossingError("signoff sim printed no figure")
    return figures, spreads, rows


def scale_wiring(source, target, factor):
    """A copy of an extracted netlist with every wiring capacitor (Cw...) multiplied by factor."""
    if factor <= 0:
        raise CrossingError(f"a wiring factor must be positive, not {factor}")
    lines = Path(source).read_text().splitlines()
    scaled = 0
    out = []
    for line in lines:
        if line[:1] and line[:1] in "Cc":
            parts = line.split()
            if len(parts) != 4 or not parts[0].lower().startswith("cw"):
                raise CrossingError(f"{source}: a capacitor that is not a wiring capacitor: {line!r}")
            try:
                value = float(parts[3])
            except ValueError:
                raise CrossingError(f"{source}: a capacitor without a plain value: {line!r}") from None
            line = f"{parts[0]} {parts[1]} {parts[2]} {value * factor:.6g}"
            scaled += 1
        out.append(line)
    if not scaled:
        raise CrossingError(f"{source} holds no wiring capacitor to scale")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    return scaled


def short_nets(source, target, nets):
    """A copy of an extracted netlist with the resistance of the named nets shorted: every node of
    such a net (NET or NET__...) becomes NET, and resistors and capacitors left between one node go."""
    pattern = re.compile(r"^(%s)(__\S*)?$" % "|".join(re.escape(net) for net in nets))
    shorted = 0
    out = []
    for line in Path(source).read_text().splitlines():
        if not line[:1] or line[:1] not in "RrCcXx":
            out.append(line)
            continue
        parts = line.split()
        if line[:1] in "Xx":
            out.append(" ".join(token if "=" in token else pattern.sub(r"\1", token) for token in parts))
            continue
        if len(parts) != 4:
            raise CrossingError(f"{source}: a two-terminal element we cannot read: {line!r}")
        nodes = [pattern.sub(r"\1", token) for token in parts[1:3]]
        if nodes[0] == nodes[1] and pattern.match(nodes[0]):
            shorted += line[:1] in "Rr"
            continue
        out.append(" ".join([parts[0], *nodes, parts[3]]))
    if not shorted:
        raise CrossingError(f"{source} holds no resistor on {', '.join(nets)}")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    return shorted


def plan(corners):
    """The runs of make crossings, in order."""
    high = f"{1 + WIRING:.2f}"
    low = f"{1 - WIRING:.2f}"
    supply = (f"vdd={HIGH_SUPPLY:g}",)
    # The leakage row has a temperature of its own, which replaces each corner's, so the hottest
    # corners run once more at theirs.
    hot = max(corner.temp for corner in corners.values())
    runs = [Run("supply", SUPPLY_BENCHES, tuple(corners), at=supply),
            Run("leak_hot", ("leak",), tuple(name for name, corner in corners.items() if corner.temp == hot),
                at=supply + (f"temp={hot:g}",)),
            Run("mismatch", tuple(bench for bench, _ in MISMATCH), tuple(corner for _, corner in MISMATCH),
                at=supply, samples=MISMATCH_SAMPLES),
            Run("wiring_high", WIRING_BENCHES, WIRING_HIGH, config=CAP_CONFIG, netlist=f"cap_{high}"),
            Run("wiring_low", WIRING_BENCHES, WIRING_LOW, config=CAP_CONFIG, netlist=f"cap_{low}"),
            Run("wiring_kpex", WIRING_BENCHES, WIRING_LOW, config=CAP_CONFIG, netlist=f"cap_{KPEX_RATIO:.2f}")]
    # CI runs the decode bench's short form, so the full stimulus runs here at every corner
    runs += [Run("decode_full", ("decode",), tuple(corners), config=DECODE_CONFIG, wiring=f"{1:.2f}"),
             Run("decode_high", ("decode",), WIRING_HIGH, config=DECODE_CONFIG, wiring=high),
             Run("decode_glitch", ("decode",), DECODE_GLITCH, config=DECODE_CONFIG, wiring=high),
             Run("decode_low", ("decode",), WIRING_LOW, config=DECODE_CONFIG, wiring=low),
             Run("decode_kpex", ("decode",), WIRING_LOW, config=DECODE_CONFIG, wiring=f"{KPEX_RATIO:.2f}")]
    runs.append(Run("read_1.00", ("read",), ("ss_cold",)))
    runs += [Run(f"read_{factor:.2f}", ("read",), ("ss_cold",), config=CAP_CONFIG, netlist=f"cap_{factor:.2f}")
             for factor in READ_SWEEP]
    runs.append(Run("rc_read", ("read",), ("ss_cold",), config=RC_CONFIG))
    runs.append(Run("rc_decode", ("decode",), ("ss_cold",), config=RC_CONFIG))
    runs.append(Run("rc_signals", ("read",), ("ss_cold",), config=CAP_CONFIG, netlist=SHORTED))
    return runs


def command(run, out, jobs):
    line = ["signoff", "sim", run.config, *run.benches, "--corner", ",".join(run.corners),
            "--out", str(out), "-j", str(jobs), "--samples", str(run.samples)]
    for setting in run.at:
        line += ["--at", setting]
    if run.netlist:
        line += ["-D", f"netlist={run.netlist}"]
    if run.wiring:
        line += ["-D", f"wiring={run.wiring}"]
    return line


def simulate(run, folder, jobs):
    out = Path(folder) / run.name
    started = time.perf_counter()
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(command(run, out, jobs), capture_output=True, text=True, env=env)
    seconds = time.perf_counter() - started
    Path(folder, f"{run.name}.out").write_text(done.stdout + done.stderr)
    try:
        figures, spreads, rows = parse(done.stdout)
    except CrossingError as err:
        raise CrossingError(f"{run.name}: {err} (exit status {done.returncode}, "
                            f"output in {folder}/{run.name}.out)") from None
    if not rows:
        raise CrossingError(f"{run.name}: signoff sim judged no row (output in {folder}/{run.name}.out)")
    missed = [row for row in rows if not row[1].startswith("met")]
    if done.returncode and not missed:
        raise CrossingError(f"{run.name}: signoff sim ended with status {done.returncode} and no row missed")
    return Result(run, figures, spreads, rows, done.returncode, seconds)


def decode_deck_command(wiring, deck, decoder_netlist):
    """make_decode.py for the full decode deck at a wiring factor. A scaled deck also scales the
    decoder's own extracted capacitors."""
    line = [sys.executable, "tests/cases/make_decode.py", "--wiring", wiring, "--stimulus", "full", "--out", str(deck)]
    if float(wiring) != 1.0:
        line += ["--scale-decoder", "--extraction", str(decoder_netlist)]
    return line


def prepare(folder, runs):
    """The Magic netlist of the 16x16 with its wiring scaled for each cap_ netlist of the runs, and the
    decode decks, typed from a fresh extraction of the decoder."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    extracted = {cell: Path("build/extracted") / f"{cell}.spice" for cell in (ARRAY, DECODER)}
    for path in extracted.values():
        path.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", CONFIG, ARRAY, DECODER], capture_output=True, text=True, env=env)
    if done.returncode or not all(path.is_file() for path in extracted.values()):
        raise CrossingError(f"signoff extract failed: {done.stdout}{done.stderr}")
    source = Path(folder) / f"{ARRAY}_c.spice"
    shutil.copyfile(extracted[ARRAY], source)
    decoder_netlist = Path(folder) / f"{DECODER}_c.spice"
    shutil.copyfile(extracted[DECODER], decoder_netlist)

    for netlist in sorted({run.netlist for run in runs if run.netlist.startswith("cap_")}):
        scale_wiring(source, Path(folder) / netlist / f"{ARRAY}.spice", float(netlist.removeprefix("cap_")))
    for wiring in sorted({run.wiring for run in runs if run.wiring}):
        deck = DECODE_DECKS / f"decode_{wiring}" / "decode.sp"
        done = subprocess.run(decode_deck_command(wiring, deck, decoder_netlist), capture_output=True, text=True)
        if done.returncode or not deck.is_file():
            raise CrossingError(f"the decode deck at wiring x{wiring} was not typed: {done.stderr.strip()}")
    return source


def fail_point(points, limit):
    """Where the read delay first passes its limit as the wiring grows, as the factors (low, high).
    Where the first point past the limit has a delay, the two are one factor, interpolated linearly
    from the point below it. None where every point meets the limit."""
    if not points:
        raise CrossingError("the read sweep has no point")
    factors = [factor for factor, _ in points]
    if len(set(factors)) != len(factors):
        raise CrossingError(f"the read sweep has a wiring factor twice: {sorted(factors)}")
    for factor, delay in points:
        if math.isnan(delay) or delay <= 0:
            raise CrossingError(f"the read at wiring factor {factor:.2f} has no delay to compare: {delay}")

    points = sorted(points)
    for index, (factor, delay) in enumerate(points):
        if delay <= limit:
            continue
        if not index:
            raise CrossingError(f"the read delay is past {limit:g} ns at the least factor of the sweep, "
                                f"{factor:.2f}, so the sweep holds no point where it meets the limit")
        below, below_delay = points[index - 1]
        # A read that never completed has no delay to interpolate into, so the row is only known
        # to fail somewhere between the two factors.
        if math.isinf(delay):
            return below, factor
        found = below + (limit - below_delay) * (factor - below) / (delay - below_delay)
        return found, found
    return None


def _pick(table, name, bench, corner, key, at, what):
    """The value of key for bench at corner, at the settings that at (name -> value) names. A run
    that printed the bench and corner at several settings must be given the one the page wants."""
    wanted = {setting: _setting(value) for setting, value in (at or {}).items()}
    found = {where: values[key] for (printed, place, where), values in table.items()
             if (printed, place) == (bench, corner) and key in values
             and all(dict(where).get(setting) == value for setting, value in wanted.items())}
    asked = "".join(f" {text}" for text in _shown(wanted.items()))
    if not found:
        raise CrossingError(f"{name}: no {what}{bench}.{key} at {corner}{asked}")
    if len(found) > 1:
        printed = "; ".join(" ".join(_shown(where)) for where in found)
        raise CrossingError(f"{name}: {bench}.{key} at {corner}{asked} was printed at {len(found)} settings "
                            f"({printed}), so the page must name one")
    return next(iter(found.values()))


def _shown(pairs):
    return [f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}" for name, value in pairs]


def figure(result, bench, corner, key, at=None):
    """A figure the page tables; one that a bench did not print fails the page."""
    return _pick(result.figures, result.run.name, bench, corner, key, at, "")


def spread_of(result, bench, corner, key, at=None):
    return _pick(result.spreads, result.run.name, bench, corner, key, at, "spread of ")


def read_delay(result, corner="ss_cold"):
    return figure(result, "read", corner, "delay_ns")


def _fmt(value):
    return f"{value:.4g}"


def page(results, spec, info):
    """doc/crossings.md from the results of every run."""
    by_name = {result.run.name: result for result in results}
    lines = ["# Crossing runs", "",
             f"Generated by `{info['command']}` (`merbit/crossings.py`) at commit {info['commit']}, {info['jobs']} cores, "
             f"{info['minutes']:.1f} minutes. Run it again rather than edit this file.", "",
             "Every figure comes from `signoff sim`, on the netlists that `signoff` extracts with Magic. "
             "A row's verdict is the one `signoff sim` printed. Where a run sets the supply, the rows "
             "specified at another supply (the 0.65 V stretch rows) are left out, since the run replaces "
             "their supply and they would repeat the rows above them.", ""]
    supplies = {row.name: float(row.at["vdd"]) for row in spec.rows.values() if "vdd" in row.at}

    def verdicts(result, title):
        supply = [float(setting[4:]) for setting in result.run.at if setting.startswith("vdd=")]
        kept = [row for row in result.rows
                if not (supply and row[0] in supplies and supplies[row[0]] != supply[0])]
        out = [f"| {title} row | Verdict | Figure, limit and where |", "| --- | --- | --- |"]
        out += [f"| `{name}` | {status} | {text} |" for name, status, text in kept]
        return out + [""]

    supply = by_name["supply"]
    lines += [f"## Every bench at {HIGH_SUPPLY:g} V", "",
              f"`{' '.join(info['commands']['supply'])}`, {supply.seconds:.0f} s.", ""]
    head = [f"{bench} {key}" for bench in supply.run.benches for key in SHOWN[bench]]
    lines += ["| Corner | " + " | ".join(head) + " |", "|" + " --- |" * (len(head) + 1)]
    for corner in supply.run.corners:
        cells = []
        for bench in supply.run.benches:
            for key in SHOWN[bench]:
                cells.append(_fmt(figure(supply, bench, corner, key)))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += [""] + verdicts(supply, f"{HIGH_SUPPLY:g} V")

    hot = by_name["leak_hot"]
    hot_temp = next(setting[5:] for setting in hot.run.at if setting.startswith("temp="))
    row_temp = spec.rows["array_leakage"].at["temp"]
    lines += [f"## Leakage at {HIGH_SUPPLY:g} V and {hot_temp} C", "",
              f"The leak bench above runs at the {row_temp:g} C of its row at every corner, so each process gives "
              f"one figure twice. `{' '.join(info['commands']['leak_hot'])}` runs it at the hot corners' own "
              f"temperature, {hot.seconds:.0f} s. The table gives both figures of each hot corner.", "",
              f"| Corner | leak array_ua at {row_temp:g} C | leak array_ua at {hot_temp} C |", "| --- | --- | --- |"]
    for corner in hot.run.corners:
        row_figure = figure(supply, "leak", corner, "array_ua", at={"temp": row_temp})
        hot_figure = figure(hot, "leak", corner, "array_ua", at={"temp": hot_temp})
        lines.append(f"| {corner} | {_fmt(row_figure)} | {_fmt(hot_figure)} |")
    lines += [""] + verdicts(hot, f"{hot_temp} C")

    mismatch = by_name["mismatch"]
    lines += [f"## Mismatch at {HIGH_SUPPLY:g} V", "",
              f"`{' '.join(info['commands']['mismatch'])}`, {mismatch.seconds:.0f} s. Each bench ran "
              f"{MISMATCH_SAMPLES} samples at every corner of the run; the table gives the corner asked "
              "of each bench.", "",
              "| Bench | Corner | Figure | Least sample | Greatest sample | Sigma |", "| --- | --- | --- | --- | --- | --- |"]
    for bench, corner in MISMATCH:
        key = SHOWN[bench][0]
        low, high, sigma = spread_of(mismatch, bench, corner, key)
        lines.append(f"| {bench} | {corner} | {key} | {_fmt(low)} | {_fmt(high)} | {_fmt(sigma)} |")
    lines += [""] + verdicts(mismatch, "mismatch")

    delay_row = spec.rows["read_delay"]
    lines += ["## Wiring capacitance", "",
              f"Every wiring capacitor of the extracted 16x16 is multiplied by {1 + WIRING:.2f} at "
              f"{' and '.join(WIRING_HIGH)} and by {1 - WIRING:.2f} at {' and '.join(WIRING_LOW)}, at 0.8 V, and by "
              f"{KPEX_RATIO:.2f}, the ratio of kpex's to Magic's RBL15, at {' and '.join(WIRING_LOW)} once more. The "
              "devices' own junction capacitance is left as the kit models it. The read bench raises RWL0 at the "
              "array's pin with a 50 ps edge. With the extracted decoder driving RWL instead, the read at ss_cold "
              f"fails the {delay_row.upper:g} ns of `read_delay` at 1.15 times the wiring "
              "(`merbit:crossing:read_decoder_rwl` in `signoff/pending`).", ""]
    lines += ["| Factor | Corner | read delay_ns | write_array margin_mv | pattern errors |", "| --- | --- | --- | --- | --- |"]
    for name in ("wiring_high", "wiring_low", "wiring_kpex"):
        result = by_name[name]
        for corner in result.run.corners:
            cells = []
            for bench in WIRING_BENCHES:
                cells.append(_fmt(figure(result, bench, corner, SHOWN[bench][0])))
            lines.append(f"| {result.run.scale} | {corner} | " + " | ".join(cells) + " |")
    lines += [""]
    for name in ("wiring_high", "wiring_low", "wiring_kpex"):
        lines += [f"`{' '.join(info['commands'][name])}`, {by_name[name].seconds:.0f} s.", ""]
        lines += verdicts(by_name[name], f"factor {by_name[name].run.scale}")

    full = by_name["decode_full"]
    keys = FULL_DECODE
    lines += ["## Full decode bench", "",
              "CI's signoff run takes the short form of the decode bench (the transitions that were worst at some "
              "corner, and every address in the function phase). Here the full stimulus, every address and every "
              "transition of Table B.5, runs on the extracted decoder at every corner.", "",
              "| Corner | " + " | ".join(f"decode {key}" for key in keys) + " |", "|" + " --- |" * (len(keys) + 1)]
    for corner in full.run.corners:
        lines.append(f"| {corner} | " + " | ".join(_fmt(figure(full, "decode", corner, key)) for key in keys) + " |")
    lines += ["", f"`{' '.join(info['commands']['decode_full'])}`, {full.seconds:.0f} s.", ""]
    lines += verdicts(full, "full decode")

    lines += ["## Decoder on scaled wiring", "",
              "On the extracted decoder, the decode bench's lumped wiring and coupling capacitance (the word "
              "lines of the extracted 16x16) is scaled by the same factors at the same corners, and raised at "
              f"{' and '.join(DECODE_GLITCH)} as well, where the coupled glitch is largest. The factor applies "
              "to the decoder's own extracted capacitors as well. The decoder under test stays signoff's "
              "extraction, and the deck adds (factor - 1) times each of its capacitors between the same nodes "
              "of the instance, so a factor below 1 adds negative capacitors. The cells' gates on each line and "
              "the devices' junction capacitance are not scaled.", "",
              "| Factor | Corner | decode delay_ns | decode function_glitch_mv | decode wrong_lines |",
              "| --- | --- | --- | --- | --- |"]
    decode_runs = ("decode_high", "decode_glitch", "decode_low", "decode_kpex")
    for name in decode_runs:
        result = by_name[name]
        for corner in result.run.corners:
            cells = [_fmt(figure(result, "decode", corner, key)) for key in SHOWN["decode"]]
            lines.append(f"| {result.run.scale} | {corner} | " + " | ".join(cells) + " |")
    lines += [""]
    for name in decode_runs:
        lines += [f"`{' '.join(info['commands'][name])}`, {by_name[name].seconds:.0f} s.", ""]
        lines += verdicts(by_name[name], f"factor {by_name[name].run.scale}")
    decode_rc = by_name["rc_decode"]
    lines += ["With wire resistance, at ss_cold on the decoder extracted by Magic with R and C and the "
              "lumped word-line load of the decode bench:", "",
              "| Corner | decode delay_ns | decode function_glitch_mv | decode wrong_lines |", "| --- | --- | --- | --- |",
              "| ss_cold | " + " | ".join(_fmt(figure(decode_rc, "decode", "ss_cold", key)) for key in SHOWN["decode"])
              + " |", "",
              f"`{' '.join(info['commands']['rc_decode'])}`, {decode_rc.seconds:.0f} s.", ""]
    lines += verdicts(decode_rc, "R and C")

    nominal = read_delay(by_name["read_1.00"])
    points = [(1.0, nominal), (1 + WIRING, read_delay(by_name["wiring_high"]))]
    points += [(float(by_name[f"read_{f:.2f}"].run.scale), read_delay(by_name[f"read_{f:.2f}"])) for f in READ_SWEEP]
    lines += ["## Read delay against wiring capacitance", "",
              f"ss_cold, 0.8 V, RWL0 raised at its pin with a 50 ps edge. Factor 1.00 is the read of "
              f"`signoff sim {CONFIG} read --corner ss_cold` in the same run.", "", "| Factor | Delay (ns) |", "| --- | --- |"]
    lines += [f"| {factor:.2f} | " + (f"{delay:.4f}" if math.isfinite(delay) else "never completed") + " |"
              for factor, delay in sorted(points)]
    found = fail_point(points, delay_row.upper)
    if found is None:
        where = (f"The delay meets {delay_row.upper:g} ns at every factor up to "
                 f"{max(factor for factor, _ in points):.2f}.")
    elif found[0] == found[1]:
        where = (f"Interpolated linearly between the two points around the limit, the delay reaches "
                 f"{delay_row.upper:g} ns at a factor of {found[0]:.3f}, {100 * (found[0] - 1):.1f} % more "
                 "wiring capacitance than Magic extracts.")
    else:
        where = (f"The read never completed at a factor of {found[1]:.2f}, so there is no delay to interpolate "
                 f"into. The delay meets {delay_row.upper:g} ns at {found[0]:.2f} and fails between factors "
                 f"{found[0]:.2f} and {found[1]:.2f}, "
                 f"{100 * (found[0] - 1):.0f} to {100 * (found[1] - 1):.0f} % more wiring capacitance than "
                 "Magic extracts.")
    lines += ["", where, ""]

    rc = by_name["rc_read"]
    rc_delay = read_delay(rc)
    shorted = by_name["rc_signals"]
    shorted_delay = read_delay(shorted)
    lines += ["## Read with wire resistance", "",
              f"`{' '.join(info['commands']['rc_read'])}`, {rc.seconds:.0f} s, on the 16x16 extracted by Magic "
              f"with resistance ({info['rc_counts']}).", "",
              "| Netlist | Delay at ss_cold (ns) |", "| --- | --- |",
              f"| capacitance only | {nominal:.4f} |",
              f"| resistance and capacitance | {rc_delay:.4f} |",
              f"| the same with the resistance of {' and '.join(SUPPLIES)} shorted | {shorted_delay:.4f} |",
              "", f"Resistance moves the delay by {100 * (rc_delay / nominal - 1):+.2f} % "
              f"({1000 * (rc_delay - nominal):+.1f} ps), of which the supply nets take "
              f"{1000 * (rc_delay - shorted_delay):+.1f} ps and the other nets {1000 * (shorted_delay - nominal):+.1f} ps. "
              f"The second run is `{' '.join(info['commands']['rc_signals'])}`, {shorted.seconds:.0f} s."]
    lines += [""] + verdicts(rc, "R and C")
    return "\n".join(lines).rstrip() + "\n"


def run_all(folder, jobs):
    spec = load_spec(CONFIG)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runs = plan(spec.corners)
    prepare(folder, runs)
    results = []
    for run in runs:
        if run.netlist == SHORTED:
            short_nets(folder / "rc_read" / "netlists" / f"{ARRAY}.spice", folder / SHORTED / f"{ARRAY}.spice",
                       SUPPLIES)
        results.append(simulate(run, folder, jobs))
    return spec, results


def network_counts(path):
    """Resistors and capacitors of a netlist extracted with R and C, as text for the page."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing, so the netlist of the R and C read cannot be counted")

    # A blank line has no first letter, and "" is in every string, so look it up in a dict.
    counts = {"R": 0, "C": 0}
    for line in path.read_text().splitlines():
        kind = line[:1].upper()
        if kind not in counts:
            continue
        if len(line.split()) < 4:
            raise CrossingError(f"{path}: an element we cannot read: {line!r}")
        counts[kind] += 1

    if not counts["R"]:
        raise CrossingError(f"{path} holds no resistor, so it was not extracted with resistance")
    if not counts["C"]:
        raise CrossingError(f"{path} holds no capacitor, so it was not extracted with capacitance")
    return f"{counts['R']} resistors and {counts['C']} capacitors"
