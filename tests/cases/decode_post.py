#!/usr/bin/env python3
"""Prints the decode bench's figures from the decode.raw of one signoff run (the bench's post step)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from merbit import decoder, wordlines  # noqa: E402
from merbit.run import RunError  # noqa: E402


def missing_inner_nets(deck, cells, instance="xdec"):
    """Nets that the deck reaches inside the decoder's instance (xdec.NET) and the decoder in the
    run's cells lacks. ngspice makes a new node of a name it does not know and only warns of the
    floating node, so a stale extraction would leave the added capacitors on nothing."""
    prefix = f"{instance}."
    wanted = {token[len(prefix):] for line in deck.lower().splitlines() if line[:1] == "c"
              for token in line.split()[1:3] if token.startswith(prefix)}
    if not wanted:
        return []
    nets, inside = set(), False
    for line in cells.lower().splitlines():
        parts = line.split()
        if parts[:2] == [".subckt", decoder.DECODER]:
            inside = True
            nets.update(parts[2:])
        elif inside and parts[:1] == [".ends"]:
            break
        elif inside and parts and parts[0][:1] not in "*+":
            nets.update(part for part in parts[1:] if "=" not in part)
    if not inside:
        raise decoder.DecoderError(f"the run's cells hold no {decoder.DECODER}, whose nets the deck reaches")
    return sorted(wanted - nets)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as err:
        print(f"decode_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({err})", file=sys.stderr)
        return 1

    try:
        deck = (folder / "run.sp").read_text()
        missing = missing_inner_nets(deck, (folder / "cells.spice").read_text()) if "xdec." in deck.lower() else []
        if missing:
            print(f"decode_post: the deck adds capacitors inside xdec on nets that the extracted decoder lacks "
                  f"({', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}); type the deck again "
                  "from a fresh signoff extract", file=sys.stderr)
            return 1

        # the run's own deck says which stimulus drove it, so the full and the short form share this step
        stimulus = decoder.stimulus_of(deck)
        figures = decoder.read_figures(folder / "decode.raw", wordlines.STIMULI[stimulus], vdd,
                                       f"decode run in {folder}")
    except OSError as err:
        print(f"decode_post: cannot read the run's deck ({err})", file=sys.stderr)
        return 1
    except (decoder.DecoderError, RunError) as err:
        print(f"decode_post: {err}", file=sys.stderr)
        return 1

    for line in figures.printed():
        print(line)
    print(f"* stimulus: {stimulus}")
    for label, where in (("worst delay", figures.delay_at), ("worst function glitch", figures.function_glitch_at)):
        print(f"* {label}: {where}")
    for wrong in figures.wrong:
        print(f"* wrong line: {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
