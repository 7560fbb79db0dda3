#!/usr/bin/env python3
"""Total capacitance of named nets, from a kpex run or a flat SPICE netlist."""

import argparse
import csv
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)


class Failure(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Failure(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_capacitors(path):
    """(net, net, fF) of every C element of a flat netlist."""
    capacitors = []
    subcircuits = 0
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            subcircuits += 1
        if words[0].lower() in (".include", ".inc", ".lib"):
            raise Failure(f"{path}: {words[0]} is not followed, give a flat netlist")
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise Failure(f"{path}: capacitor without a value: {line}")
        value = words[3]
        for word in words[3:]:
            key, _, given = word.partition("=")
            if given and key.lower() in ("c", "value"):
                value = given
        try:
            farads = spice_number(value)
        except ValueError:
            raise Failure(f"{path}: cannot read the value of: {line}") from None
        # kpex writes names such as \$1.Q with the dollar escaped
        first, second = (word.replace("\\", "") for word in words[1:3])
        capacitors.append((first, second, farads * 1e15))
    # Nets of a nested subcircuit are local to it, so their sums would mean nothing.
    if subcircuits > 1:
        raise Failure(f"{path}: {subcircuits} subcircuits, expected one flat netlist")
    if not capacitors:
        raise Failure(f"{path}: no C elements")
    return capacitors


def kpex_csv_path(path):
    if path.is_file():
        return path
    result = path / "kpex_result.json"
    if not result.is_file():
        raise Failure(f"{path}: no kpex_result.json, give the netlist CSV itself")
    try:
        files = json.loads(result.read_text())["files"]
        tables = [Path(entry["path"]) for entry in files if entry.get("kind") == "netlist_csv"]
    except (ValueError, KeyError, TypeError) as err:
        raise Failure(f"{result}: cannot read the list of files ({err})") from None
    if len(tables) != 1:
        raise Failure(f"{result}: {len(tables)} netlist CSV files listed, expected one")
    return tables[0]


def kpex_capacitors(path):
    """(net, net, fF) of every capacitor row of kpex's netlist CSV."""
    table = kpex_csv_path(path)
    with table.open(newline="") as stream:
        rows = list(csv.reader(stream, delimiter=";"))
    columns = ("Device", "Net1", "Net2", "Capacitance [fF]")
    if not rows or any(name not in rows[0] for name in columns):
        raise Failure(f"{table}: header is not {';'.join(columns)}")
    device, first, second, value = (rows[0].index(name) for name in columns)
    width = max(device, first, second, value) + 1
    capacitors = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) < width:
            raise Failure(f"{table}:{number}: short row {';'.join(row)}")
        if not row[value].strip() and not row[device].startswith("C"):
            continue
        try:
            femtofarads = float(row[value])
        except ValueError:
            raise Failure(f"{table}:{number}: cannot read capacitance {row[value]!r}") from None
        capacitors.append((row[first], row[second], femtofarads))
    if not capacitors:
        raise Failure(f"{table}: no capacitor rows")
    return capacitors


def net_totals(capacitors):
    totals = defaultdict(float)
    for first, second, femtofarads in capacitors:
        # a capacitor shorted by the netlist loads nothing
        if first == second:
            continue
        totals[first] += femtofarads
        totals[second] += femtofarads
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print NET total_fF, the sum of the ground and coupling capacitance "
                    "on each net. The input is kpex's netlist CSV or its run folder, or "
                    "with --spice a flat SPICE netlist such as signoff's build/extracted.")
    parser.add_argument("--spice", action="store_true",
                        help="read C elements of a flat SPICE netlist")
    parser.add_argument("input", type=Path)
    parser.add_argument("nets", nargs="+", metavar="NET")
    args = parser.parse_args(argv)
    try:
        if not args.input.exists():
            raise Failure(f"{args.input}: not found")
        capacitors = spice_capacitors(args.input) if args.spice else kpex_capacitors(args.input)
        totals = net_totals(capacitors)
        missing = [net for net in args.nets if net not in totals]
        if missing:
            raise Failure(f"{args.input}: no capacitance on {', '.join(missing)}")
    except (Failure, OSError) as err:
        print(f"net_caps: {err}", file=sys.stderr)
        return 1
    except UnicodeDecodeError:
        print(f"net_caps: {args.input}: not a text file", file=sys.stderr)
        return 1
    for net in args.nets:
        print(f"{net} {totals[net]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
