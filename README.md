# Merbit

Merbit sizes an 8T SRAM bitcell and its word-line path on IHP SG13G2 and proves the chosen sizes on
laid-out blocks. The cell's sizes live in `design/sram8t.toml`, those of the AND 4-to-16 decoder and
its word-line drivers in `design/dec4to16.toml`. From these files we type out the schematics of the
cell, its 8x8 and 16x16 arrays and the decoder, draw their layouts with our own generators (the
arrays and the decoder placed and routed with laygo2), and hand both to `signoff`, which runs the
kit's DRC, LVS and the benches at every corner of the specification in `signoff/sram8t.limits.toml`.
On the extracted 16x16 array the benches measure the read delay, the write margin of its corner
cells, its hold leakage and a 32-cycle write-and-read pattern (`doc/arrays.md`). The decoder is laid
out on the array's row pitch and its decode bench runs on its extracted netlist, with each word line
on a lumped load taken from the extracted 16x16 (`doc/decoder.md`). CI runs a short form of the decode
bench (every address in the function phase, and the transitions that were worst at some corner), and
`make crossings` runs the full bench at every corner. Only the kit's `sg13_lv_nmos`
and `sg13_lv_pmos` devices are used.

## Getting started

On a fresh machine two commands do all the set-up and the work. The Makefile builds `.venv` from
the pinned `requirements.txt` with `python3` (3.11 or newer; give another with
`BASE_PYTHON=...`) whenever it is missing or the requirements have changed, and sets
`PDK=ihp-sg13g2` for every step, so ngspice and the kit's decks never pick up the machine's default
kit.

```
make size       # Merbit sizes the cell and then the decoder, types the schematics and draws the layouts
make test       # rebuilds cells and layouts, runs pytest, merbit check, signoff and the crosscheck
```

`make size` runs `merbit size --vdd-min 0.8 --mu-sigma 4`. It starts from the ratio equations,
searches the sizes with pymoo over the ten corners and with mismatch, and writes
`design/sram8t.toml`, `doc/sizing_report.md` and the front in `doc/sizing_front.png`. It takes 36
minutes on 8 cores, and an earlier search took 2 hours 17 minutes on 2 (`doc/sizing.md`). It then
runs `merbit size-decoder`, which measures the gates' delay against load and input edge on the kit
at ss_cold, and then in up to two rounds draws and extracts the decoder, sizes it with a
logical-effort model that carries every line's extracted wiring, refines the sizes with pymoo at the
corners that bind, checks the pick at every corner and with 1.15 times every capacitor, and writes
`design/dec4to16.toml` and `doc/decoder_report.md`. `make decode-load` then extracts the layout of
the sizes it wrote for the decoder's own wiring (`doc/decoder.md`). One round took 20.3 minutes on
8 cores (`doc/decoder_report.md`). `make test` does not run the
searches. It checks the committed sizes, so it can run on its own.

Other targets:

| Target | What it does |
| --- | --- |
| `make check` | Merbit simulates the committed cell at every corner and with mismatch (`build/merbit/check.json`) |
| `make check-decoder` | the decoder's decode bench on its schematic at every corner (`merbit check-decoder`, `build/merbit/decoder_check.json`), which signoff runs on the extracted decoder |
| `make cells layouts` | types the schematics and the decode decks, and draws the layouts, from `design/` |
| `make pictures` | renders the decoder's GDS to `doc/decoder_layout.png` (`layout/render.py`) |
| `make size-decoder` | the decoder's sizing alone, on the committed cell |
| `make decode-load` | takes the decode bench's word-line loads again from a fresh extraction of the 16x16 |
| `make straps` | the strap-row check on both arrays (`layout/checks/straps.py`), part of `make test` |
| `make signoff` | runs `signoff run signoff/sram8t.toml`, output in `build/signoff.out` |
| `make crosscheck` | compares Merbit's sigma/mean, and its read delay at ss_cold, with signoff's, after both have run |
| `make check-estimate` | the estimator's tests alone |
| `make size-0v65` | the search with its mismatch stage at 0.65 V, report in `doc/sizing_report_0v65.md` |
| `make mc1000` | 1000 mismatch samples at ss_cold and ss_hot, report in `doc/mc1000.md` |
| `make perf` | time per sample through `merbit.run` against bare `ngspice -b` |
| `make crossings` | outside CI: the full decode bench at every corner, every bench at 1.2 V, the mismatch rows at 1.2 V, the array benches and the decode bench on wiring capacitance raised and lowered, and the read extracted with wire resistance, page in `doc/crossings.md` |

`doc/check.md` explains how Merbit gets its figures and how far they agree with `signoff`.

`bash .ci/run` does what CI does. It installs the Debian packages it needs, builds `.venv` through
`make venv`, runs `make test`, and prints `signoff/pending` and the time of each phase. pytest runs
one worker a core (pytest-xdist). On a clean clone of 2560f84 the whole run took 1741 s on 8 cores
and 3251 s (54 minutes) on 2, against a budget of 30 minutes on 2 that is not met yet
(`doc/run_report.md`).

## Sign-off

`signoff` is a tool the project needs but does not contain. It is installed on the machine, as are
ngspice, Magic, Netgen and KLayout, and `make signoff` fails when it is missing. The run reads
`signoff/sram8t.toml` and writes its output to `build/signoff.out`. The blocks are signed off
only when the last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every check that
failed is listed in `signoff/pending`, with the reason it is not met yet, and it is not a sign-off.

We write no DRC or LVS runner of our own, because `signoff` runs the kit's KLayout DRC deck and
does LVS with Magic and Netgen. Our one layout check is the strap-row check of the arrays. For a
second extraction we use klayout-pex, which installs only on Python 3.12 and is not part of CI
(`tools/kpex/README.md`).

## Packages

No package has been substituted. laygo2 imports PyYAML and writes GDS through gdspy without
declaring either, so both are pinned in `requirements.txt` as well. gdspy is built from source on
installation, which needs `g++`.

## Repository layout

| Folder | Contents |
| --- | --- |
| `merbit/` | the sizing tool: limits reader, ngspice decks and batch runner, margins, estimator, ratio equations, search, `merbit check` and `merbit size`, and for the decoder the gates' measured delay (`effort.py`), the wire-aware model (`wire_effort.py`), the decode figures (`wordlines.py`), the search (`decoder.py`) and the rounds of drawing, extraction and sizing (`decoder_sizing.py`) |
| `design/` | chosen sizes, `sram8t.toml` written by `merbit size` and `dec4to16.toml` written by `merbit size-decoder` |
| `cells/` | schematics typed out from `design/`, with the script and template that type them |
| `layout/` | layout generators: `bitcell.py` for the cell, its dummy and strap cells and the 2x2 tile, `array.py` for the 8x8 and 16x16 arrays, `gates.py` and `decoder.py` for the decoder, `sg13g2/` the laygo2 technology (rule values, grids, cell templates and the transistor templates of the logic rows), `checks/straps.py` the strap-row check, `render.py` the pictures |
| `tests/` | pytest unit tests, `cases/` with the hand-written benches that `signoff` runs, `faults/` with planted faults |
| `signoff/` | sign-off configuration, the copied limits and `pending` |
| `doc/` | sizing notes (`sizing.md`) and the search's report (`sizing_report.md`), cell layout (`bitcell.md`), arrays (`arrays.md`), periphery rules (`macro.md`), review table (`design_review.rst`), run times (`run_report.md`), Merbit's evaluation (`check.md`, `mc1000.md`) |
| `tools/kpex/` | scripts for the klayout-pex extraction used in `doc/arrays.md` |
| `.ci/run` | the CI script |

Everything built goes to `build/` (`build/gds/` for layouts) and is never committed. The schematics
in `cells/` are generated too, but they are committed beside their script, and each says so in its
header.
