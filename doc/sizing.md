# Bitcell sizing

The 8T cell is sized for the 0.8 V corners of `signoff/sram8t.limits.toml` by `make size`, which
runs `merbit size --vdd-min 0.8 --mu-sigma 4` and writes `design/sram8t.toml`. Hold is easy,
because the read port keeps the storage nodes off the read bit line, so the write margin against
the cell area sets the sizes. The committed sizes come from the run at commit 26c036c, whose report
is `doc/sizing_report.md`.

| Device | Role | W (um) | L (um) |
| --- | --- | --- | --- |
| T1, T2 | write access | 0.30 | 0.14 |
| T3, T5 | pull-up | 0.155 | 0.13 |
| T4, T6 | pull-down | 0.30 | 0.13 |
| T7, T8 | read stack | 0.30 | 0.13 |

The cell is 10.49 um2. The hand sizing that came before it (T1/T2 at 0.30/0.16 um, every other
device at 0.15 or 0.30 um and 0.13 um long) drew 10.59 um2 and had 172.5 mV of write margin at
sf_cold. The search trades 21 mV of that margin for a 20 nm shorter access device, which saves the
0.1 um2. The hand calculation below is the one `merbit.ratios` does in code, and it still explains
why the access devices are longer than the minimum.

Five feasible candidates of the run drew the least area, 10.4904 um2, and the pick among them is the
one with the greatest least slack over the rows, each row's worst figure over the row's own limit
(`doc/sizing_report.md`, Pick among equal areas). Its least slack is the read delay, 1.517 ns against
2 ns, and its write margin is 151.5 mV at sf_cold on the schematic. The runner-up reads 2 % faster
(1.482 ns) with 146.5 mV. A rule that looked at the delay alone would have taken the runner-up, as a
run at 90c6747 did.

The pull-ups are narrower than the 0.30 um contact pad, so they are drawn with a dog-bone active
area, and their width costs no area up to the pad. At these sizes a wider pull-up also writes
better, because T5 raises the trip point of the inverter that must flip, and that gains more than T3
takes by fighting T1. The write margin at sf_cold is 145.5 mV at 0.150 um, 151.5 mV at 0.155 um and
165.9 mV at 0.185 um, the last from the earlier sizes of the run at ed4dd23. This run never visited
0.185 um, and the pick can only choose among the candidates the search simulated. The search's two
objectives, area and read delay, reward no margin, so it does not move along a direction that is
free in both (case 70 of `doc/design_review.rst`).

## Writability at the worst corner

Writing a 0 into a cell that holds Q = 1 is a fight between T1, which pulls Q towards WBL, and T3,
which holds Q at VDD. The worst case is sf at -40 C, where the NMOS pass device is slow and the PMOS
pull-up is fast. The bound is the usual one. With WBL at a voltage Vw, T1 must sink the
whole current of T3 (fully on, QB at 0 V) while Q sits at the switching threshold V_M of the far
inverter T5/T6:

    I_T1(VG = VDD, VS = Vw, VD = V_M)  >=  I_T3(VSG = VDD, VSD = VDD - V_M)

The pull-up ratio in current terms is PR = I_T3 / I_T1 with WBL at 0 V. The cell can be written
with WBL at 0 V only for PR < 1, and the largest Vw that still meets the bound is the bound's
estimate of the margin.

The currents come from single simulated devices at the corner, not from W/L. On this kit the NMOS
drive rises with length up to about 0.3 um (the devices of the deck below made 1 um wide, with
|VGS| = 0.8 V and |VDS| = 0.4 V at sf, -40 C, give 56 uA at L = 0.13 um and 85 uA at 0.3 um), while
the PMOS drive falls (50 uA to 28 uA). A longer T1 is therefore both stronger and better matched, and costs length instead of
height. The deck below prints V_M, both currents and the bound. It runs with the kit's `.spiceinit`
beside it and PDK=ihp-sg13g2 (`ngspice -b bound.sp`).

```
* writability bound from single devices at sf, -40 C
.lib cornerMOSlv.lib mos_sf
.temp -40
.param lpass=0.13
vdd vdd 0 0.8
vin in 0 0.4
xp5 out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xn6 out in 0 0 sg13_lv_nmos w=0.30u l=0.13u
vq q 0 0.433
vwbl wbl 0 0
vt1 q d1 0
xt1 d1 vdd wbl 0 sg13_lv_nmos w=0.30u l={lpass*1u}
vt3 q d3 0
xt3 d3 0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.control
set num_threads=1
dc vin 0 0.8 0.001
meas dc vm find v(in) when v(out)=v(in)
foreach length 0.13 0.15 0.16 0.18 0.2 0.3
  alterparam lpass=$length
  reset
  op
  let it3 = -i(vt3)
  let it1 = i(vt1)
  echo "L = $length T1 $&it1 T3 $&it3"
  set pullup = $&it3
  dc vwbl -0.1 0.4 0.001
  let it1w = i(vt1)
  meas dc bound find v(wbl) when it1w=$pullup
end
.endc
.end
```

It gives V_M = 433 mV and I_T3 = 13.22 uA (T3 at 0.15/0.13 um). The last column is the write margin
of the schematic cell at sf, -40 C, from `tests/cases/write.sp` run by plain ngspice on a cell typed
by `cells/make_cells.py` with the T1/T2 length of that line, as `tests/test_write_bench.py` runs it.

| T1/T2 (um) | I_T1 at WBL = 0 V (uA) | PR | Bound on Vw (mV) | Simulated margin (mV) |
| --- | --- | --- | --- | --- |
| 0.30/0.13 | 15.11 | 0.87 | 15 | 131 |
| 0.30/0.15 | 17.66 | 0.75 | 34 | 159 |
| 0.30/0.16 | 18.80 | 0.70 | 42 | 172 |
| 0.30/0.18 | 20.59 | 0.64 | 56 | 194 |
| 0.30/0.20 | 21.81 | 0.61 | 66 | 212 |

The bound is conservative by about 115 to 145 mV. It holds QB at 0 V, but T2 lifts QB as soon as
WWL is high, which weakens T3. In the simulation of the starting cell QB is at 0.13 V at the flip,
and the cell flips while Q is still near 0.70 V. The bound therefore tells which device to change and in which direction, and the figure
comes from the simulation. The hand sizing asked for 150 mV at every corner on the schematic and
chose 0.16 um (PR = 0.70, bound 42 mV, 172 mV simulated). The search asks for 140 mV, the row's
120 mV and a guard band of 20 mV for extraction, and settled on 0.14 um with 166.5 mV at sf_cold. A
wider T1 of 0.40/0.13 um gives about the same current (20 uA) but adds 0.1 um to the cell height. A
longer pull-up also helps (T3/T5 at 0.15/0.20 um gives 162 mV), but it is weaker per nanometre than
a longer T1.

## Start point

`merbit.ratios` turns the bound into a first sizing for the search. It simulates single devices at
every corner of the specification, one ngspice run per corner with all candidates on their own nets,
and keeps T3/T5 at 0.15/0.13 um. For T1/T2 it takes the smallest cell among 480 candidates (0.15 to
0.60 um wide in 0.05 um steps, 0.13 to 0.60 um long in 0.01 um steps) whose bound is at least 20 mV
at every corner. T4/T6 take the same width at 0.13 um, a cell ratio of about one. For T7/T8 it
estimates the read delay C dV / I on an 18-cell RBL. C is 18 times the T8 drain load of an idle cell
(simulated) plus the RBL load per cell that the layout adds, 0.926 fF from the extracted 16x16, and
1 / I is the mean of 1 / I of the T8-T7 stack as RBL falls from VDD to VDD/2. Of
the widths whose estimate stays within 2.0 / 1.1 = 1.82 ns at every corner it takes the one that
gives the smallest cell, and the narrowest of those.

At the ten corners (the first lines of the run at 26c036c) it gives T1/T2 at 0.30/0.14 um, T4/T6
and T7/T8 at 0.30/0.13 um and a cell of 10.49 um2. The worst bound is 24.4 mV at sf_cold (PR 0.81)
and the worst read estimate 1.47 ns at ss_cold. The 20 mV asked of the bound is much less than the
140 mV asked of the simulated margin, because the bound is conservative by 115 to 145 mV. The start
point turned out to be the smallest cell of the whole search, and the pick differs from it only in
its pull-ups.

Two results of the kit shaped this rule. The stack current is not monotonic in width: at ss_cold it
is 5.28 uA at W = 0.15 um, 4.51 uA at 0.20 um and 5.93 uA at 0.30 um, so the narrowest T7/T8 reads
about as fast as 0.30 um. The cell area is not monotonic in width either, because a device narrower
than the 0.30 um contact pad needs a dog-bone active area and widens the cell by 0.06 um. An earlier
rule took the narrowest fast width (0.15 um), which gave a cell of 10.64 um2, and five generations
of a search found nothing smaller, because the area stays flat in the read width up to 0.30 um and
the step is too far for the mutation to see (case 25 of `doc/design_review.rst`).

## Search

`merbit.search` is a pymoo NSGA-II problem over seven variables, each a count of 5 nm steps: T1/T2
width and length, T3/T5 width and length, T4/T6 width (at 0.13 um), and one width and one length for
both T7 and T8, which stay equal. Lengths run from 0.13 to 1.0 um and widths from 0.15 to 0.60 um.
The first population holds the ratio start point, 7 neighbours within 4 grid steps (20 nm) of it
and 8 draws over the whole range, all from the search's own seed.

Every candidate is simulated in two stages.

| Stage | Runs | Constraint (guard band included) |
| --- | --- | --- |
| 1 | the stability deck (hold butterfly, disturb butterfly, both write sweeps) and the read deck (18-cell column), each at the ten corners | hold SNM and write margin at least 140 mV, disturb SNM at least 40 mV, read delay at most 1.82 ns, at every corner |
| 2 | the stability deck with 40 mismatch samples (seeds 1 to 40) at ss_cold, ss_hot, fs_hot and each margin's own worst corner from stage 1 | lower 90 % bound of mu/sigma at least 4 for each margin at its corners, least disturb sample at least 40 mV |

With `--vdd-min` below the corners' 0.8 V, stage 2 runs at that supply, at the worst corners that
stage 1 found at 0.8 V, which need not be the worst at the lower supply. Stage 2 runs only for a
candidate that meets all of stage 1, because a cell that misses a row at a
nominal corner has already failed that row. A candidate that never reached stage 2 counts as missing each stage-2
constraint by one unit, so it can never be feasible. A cell that cannot be written
gives a negative margin and is infeasible, not an error, and so is a cell the layout generator
cannot draw or one whose run ngspice cannot finish (the report lists those runs).

The two objectives are the cell area, from the bounding box that `layout/bitcell.py` draws for the
candidate (the figure that the `cell_area` row reads), and the read delay at ss. The budget is a
population of 16 over 10 generations. We pick among the feasible candidates of least area, by the
greatest least slack and then the faster read. Every feasible point already meets the read-delay row
with its guard band at every corner, so a faster point costs area that no row asks for. The front
holds only the fastest of the candidates of least area, so the pick need not lie on it. The fronts in `doc/sizing_front.png` and
`doc/sizing_front_0v65.png` come from the runs at 26c036c and 84149d4 that wrote the reports, and
each carries its run's command and commit in its title. The second was drawn again from its run's
JSON by `merbit front`, so that its long title wraps instead of running off the figure.

## Disturb margin

At the end of every write the write drivers release both bit lines to VDD while WWL is still high,
so for a moment the cell is a 6T cell being read, with T1/T2 pulling the low node up against T4/T6
(`doc/macro.md`). `tests/cases/disturb.sp` measures the butterfly in that state, and Merbit's
stability deck draws the same two curves. The specification has no row for it, so we hold it with
two rows of our own in `signoff/sram8t.toml`.

| Row | Limit | Where |
| --- | --- | --- |
| `disturb_snm` | at least 20 mV | every corner |
| `disturb_snm_samples` | at least 20 mV | every one of 40 mismatch samples at fs_hot |

Zero is the physical edge of the state: below it the cell flips. We ask 20 mV for two reasons. The
state lasts only from the release of the bit lines to the fall of WWL, and the write drivers will
keep driving D until WWL is low, so the static margin is the second line of defence, not the first.
And the 40 samples must speak for the tail. The sigma of the disturb SNM at fs_hot is about 8.3 mV
on the extracted cell (`doc/macro.md`), and the least of 40 samples lies about 2.2 sigma below the
mean, so a least sample of 20 mV puts the mean near 38 mV and mean - 4 sigma near 5 mV. A cell at
4 sigma then still keeps its data, which is the same target as the mu/sigma rows of hold and write.
fs_hot is the worst corner of this margin. Access devices and pull-downs are both NMOS and equally
fast there, but the slow pull-ups lower the trip point of each inverter, so the bump that T1/T2
raise on the low node comes closest to it, and at 125 C the devices are weakest. The search holds it with the 20 mV guard band for extraction, so it asks 40 mV
at every corner and in every stage-2 sample.

## Figures after extraction

`signoff run` in the clean-clone `.ci/run` of c574ce3 on 8 cores, on the extracted cell. DRC, LVS
and extraction of the cell, the 2x2 tile and both arrays passed, and every fault was caught.

| Row | Figure | Limit | Where |
| --- | --- | --- | --- |
| `hold_snm` | 303.98 mV | at least 120 mV | ff_hot |
| `write_margin` | 151.59 mV | at least 120 mV | sf_cold |
| `hold_snm_mu_sigma` | 0.0211 | at most 0.25 | ss_cold, 40 samples |
| `write_margin_mu_sigma` | 0.0967 | at most 0.25 | ss_cold, 40 samples |
| `cell_area` | 10.4904 um2 | at most 12 um2 | bounding box |
| own `disturb_snm` | 112.47 mV | at least 20 mV | fs_hot |
| own `disturb_snm_samples` | 77.10 mV | at least 20 mV | fs_hot, sample 32 of 40 |
| stretch `hold_snm_mu_sigma_0v65` | 0.0270, met | at most 0.25 | ss_cold at 0.65 V |
| stretch `write_margin_mu_sigma_0v65` | 0.1476, met | at most 0.25 | ss_cold at 0.65 V |

The worst corners lie within 0.1 mV of the schematic figures of `merbit check` in the same run
(304.0, 151.5 and 112.5 mV), so the 20 mV guard band was far more than extraction took.

## Stretch rows at 0.65 V

The committed sizes hold both stretch rows at 0.65 V, with sigma/mean 0.1476 for the write margin
at ss_cold after extraction (table above). They do not meet every constraint of the search with its
mismatch stage at 0.65 V: `merbit judge design/sram8t.toml --vdd-min 0.65 --mu-sigma 4` at commit
84149d4 gives a lower 90 % bound of mu/sigma of 3.48 for the write margin at sf_cold (least sample
37.6 mV, seed 24), below the 4 it asks. sf_cold is not a corner of the stretch rows, which are
specified at ss, so the rows hold while the search's own bound does not. The same command on the
earlier sizes, T3/T5 at 0.185 um and the rest as committed, which draw the same 10.4904 um2, gives
4.50 (least sample 53.5 mV, seed 25) and meets every constraint.

`make size-0v65` ran the search with its mismatch stage at 0.65 V (`doc/sizing_report_0v65.md`,
commit 84149d4, 43.7 minutes under `taskset -c 2-7`). Its pick has T1/T2 at 0.31/0.145 um, T3/T5 at
0.16/0.145 um, T4/T6 at 0.30/0.13 um and T7/T8 at 0.31/0.13 um, and a cell of 10.5896 um2, 0.9 %
more than the committed one, with a write bound of 4.91 at sf_cold at 0.65 V. It was the only
feasible candidate of that area, so the report has no runner-up. The search's start point (T3/T5 at
0.15/0.13 um) missed the write bound at 0.65 V, and within its budget of 160 candidates the search
never tried the 0.185 um pull-ups, so it again ended on a larger cell than a feasible 10.49 um2 point
it did not reach (case 26 of `doc/design_review.rst`). At ec26f72, before the mended generator and
the read load of 0.926 fF a cell, the same search picked 10.6756 um2. The committed sizes stay the
0.8 V search's pick, because the specification's rows at 0.65 V are stretch rows and they hold.

## Run time

| Run | Cores | Wall time | Runs per minute |
| --- | --- | --- | --- |
| `make size` at 26c036c, nothing else running but a few seconds of unit tests | 8 | 35.9 min (search 34.5 min) | 974 |
| `make size` at ed4dd23, nothing else running | 8 | 34.7 min (search 33.4 min) | 986 |
| `make size` at ec26f72 in a clean clone, `taskset -c 0,1` | 2 | 137.4 min (search 134.5 min) | 245 |
| `make size-0v65` at 84149d4, `taskset -c 2-7`, with the two-core `.ci/run` and `make mc1000` on cores 0 and 1 | 6 | 43.7 min (search 42.3 min) | 766 |
| `make size-0v65` at ec26f72, `taskset -c 2-7` | 6 | 45.2 min (search 43.9 min) | 749 |

The runs at ed4dd23 and ec26f72 came before the read load of 0.926 fF a cell, so they searched
another problem. The two-core run shared the machine with other runs on cores 2 to 7 for part of its
time, and it chose the same sizes with the same counts as the 8-core run at ed4dd23, as fixed seeds
should give. It was not repeated at 26c036c.

The default search at 26c036c simulated 160 candidates in 3200 stage-1 runs and 30,360 stage-2 runs,
and the pick's `merbit check` added 220. The staging saved 1800 runs, counted candidate by candidate
from the stage-2 corners each failed candidate would have needed, which is 5.6 % of what stage 2
would have cost for every candidate. We had expected about two thirds, but 151 of the 160 candidates
passed stage 1, because the population soon gathers where the cell is feasible at every corner and
the tail is what separates the candidates. `merbit.run` costs 1.01 times bare `ngspice -b` per
stability run and 1.00 per read run (`doc/check.md`), against a goal of 1.3.

## How the benches measure

`tests/cases/hold.sp` forces one storage node through a controlled source and reads the other, once
for each side of the same cell (the forcing resistor is switched between 1 mOhm and 1e15 Ohm, so
the mismatch sample is kept). The sweep runs along the rotated axis u = (Q - QB)/sqrt(2), and the
SNM of each lobe is the largest distance between the two curves along the other axis divided by
sqrt(2). The smaller lobe is printed.

`tests/cases/write.sp` sweeps WBL from VDD to -0.3 V by DC with WWL and WBLB at VDD and a nodeset for
Q = 1, then does the same on WBLB for Q = 0 after `alterparam` and `reset`, which keep the sample.
A cell that flips gives the bit-line voltage at which the falling node crosses VDD/2. A cell that
does not flip gives VDD/2 minus that node at the end of the sweep, a negative figure. For example,
with T1/T2 at 0.15/1.0 um and the hand sizing's other devices at sf and 125 C the cell flips only at WBL = -69 mV, and if the sweep is
stopped at 0 V, Q is still at 0.696 V and the figure is -296 mV.

## Planted fault

`tests/faults/write_access_shrunk.patch` sets T1/T2 to 0.15/1.0 um in `design/sram8t.toml`. On the
schematic it gives 211.5 mV at ss_cold and 108.6 mV at ss_hot, so `spec:write_margin` fails at ss,
and the ff and sf corners at 125 C print -47.3 and -58.4 mV. At 0.15/0.13 um the cell still writes
with 169.5 mV at ss_cold, which is why the patch lengthens the devices as well. Both figures come
from `merbit check --rows write_margin` on the patched and the narrowed sizes, with the other
devices as committed in a59b886.
