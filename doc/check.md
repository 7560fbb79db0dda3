# Merbit check

`merbit check` judges one sizing the way `signoff run` will, but on the schematic and fast enough
to be called for every candidate of the sizing search. It reads the corners and rows of
`signoff/sram8t.toml` (the specification's limits file and the project's own disturb rows), types the cell from `design/sram8t.toml` exactly as
`cells/make_cells.py` does, simulates it with Merbit's own decks, and prints for every row the
worst corner with its value and the worst mismatch sample with its seed. A mean is never a row's
figure.

```
make check
.venv/bin/python -m merbit check design/sram8t.toml --rows write_margin --samples 8 --jobs 2
```

`--json FILE` writes every figure of every run. The exit status is 0 when every binding row holds,
1 when one fails or when no binding row was judged at all (`--rows` naming stretch rows only), and
2 when a run or an input is wrong (a deck that ngspice rejects, a figure that is not printed, a
garbled limits file, a `stretch` that is not `true` or `false`). Stretch rows are printed as met
or missed, the summary line names those missed, and they never change the status. A row with both
a minimum and a maximum holds only where every value lies within both, and its figure is the value
farthest outside either.

## Results for the committed sizes

From the `make check` step of the clean-clone `.ci/run` of 84149d4 under `taskset -c 0,1`
(220 ngspice runs in 53 s, while `make size-0v65` ran on cores 2 to 7):

| Row | Figure | Limit | Worst corner | Worst sample |
| --- | --- | --- | --- | --- |
| `hold_snm` | 304.0 mV | at least 120 mV | ff_hot | 309.6 mV (seed 4, ss_hot) |
| `write_margin` | 151.5 mV | at least 120 mV | sf_cold | 151.5 mV (seed 25, ss_cold) |
| `hold_snm_mu_sigma` | 0.02395 | at most 0.25 | ss_cold | 309.6 mV (seed 4, ss_hot) |
| `write_margin_mu_sigma` | 0.09488 | at most 0.25 | ss_cold | 151.5 mV (seed 25, ss_cold) |
| `read_delay` | 1.517 ns | at most 2 ns | ss_cold | no mismatch samples drawn |
| `cell_area` | 10.49 um2 | at most 12 um2 | generated cell | |
| stretch `cell_area_small` | 10.49 um2, missed | at most 8 um2 | generated cell | |
| stretch `hold_snm_mu_sigma_0v65` | 0.02993, met | at most 0.25 | ss_cold at 0.65 V | 241.7 mV (seed 4, ss_hot) |
| stretch `write_margin_mu_sigma_0v65` | 0.1461, met | at most 0.25 | ss_cold at 0.65 V | 90.51 mV (seed 25, ss_cold) |
| own `disturb_snm` | 112.5 mV | at least 20 mV | fs_hot | 79.46 mV (seed 12, fs_hot) |
| own `disturb_snm_samples` | 79.46 mV | at least 20 mV in every sample | fs_hot | 79.46 mV (seed 12) |

The worst write sample and the worst corner agree within 0.02 mV by chance: seed 25 at ss_cold
gives 151.52 mV, and sf_cold without mismatch 151.54 mV.

The worst sample of a corner row comes from the mismatch runs at ss, because those are the only
samples drawn. Rows that need a block Merbit has no deck for (`array_pattern`, the decoder rows,
`macro_pattern`, `array_leakage`) are left to signoff's benches and listed as such under the
table.

## Decks

Both decks are jinja2 templates in `merbit/decks/`, written apart from the benches in
`tests/cases/` so that each can check the other.

| Deck | Figures | How |
| --- | --- | --- |
| `stability.sp.j2` | hold SNM, both lobes; disturb SNM, both lobes; write margin, both sides | Each storage node has its own source behind a resistor switched between 1 mOhm and 1e14 Ohm, so both butterfly curves come from the same cell and mismatch sample (400 points each). WWL is then raised for the disturb butterfly, with both write bit lines at VDD, and WBL is swept from VDD to -0.3 V in 1 mV steps to write 0, and after `alterparam` and `reset`, which keep the mismatch sample, WBLB is swept to write 1. |
| `read.sp.j2` | read delay | The read cell holds Q = 1 and 17 more cells on the same RBL hold Q = 0, as a core bit line of the arrays carries 18 cells. RBL starts at VDD and floats, RWL rises with a 50 ps edge, and the delay runs from RWL at VDD/2 to RBL at VDD/2. The RBL load that the layout adds is lumped at 0.926 fF a cell, from the `rbl_cap` bench on the extracted 16x16 against its schematic (`doc/arrays.md`). |

The SNM is the side of the largest square in the smaller lobe, found on axes turned by 45
degrees. The write margin is the bit-line voltage at which the falling storage node crosses VDD/2,
and the worse of the two sides. A cell that never flips gives VDD/2 minus the node at the end of
the sweep, a negative margin, and is a failing figure, not an error. Because the cell flips within
one step, the write margin comes in steps of about 1 mV, which shows in the histograms of
`doc/mc1000.md`.

The read transient takes a 5 ps step to 5 ns. A 2 ps step to 10 ns gave the same delay within
0.2 ps at ss_cold and ff_hot and took four times as long (8.5 s against 2 s a run).

## Runs and seeds

Every run is a fresh ngspice process in its own folder under `build/sim/`, named by deck, corner
and seed (`stability_ss_cold_seed7`), with the kit's `.spiceinit` copied beside the deck, PDK set
to `ihp-sg13g2` and one thread. A mismatch sample uses the kit's `mos_<process>_mismatch` library
with `.option seed=N`, and sample k of base seed B uses seed B + k, so the default base of 1 gives
seeds 1 to 40, the same numbers signoff uses. Note that the same seed gives the same device offsets
at every corner, so the samples at ss_cold and ss_hot are correlated, and seed 4 is the worst hold
sample at all four ss corners.

A run raises an error naming deck, corner and seed when ngspice exits with an error status, prints
an error, a singular matrix or a timestep too small, stops before the end of its control block,
or leaves a raw file missing, truncated or holding values that are not finite.

## Estimator

For a sigma/mean row, every corner gives sigma/mean of its samples and the greatest is the row's
figure. The estimator also reports mu/sigma and its lower 90 % confidence bound. The statistic
sqrt(n) mean / s follows a noncentral t distribution with n - 1 degrees of freedom and
noncentrality sqrt(n) mu / sigma, and the bound is the noncentrality at which the observed value
sits at the 90 % point, divided by sqrt(n). For the 40 samples of write margin at ss_cold,
mu/sigma is 10.54 and its bound 8.95 in the run of the table above, both well above the target
of 4. For large runs the
estimator also gives the empirical 0.1 % quantile of the bad tail next to the Gaussian fit's.

`make mc1000` runs 1000 samples at ss_cold and ss_hot. Its report, `doc/mc1000.md`, gives the
figures of each corner and the histograms. At ss_cold (run at commit 2ab27be, on the present sizes)
the hold SNM has sigma/mean 0.0212 and the write margin 0.1027. The empirical 0.1 % quantiles lie
within 3.7 mV of the Gaussian fit's: for the hold SNM they are lower (322.7 against 326.4 mV at
ss_cold), a tail a little heavier than Gaussian, and for the write margin higher (130.5 against
128.3 mV), a lighter one. Mean minus 4 sigma of the write margin at ss_cold is 110.7 mV and the
least of the 1000 samples 124.5 mV (seed 634), both far above 0 mV, where a cell no longer writes;
the 120 mV of `write_margin` is a corner row and is not asked of the tail.

## Agreement with signoff

Each kind of figure Merbit reports is compared with a second simulation or a hand calculation.

| Figure | Compared with | Result | Where |
| --- | --- | --- | --- |
| hold SNM, write margin and disturb SNM at every corner | `signoff run` on the extracted cell, `build/signoff/sram8t/spec/values.csv` of the two-core `.ci/run` of 84149d4 | worst corners 303.99 against 303.98 mV (hold, ff_hot), 151.54 against 151.59 mV (write, sf_cold) and 112.47 against 112.47 mV (disturb, fs_hot); every corner within 0.85 mV | this page |
| SNM lobes, disturb lobes and write sides | the benches `tests/cases/hold.sp`, `disturb.sp` and `write.sp` on lopsided cells (T4 at 0.4 um, T1 at 0.3 um) at ss_cold | within 2 mV for each lobe and side, where the two lobes or sides differ by more than 20 mV | `tests/test_check_benches.py` |
| read delay | C dV / I, with the stack current and one cell's RBL load from `tests/cases/read_hand.sp` at ss_cold | 1.517 ns against 1.475 ns, accepted within 15 % | `tests/test_read_estimate.py` |
| read delay | the read bench `tests/cases/read.sp` on the extracted 16x16 at ss_cold, in `build/signoff/sram8t/spec/values.csv` | 1.517 ns against 1.718 ns (ratio 0.883), accepted from 0.80 to 1.05 because Merbit's column has no precharge device, read buffer or precharge kick (`doc/arrays.md`, Read delay) | `make crosscheck` in `make test` |
| sigma/mean of 40 samples | signoff's sigma/mean of the same rows | ratio 0.948 to 1.199 in the two-core `.ci/run` of 84149d4 (0.92 to 1.27 on the hand sizing), accepted between 0.614 and 1.628 | `make crosscheck` in `make test` |
| mu/sigma bound, tail quantile | hand calculations on small data sets, and the bound's 90 % point checked on 400,000 noncentral t values drawn from normal and chi-square numbers | bound 2.199 for the values 10, 12, 14, 16 and 18, within 0.002 | `tests/test_estimate.py` |

The sigma/mean comparison cannot be tight, because the two runs draw their samples apart: signoff
on the extracted netlist, whose devices come in another order, and Merbit on the schematic. The
means agree within 4.1 % (write margin at ss_cold, 184.6 against 192.5 mV, in the two-core
`.ci/run` of 84149d4). The ratio of two sample sigmas of n1 and n2 samples from one distribution
is the square root of an F(n1 - 1, n2 - 1) variate, and `merbit crosscheck` accepts its two-sided
99.7 % range, 1/1.63 to 1.63 for 40 and 40 samples. A factor of 2 in the spread falls outside, and a
run without the mismatch library, whose sigma is zero, fails as unreadable. Both spreads must come
from the row's own sample count, since fewer samples widen the range. Every line taken from signoff's
values.csv must be on the layout netlist, and a row given twice at one corner is refused rather than
read twice. A swapped lobe or side
is caught by the lopsided cells above, not here. On the hand sizing the hold ratios were 1.23 to 1.27, from one draw of
40 seeds seen at four correlated corners, and on the present sizes they are 1.11 to 1.20 (two-core
`.ci/run` of 84149d4). The 1000-sample run at 2ab27be puts the hold sigma at ss_cold at 7.39 mV,
against Merbit's 8.33 mV and signoff's 7.36 mV of 40 samples, so Merbit's draw of 40 seeds happens to
sit high.

## Run time

From `make perf` at commit d56cee9 on the 8-core machine with nothing else running, then the
same command under `taskset -c 0,1`, on the hand sizing and the stability deck before it drew the
disturb butterfly. Both kinds of run use the same rendered stability deck at ss_cold. The time per
sample is taken one run at a time, the two kinds in turns, over 20 samples each, and includes for
`merbit.run` the folder set-up, reading the raw files and computing the figures.

| | 8 cores | `taskset -c 0,1` |
| --- | --- | --- |
| `merbit.run`, seconds per sample | 0.384 | 0.398 |
| bare `ngspice -b`, seconds per sample | 0.373 | 0.398 |
| ratio | 1.03 | 1.00 |
| `merbit.run`, samples per minute (160 samples, every core busy) | 1171 | 308 |
| bare `ngspice -b`, samples per minute | 1228 | 321 |

At commit 863c141, with the disturb butterfly in the deck and the present sizes, `merbit perf
--deck stability` and `--deck read` ran under `taskset -c 2-7` while another run used cores 0 and 1.
The stability deck takes 0.426 s through `merbit.run` against 0.420 s bare (ratio 1.01), and the
read deck, to 5 ns, 1.656 s against 1.651 s (ratio 1.00). So `merbit.run` costs 3 % or less over
ngspice itself, against a goal of 1.3. Most of a run is ngspice reading the kit's models.
