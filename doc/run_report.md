# Run report

## Whole `.ci/run` after the two-core levers

Two runs of `.ci/run` on clean clones of commit 2560f84 with an empty HOME (`env -i`, `CI=true`),
one after the other with nothing else running on the machine: first under `taskset -c 0,1`, then on
all eight cores. Both ended with rc 0, 501 pytest cases passed and one listed miss (xfail),
`signoff run` gave SIGNOFF OPEN with only pending rows open, every fault was caught, and
`merbit crosscheck` passed. The times inside `make test` are the ones that pytest, `merbit check`
and signoff print.

| Phase | 8 cores | 2 cores |
| --- | --- | --- |
| virtual environment | 46 s | 33 s |
| `make test` | 1694 s | 3218 s |
| of which pytest | 195 s | 401 s |
| of which `merbit check`, 220 runs | 16 s | 53 s |
| of which signoff drc, lvs, pex | 12, 5, 5 s | 17, 16, 15 s |
| of which the spec check of `signoff run` | 421 s | 1601 s |
| of which the faults check (six faults) | 1046 s | 1151 s |
| total | 1741 s | 3251 s |

On two cores the run takes 54 minutes, against the 30 minutes that would leave room for the
macro's benches. That budget is not met, and `signoff/pending` lists it as
`merbit:budget:two_core_ci` with this figure.

### Where the two-core time goes

The spec check kept both cores busy: the runs in `build/signoff/sram8t/spec/` took 3168 seconds of
one core, which is 1584 s on two against the 1601 s of the check. From the times of each run's deck
and log:

| Bench | Runs | Core-seconds | One run |
| --- | --- | --- | --- |
| decode (short form, extracted decoder) | 10 | 1193 | 104 to 144 s |
| pattern | 10 | 1139 | 106 to 132 s |
| write_array | 10 | 453 | 33 to 59 s |
| read | 10 | 180 | 16.5 to 19.1 s |
| hold, write, disturb | 390 | 164 | about 0.4 s |
| rbl_cap, leak | 2 | 39 | 23 and 16 s |
| all | 432 | 3168 | |

The decode and pattern benches are 74 % of it.

The faults check is the row swap. The other five faults were done 70 s after the check began, and
the row swap's ten decode runs then followed one another on one core for 18.8 minutes (97 to 131 s a
run, 1128 s for the ten) while the other core waited. signoff reruns a fault's check in its copy
with `-j 1` (the `run.log.cmd` of each of the five faults that rerun one), so this phase takes about
the same time on two cores as on eight (1151 s against 1046 s). signoff writes the decks of two
corners at once and runs them in turn, so the second deck's file is about 115 s older than its run,
which made these runs look twice as long at the hot corners in the times of deck and log. Run by
itself on a free core, the faulted tt_hot deck took 101 s, the same as the clean one.

pytest took 401 s for 501 cases. Its slowest parts were the tiny cell search (118 s in its module
fixture), the two pattern runs (91 and 85 s), the tiny decoder search (62 s) and the write-array
runs (35 to 53 s each).

### The levers and what each gave

| Lever | Before | After | Where measured |
| --- | --- | --- | --- |
| write_array: coarse sweep of 55 mV, then 2.2 mV steps up to the flip | 1183 core-s, ten corners | 510 core-s, the same figures within 0.001 mV | `doc/arrays.md`, de538c5 against e17cfc0 |
| pattern: maximum step 2 ns instead of 0.2 ns | 710 s for ten corners on two cores | 658 s, the same 256 bits at every corner | `doc/arrays.md`, de538c5 against d83e4de, machine loaded |
| decode: a longer maximum step | 152 s at 0.1 ns, ss_cold | 139 s at 0.25 ns, with the delay 1.0 % off; not taken | `doc/decoder.md` |
| decode: short form in CI, full bench in `make crossings` | 739 s for ten corners on two cores | 667 s, delay within 0.33 % | `doc/decoder.md`, 660a37d |
| pytest: smaller tiny searches, long modules handed out first | 188 s and 156 s in the two fixtures on eight cores; pytest 496 s on two | 118 s and 62 s on two cores; pytest 401 s | issue figures; cf9c9fc against 2560f84 |

Against the two-core run of cf9c9fc (the section below) the spec check went from 1746 s to 1601 s,
pytest from 496 s to 401 s and `merbit check` from 54 s to 53 s. That run's faults check was
stopped after more than 800 s, with the row swap's full decode runs still going. Solver settings
gave nothing on top. For the pattern bench Gear integration and a 5 ns step took as long as today's
deck, and only a looser relative tolerance saved time (16 %), which the bench does not take
(`doc/arrays.md`). The decode bench behaved the same way (`doc/decoder.md`).

### What is left

Even with both cores working through the faults check, the run would take about 2730 s. Every
decode run appears twice, ten in the spec check and ten in the row swap, and at today's 104 to
144 s a run the two cost about 1730 s on two cores. A decoder that runs at half the cost would save
about 860 s and leave about 2390 s, still above 1800 s. The pattern bench's 32 cycles on the
extracted 16x16 take 570 s on two cores by themselves. The smaller decoder of issue 25 is the next
lever, and signoff's faults check could use both cores if it started a fault's runs side by side.
Neither is in this commit.

### The macro's benches at the measured rates

On two cores a decode run costs 0.41 to 0.57 s per ns of stimulus and a pattern run 0.66 to 0.83 s
per ns. The co-simulation runs the array, the decoder and about a tenth more in the periphery, so
1.2 to 1.5 s per ns, over 32 cycles of about 7 ns (224 ns).

| Step | 2 cores | 8 cores | Source |
| --- | --- | --- | --- |
| whole `.ci/run` today | 3251 s | 1741 s | measured, 2560f84 |
| co-simulation, three corners | 530 to 690 s (two rounds of 264 to 345 s) | 150 to 350 s, beside the other runs of the spec check | rates above |
| long read at ff_hot, 0.8 and 1.2 V | 243 s (one round) | included in the row above | the plan's 243 s a run |
| faults: a co-simulation fault (three runs in a row) and the keeper fault (two long reads in a row) beside the row swap | 160 to 400 s more | none, they run beside the row swap | `-j 1` a fault, two faults at a time on two cores |
| DRC, LVS and extraction of the macro | 60 s | 20 s | today's checks of five cells |
| pytest of the new blocks | 180 s | 90 s | about two pattern runs |
| projected total | 4420 to 4820 s (74 to 80 min) | 2000 to 2200 s (33 to 37 min) | |

The macro's benches do not fit in 60 minutes on two cores at today's rates. On eight cores they add
five to eight minutes, since the faults there run side by side and the row swap stays the longest.

## Earlier: whole `.ci/run` with the decoder laid out

Clean clones with an empty HOME (`env -i`, `CI=true`), run at the same time on separate cores while
nothing else ran: commit f8ee72f under `taskset -c 2-7` (six cores), and commit cf9c9fc under
`taskset -c 0,1`. The two commits differ only in documents, the crossings page and one pending row
of the project's own. The six-core run ended with rc 0, 422 pytest cases passed and one listed miss
(xfail), `signoff run` gave SIGNOFF OPEN with only pending rows open, and `merbit crosscheck`
passed. The two-core run was stopped during the faults check, 53 minutes after it began, to free its
cores for a clean-clone run of the last commit on all eight cores, so its total is not known. The
last five minutes of the six-core run's faults check shared their cores with that run.

| Phase | 6 cores (f8ee72f) | 2 cores (cf9c9fc) |
| --- | --- | --- |
| virtual environment | 33 s | not recorded |
| `make test` | 1973 s | stopped |
| of which pytest | 236 s | 496 s |
| of which `merbit check`, 220 runs | 21 s | 54 s |
| of which signoff drc, lvs, pex | 12, 5, 5 s | 11, 16, 16 s |
| of which the spec check of `signoff run` | 608 s | 1746 s |
| of which the faults check (six faults) | 1096 s | more than 800 s, stopped |
| total | 2006 s (33.4 min) | more than 3180 s (53 min) |

Commit 0b0cb31, the last before this report (the same decoder, GDS unchanged), then ran on a clean
clone on all eight cores with nothing else running: rc 0, 422 pytest cases passed and one listed
miss, SIGNOFF OPEN with only pending rows open, crosscheck passed. It took 1850 s (30.8 min), of
which pytest 241 s, the spec check 493 s and the faults check 1053 s, the row-swap fault's ten decode
runs two at a time most of it.

`merbit check-decoder` left `make check` (doc/design_review.rst, row 100), and the decoder's rows
are now judged on its extraction. Against the run at 99b9b7e on two cores, the spec check grew from
1284 s to 1746 s: the ten decode runs on the extracted decoder (1408 devices and 1798 capacitors)
take two to three minutes each on a core even with KLU, against 24 to 27 s for the schematic. The
row-swap fault now builds the layout too and runs the ten decode runs again. pytest grew by 83 s,
most of it the tiny decoder search on the larger decoder (146 s in its fixture).

The two-core run no longer fits the 60 minutes: it reached the faults check after 39 minutes, and
after 53 minutes the row-swap fault's ten decode runs were still going. The levers, none applied
yet, are the decode bench's maximum step of 0.1 ns outside the edges, running the row-swap fault at
the corners where its wrong lines show rather than all ten, and a smaller decoder (doc/decoder.md,
Stretch row). The macro's benches will need the same levers.

## Earlier: whole `.ci/run` with the decoder

Two runs of `.ci/run` on clean clones of commit 99b9b7e with an empty HOME (`env -i`, `CI=true`):
one on all 8 cores with nothing else running, one under `taskset -c 0,1` while `make crossings`
ran on cores 2 to 7. Both ended with rc 0, 389 pytest cases passed, `merbit check-decoder` met both
decoder rows, `signoff run` gave SIGNOFF OPEN with only pending rows open, and `merbit crosscheck`
passed.

| Phase | 8 cores | 2 cores |
| --- | --- | --- |
| virtual environment | 36 s | 36 s |
| `make test` | 882 s | 2174 s |
| of which pytest | 183 s | 413 s |
| of which `merbit check`, 220 runs | 14 s | 53 s |
| of which `merbit check-decoder`, 10 runs | 51 s | 132 s |
| of which signoff drc, lvs, pex | 10, 5, 5 s | 12, 14, 14 s |
| of which the spec check of `signoff run` | 364 s | 1284 s |
| of which the faults check (five faults) | 263 s | 283 s |
| total | 918 s (15.3 min) | 2211 s (36.9 min) |

The times of `merbit check-decoder` come from the files it wrote, the others from what pytest,
`merbit check` and signoff's `report.json` print.

Against the two-core run at 84149d4 (1605 s) the decoder added 606 s: 132 s for
`merbit check-decoder`, 159 s in the spec check (ten decode runs of 24 to 27 s each), 249 s in the
faults check and 59 s in pytest. The row-swap fault reruns the decode bench at all ten corners, and
signoff ran those runs with five of them at 50 to 56 s, so the fault costs about 4.5 minutes on two
cores, where the projection below had taken one. The new pytest cases (`test_decode_bench.py`, the
tiny decoder search 43 s and the gate parameters 20 s among them) fit beside the long pattern and
write-array tests.

The projection for what is still to come, taken from the table below with the decoder now
measured, is the co-simulation (6 min), its fault (6 min), the long read (8 min), the macro's drawn
checks (1 min) and their pytest cases (2 min), 23 minutes on top of 36.9, so about 60 of the 60
minutes on two cores. The levers named below are needed before the macro's benches land: a longer
maximum step in quiet phases (the decode bench runs at 0.1 ns, the pattern at 0.2 ns), and the
write_array bench's 1 mV sweep.

## Earlier: whole `.ci/run` on the arrays, and the budget on two cores

Two runs of `.ci/run` on clean clones with an empty HOME (`env -i`, `CI=true`):

- 8 cores: commit c574ce3, nothing else running on the machine;
- 2 cores: commit 84149d4 under `taskset -c 0,1`, while `make size-0v65` ran on cores 2 to 7.
  84149d4 differs from c574ce3 only in pytest printing its ten slowest tests.

Both ended with rc 0, 281 pytest cases passed, `signoff run` gave SIGNOFF OPEN with only the pending
rows open (decoder and macro not built), and `merbit crosscheck` passed. The signoff figures of the
two runs agree (for example `read_delay` 1.718 ns at ss_cold, `array_leakage` 8.413 nA).

| Phase | 8 cores (c574ce3) | 2 cores (84149d4) |
| --- | --- | --- |
| interpreter, apt, tools | 0 s | 0 s |
| virtual environment | 39 s | 31 s |
| `make test` | 611 s | 1574 s |
| of which pytest (`-n` one worker a core) | 213 s | 354 s |
| of which `merbit check`, 220 runs | 13.3 s | 53.0 s |
| of which signoff drc | 9.7 s | 10.1 s |
| of which signoff lvs and pex (one figure each in `report.json`) | 5.1 and 5.2 s | 13.0 and 13.0 s |
| of which the spec check of `signoff run` | 359.1 s | 1125.3 s |
| of which the faults check of `signoff run` (four faults) | 18.3 s | 34.4 s |
| total | 650 s (10.8 min) | 1605 s (26.8 min) |

The times inside `make test` are those that pytest, `merbit check` and signoff's `report.json`
print. signoff runs some of its checks side by side, so they add up to a little more than the
phase. No Debian package was missing, so the apt phase installed nothing.

### Where the two-core time goes

The spec check ran 10 read, 10 write_array, 10 pattern, one leak and one rbl_cap run on the
extracted 16x16, and 390 runs of the cell benches. From the times of each run's deck and log in
`build/signoff/sram8t/spec/` of the two-core run, in seconds of one core:

| Bench | Runs | Core-seconds | One run |
| --- | --- | --- | --- |
| pattern | 10 | 1016 | 96.2 to 110.5 s (ss_cold 103.2 s) |
| write_array | 10 | 880 | 81.6 to 94.1 s |
| read | 10 | 149 | 14.4 to 16.0 s |
| rbl_cap, leak | 2 | 35 | 21.4 and 13.3 s |
| hold, write, disturb | 390 | 145 | about 0.4 s |
| all | 422 | 2225 | |

2225 core-seconds on two cores is 1112 s, against the 1125 s the check took, so the check keeps
both cores busy. The pattern and write_array benches are 85 % of it. The 8-core run took 2458
core-seconds for the same runs (pattern 109.6 to 124.2 s a run), 8 % more a run than on two
cores, and 359 s.

pytest's slowest tests in the two-core run (`--durations=10`):

| Test | Time |
| --- | --- |
| `test_size.py`, the tiny search (module fixture) | 157.2 s |
| `test_pattern.py`, clean run on the schematic 16x16 | 84.3 s |
| `test_pattern.py`, one bit written wrong | 84.1 s |
| `test_write_array.py`, T1 of r0c0 weakened | 77.3 s |
| `test_write_array.py`, T2 of r15c15 weakened | 75.5 s |
| `test_read_bench.py`, module fixture and four runs | 23.8 s and 12.4 to 12.8 s |

The write-array test of the bench's choice is two sweeps of about 76 s, not one of 160 s. Each
sweeps the write bit lines of the schematic 16x16 from VDD to -0.3 V in 1 mV steps, as the bench
does. `--dist loadscope` keeps a module's tests on one worker, so its two runs follow each other,
while the other worker takes the pattern module; on two cores the four long simulations and the
search fill the two workers about evenly, and pytest took 354 s of wall time for 281 cases.

### Budget on two cores

Projections for the blocks to come, each from a measured run of a comparable deck:

- The decode bench with a lumped load: `tests/cases/budget_decode_proxy.sp`, a stand-in typed by
  `tests/cases/budget_decode_proxy.py` with 344 devices (an AND decoder and two drivers a row),
  each of the 32 lines on a four-segment RC ladder with the extracted WWL's 38.4 fF and coupling
  to its pair, and the decode bench's 340 ns of stimulus with a 0.2 ns maximum step. One run at
  ss_cold, alone on core 0, took 21.3 s. The real bench is taken at twice that.
- The decode bench with the extracted 16x16 as load: the pattern run at ss_cold took 103.2 s for
  160 ns, 0.645 s a nanosecond, so 340 ns cost about 220 s and ten corners about 18 min on two
  cores. This is why the decode bench takes a lumped load, shown within 5 % of the array once
  outside CI.
- The co-simulation: the pattern's 32 cycles through the decoder, drivers and periphery, about 20 %
  more devices than the extracted 16x16, on a cycle of about 7 ns (224 ns): 0.645 s/ns x 1.2 x
  224 ns, about 175 s a corner; three corners on two cores are two rounds, about 6 min.
- The long read at ff_hot, 0.8 and 1.2 V, and again under the keeper fault: 243 s a run on the
  schematic 16x16 with a 0.2 ns step (the plan's time budget), four runs on two cores, 8 min.
- The faults of the decoder and the macro: a copy re-runs only the item a fault names, so a decoder
  fault costs one decode item (about 1 min with the lumped load) and a macro fault one cosim item
  (about 6 min).
- DRC, LVS and extraction of the decoder and the macro: the four cells of today take 23 s on two
  cores, and the macro is about 1.2 times the 16x16; taken as 1 min.

| Step | 2 cores | Source |
| --- | --- | --- |
| whole `.ci/run` today | 26.8 min | measured, 84149d4 |
| decode bench, ten corners, lumped load | 4 min | proxy 21.3 s a run, taken twice |
| decode fault | 1 min | as above |
| co-simulation, three corners | 6 min | pattern run, 0.645 s/ns |
| macro fault | 6 min | as above |
| long read, four runs | 8 min | plan's figure of 243 s a run |
| DRC, LVS, extraction of decoder and macro | 1 min | today's checks |
| pytest of the new blocks (one schematic run each of decode, cosim) | 3 min | about one pattern test a block |
| projected total | about 55 min | |
| left of 60 min | about 5 min | |

The projection leaves little room on two cores. The levers, in order, are the ones the plan names:
a longer maximum step in the quiet phases of the co-simulation and the long read (a held read, a
settled precharge), then the write_array bench's 1 mV sweep step over its whole range, which is
880 of the 2225 core-seconds of today's spec check. No corner is dropped. On 8 cores the same
projection is about 20 min.

## Earlier runs

### The bitcell through sign-off

All figures on this page but the last section come from two runs of `.ci/run` on clean clones of
commit 13e2bc6, each with
an empty HOME and nothing else running on the 8-core machine: one on all 8 cores, one under
`taskset -c 0,1`. Both ended with rc 0, 34 pytest cases passed, and `signoff run
signoff/sram8t.toml` gave SIGNOFF OPEN. The clones have no `../shared`, so the lock check was not
applicable there; `signoff run signoff/sram8t.toml --only lock` in the project's own checkout at
13e2bc6 passed it.

### Verdict and figures (8-core run)

| Item | Figure | Limit | Where |
| --- | --- | --- | --- |
| drc, lvs, pex of `sram8t_cell` and `sram8t_array_2x2` | pass | | |
| `hold_snm` | 303.66 mV | at least 120 mV | ff_hot |
| `write_margin` | 172.48 mV | at least 120 mV | sf_cold |
| `hold_snm_mu_sigma` | 0.0193 | at most 0.25 | ss_cold, 40 samples |
| `write_margin_mu_sigma` | 0.0875 | at most 0.25 | ss_cold, 40 samples |
| `cell_area` | 10.5896 um2 | at most 12 um2 | bounding box of `sram8t_cell` |
| stretch `cell_area_small` | 10.5896 um2, missed | at most 8 um2 | |
| stretch `hold_snm_mu_sigma_0v65` | 0.0248, met | at most 0.25 | ss_cold at 0.65 V |
| stretch `write_margin_mu_sigma_0v65` | 0.1313, met | at most 0.25 | ss_cold at 0.65 V |
| fault `write_access_shrunk` | caught, write margin -69.39 mV | | sf_hot |

The rows `read_delay`, `array_pattern`, `decoder_wrong_lines`, `decoder_delay` and `macro_pattern`
failed because their benches do not exist yet; each stands in `signoff/pending`. The benches
`rbl_leak` and `disturb` are listed in `signoff/sram8t.toml` but no row uses them, so `signoff run`
does not run them; `doc/macro.md` gives their figures from `signoff sim`.

### Wall time of each check

Seconds as `report.json` records them.

| Check | 8 cores | `taskset -c 0,1` |
| --- | --- | --- |
| drc | 6.2 | 7.5 |
| lvs | 0.5 | 0.5 |
| pex | 0.5 | 0.5 |
| spec | 17.3 | 60.3 |
| faults | 2.3 | 3.2 |

The spec check ran 340 ngspice runs: each of the two benches at the ten corners, with 40 samples at
ss_cold and at ss_hot, and with 40 samples at ss_cold and ss_hot at 0.65 V for the stretch rows.

### Wall time of one bench run on the extracted cell

Each run's saved command (`build/signoff/sram8t/spec/BENCH/RUN/run.log.cmd`) was run again three
times by hand in the 8-core clone, one at a time:

| Bench | ss_cold | ss_cold, mismatch sample 1 |
| --- | --- | --- |
| hold | 0.150, 0.165, 0.157 s | 0.158, 0.157, 0.167 s |
| write | 0.161, 0.164, 0.155 s | 0.164, 0.165, 0.160 s |

So one run takes about 0.16 s, most of it reading the models, and 340 runs take 54 s of one core;
the spec check's 17.3 s on 8 cores and 60.3 s on 2 cores agree with that.

### Whole `.ci/run`

| Phase | 8 cores | `taskset -c 0,1` |
| --- | --- | --- |
| interpreter, apt, tools | 0 s | 0 s |
| virtual environment | 29 s | 31 s |
| `make test` (cells, layouts, pytest, `signoff run`) | 24 s | 69 s |
| total | 53 s | 100 s |

No Debian package was missing on this machine, so the apt phase installed nothing; on a machine
that lacks some of them it also takes the time of `apt-get update` and the install. These
measurements replace the plan's estimates of the time budget for this block; the arrays, decoder
and macro will add their own.

### Whole `.ci/run` with merbit check

CI now also runs `merbit check` (180 ngspice runs of Merbit's own decks) and `merbit crosscheck`.
These figures come from two runs of `.ci/run` on clean clones of commit 55f0fd9, each with an empty
HOME and nothing else running, one on all 8 cores and one under `taskset -c 0,1`. Both ended with
rc 0, 117 pytest cases passed, `signoff run` gave SIGNOFF OPEN and the crosscheck passed.

| Phase | 8 cores | `taskset -c 0,1` |
| --- | --- | --- |
| virtual environment | 31 s | 31 s |
| `make test` | 53 s | 143 s |
| of which `merbit check` | 10.4 s | 41.9 s |
| of which the spec check of `signoff run` | 16.4 s | 70.8 s |
| of which the faults check of `signoff run` | 8.3 s | 9.6 s |
| total | 84 s | 174 s |

### Whole `.ci/run` with merbit size's tests and the disturb rows

CI now also runs the tests of the ratios, the search and a tiny `merbit size` (population 4, two
generations, two corners, 8 samples), Merbit's check of the disturb rows (220 runs in all) and
signoff's disturb rows (ten corners and 40 samples at fs_hot). These figures come from two runs of
`.ci/run` on clean clones of commit c51a283, each with an empty HOME and nothing else running, one
on all 8 cores and one under `taskset -c 0,1`. Both ended with rc 0, 166 pytest cases passed,
`signoff run` gave SIGNOFF OPEN and the crosscheck passed.

| Phase | 8 cores | `taskset -c 0,1` |
| --- | --- | --- |
| virtual environment | 43 s | 35 s |
| `make test` | 186 s | 342 s |
| of which pytest | 123 s | 173 s |
| of which `merbit check` | 20.8 s | 65.5 s |
| of which the spec check of `signoff run` | 26 s | 88 s |
| of which the faults check of `signoff run` | 10 s | 9 s |
| total | 229 s | 377 s |

`make size` itself is not part of CI. Its run times are in `doc/sizing.md`.
