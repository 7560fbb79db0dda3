# Run report: the bitcell through sign-off

All figures on this page but the last section come from two runs of `.ci/run` on clean clones of
commit 13e2bc6, each with
an empty HOME and nothing else running on the 8-core machine: one on all 8 cores, one under
`taskset -c 0,1`. Both ended with rc 0, 34 pytest cases passed, and `signoff run
signoff/sram8t.toml` gave SIGNOFF OPEN. The clones have no `../shared`, so the lock check was not
applicable there; `signoff run signoff/sram8t.toml --only lock` in the project's own checkout at
13e2bc6 passed it.

## Verdict and figures (8-core run)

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

## Wall time of each check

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

## Wall time of one bench run on the extracted cell

Each run's saved command (`build/signoff/sram8t/spec/BENCH/RUN/run.log.cmd`) was run again three
times by hand in the 8-core clone, one at a time:

| Bench | ss_cold | ss_cold, mismatch sample 1 |
| --- | --- | --- |
| hold | 0.150, 0.165, 0.157 s | 0.158, 0.157, 0.167 s |
| write | 0.161, 0.164, 0.155 s | 0.164, 0.165, 0.160 s |

So one run takes about 0.16 s, most of it reading the models, and 340 runs take 54 s of one core;
the spec check's 17.3 s on 8 cores and 60.3 s on 2 cores agree with that.

## Whole `.ci/run`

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

## Whole `.ci/run` with merbit check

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

## Whole `.ci/run` with merbit size's tests and the disturb rows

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
