#!/usr/bin/env python3
"""Prints the decode bench's figures from the decode.raw of one signoff run (the bench's post step)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from merbit import decoder, wordlines  # noqa: E402
from merbit.run import RunError  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as err:
        print(f"decode_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({err})", file=sys.stderr)
        return 1

    # the run's own deck says which stimulus drove it, so the full and the short form share this step
    try:
        stimulus = decoder.stimulus_of((folder / "run.sp").read_text())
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
