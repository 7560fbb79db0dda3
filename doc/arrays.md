# Arrays

`layout/array.py` places and routes `sram8t_array_8x8` and `sram8t_array_16x16` with laygo2 on the
grids of `layout/sg13g2/`. It uses the bitcell, three dummy cells and a strap cell, which
`layout/bitcell.py` draws from `design/sram8t.toml`, and writes both arrays to `build/gds/`
(`make layouts`). `cells/make_cells.py` types their schematics to the same plan, and `signoff`
checks both arrays with DRC, LVS and extraction.

## Construction

From the bottom, an array has a dummy row, a strap row, the core rows in groups of at most eight
with a strap row between two groups, a strap row and a dummy row. The 16x16 therefore has strap rows
below row 0, between rows 7 and 8 and above row 15. A bitcell or strap cell drawn unflipped has VSS
on its bottom edge, and each row is flipped when the edge below it is VDD, so that neighbouring rows
share their rails. The dummy rows lie outside the strap rows because a strap row at the array edge
would leave its NWell too narrow (NW.a) and its tie too close to the well edge (NW.e).

Each row has one dummy column on either side of the core columns. Every other column is mirrored,
so the WBL tracks of two columns meet at one column edge and their RBL tracks face each other across
the next.

| Cell | Placed in | Ties |
| --- | --- | --- |
| `sram8t_cell` | core rows, core columns | nothing |
| `sram8t_dummy_col` | core rows, dummy columns | WBL, WBLB and RBL to VDD through a Via1 onto the VDD rail |
| `sram8t_dummy_row` | dummy rows, core columns | WWL and RWL to VSS through Metal1 bars from their via stacks down to the VSS rail |
| `sram8t_dummy_corner` | the four corners | both of the above |
| `sram8t_strap` | strap rows, every column | a substrate tie under a VSS band on its VSS edge and an NWell tie under a VDD band, in half a cell height (1.24 um) |

Every dummy also straps QB to the VDD rail, so it holds Q = 0 and its read stack stays off. A dummy
ties only its own lines. A core bit line therefore runs through both dummy rows and carries
rows + 2 cells, and a core word line runs through both dummy columns and carries columns + 2 cells.
No core line is tied to a rail. The strap cell keeps the three bit-line tracks on Metal2, so the bit
lines run unbroken from the bottom to the top of the array.

The supplies leave the array sideways. Every Metal1 rail between two bitcell rows, the two outer
rails and both bands of every strap row run out on Metal1 into an edge column 2.1 um wide on each
side. There each net lands on its own Metal2 spine, 0.6 um wide, centred 0.5 um (VSS) or 1.4 um
(VDD) from the outer edge, through one Via1 for each rail or band.

The word and bit lines are the cells' own lines, so the array adds no routing over the core. Each
core row's WWL and RWL continue on Metal3 through the left edge column to the array's edge.

| Port | Layer | Where |
| --- | --- | --- |
| `WWL<r>`, `RWL<r>` | Metal3 | left edge, on the stub through the left edge column |
| `WBL<c>`, `WBLB<c>`, `RBL<c>` | Metal2 | top edge, on the bit line in the top dummy row |
| `VDD`, `VSS` | Metal2 | on the two spines of the left edge column |

The port order is the one that `signoff/sram8t.toml` gives for each array. The prBoundary covers the
array with both edge columns. laygo2's own GDS writer drops instance transforms, so
`sg13g2.export` writes the design through klayout.db. `layout/checks/straps.py` (`make straps`)
checks that strap rows close both ends of an array and come at least every eight core rows.

## Measured figures

Every figure in this section was taken on 2026-12-25 from commit 563b536, on the layouts that
`layout/bitcell.py` and `layout/array.py` of that commit draw and on its schematics. The generator
at 61b79c3 differs from 563b536 in three points. At 563b536 the bit-line pins were at the bottom
edge, the dummies had no QB strap, and the prBoundary stopped 1.24 um below the top of the array.
None of them changes a figure here. The area figure is the bounding box, which is unchanged, and a
Magic extraction of the 16x16 of 61b79c3 (`signoff extract signoff/sram8t.toml sram8t_array_16x16`)
gives the three capacitances of the last section within 0.01 fF.

To run one array alone, `signoff` was given a configuration of its own with only that array and
`sram8t_cell`. The cell must be listed, because `signoff` takes the `sram8t_cell` subcircuit that
the array's schematic instantiates only from a listed cell. Without it, lvs stops with "the
schematic of sram8t_array_8x8 has no .subckt sram8t_cell". The configuration needs no bench, spec
or fault, and `signoff validate` accepts it. For the 16x16 it reads:

```toml
include = "signoff/sram8t.limits.toml"

[library]
cells = ["sram8t_cell", "sram8t_array_16x16"]
layout = "build/timing/gds/{cell}.gds"
schematic = "build/timing/src/cells/{cell}.spice"

[[cell]]
name = "sram8t_cell"
ports = "WWL WBL WBLB RWL RBL Q QB VDD VSS"

[[cell]]
name = "sram8t_array_16x16"
ports = "..."   # as in signoff/sram8t.toml
```

`build/timing/src` holds `git archive 563b536` of `layout/`, `design/`, `merbit/` and `cells/`,
and `build/timing/gds` the layouts that its two generators wrote with `--out build/timing/gds`.
These layouts are identical to the ones in `build/gds` at 563b536 (klayout.db `LayoutDiff`).

### Area

The areas are the figures `CELL.area_um2` of `signoff run build/timing/array_8x8.toml --only lvs`
and `signoff run build/timing/array_16x16.toml --only lvs` (8 cores). The array efficiency is the
area of the core cells (10.49 um2 each) over the array's area.

| Block | Size | Area | Bits | Area per bit | Efficiency |
| --- | --- | --- | --- | --- | --- |
| `sram8t_cell` | 4.23 x 2.48 um | 10.49 um2 | 1 | 10.49 um2 | |
| `sram8t_array_8x8` | 46.50 x 27.28 um | 1268.52 um2 | 64 | 19.82 um2 | 52.9 % |
| `sram8t_array_16x16` | 80.34 x 48.36 um | 3885.24 um2 | 256 | 15.18 um2 | 69.1 % |

The overhead is the same ring for both sizes. It adds a dummy cell on every side of the core, a
2.1 um edge column on the left and on the right, and the strap rows of 1.24 um (three in the 16x16,
two in the 8x8). The 16x16 core alone is 67.68 x 39.68 um.

### Sign-off run times

Each check was run alone, three times in a row, as `signoff run build/timing/array_8x8.toml --only
drc` and so on, first on all 8 cores and then under `taskset -c 0,1`. The table gives the median of
the `seconds` that `build/signoff/array_8x8/report.json` (or `array_16x16`) records for the check,
and in brackets the median wall time of the whole command (`/usr/bin/time -f %e`). The times include
`sram8t_cell`, and nothing was subtracted for it. Other jobs ran on the machine at times, so a run
was kept only when the rest of the machine used less than 0.15 of a core during it, and a disturbed
run was repeated.

| Check | 8x8, 8 cores | 8x8, 2 cores | 16x16, 8 cores | 16x16, 2 cores |
| --- | --- | --- | --- | --- |
| drc | 6.5 s (7.1 s) | 9.6 s (10.2 s) | 9.8 s (10.7 s) | 13.6 s (14.4 s) |
| lvs | 1.4 s (2.0 s) | 1.5 s (2.0 s) | 6.3 s (7.1 s) | 4.2 s (5.1 s) |
| pex | 1.8 s (2.5 s) | 1.7 s (2.4 s) | 5.2 s (6.0 s) | 4.5 s (5.3 s) |

The number of cores matters little. drc keeps about two cores busy and lvs and pex little more
than one (CPU time over wall time, signoff's own Python included, was 1.6 to 2.6 for drc and 1.1 to
1.6 for lvs and pex). Runs of one check also spread more than the table suggests, even on a quiet
machine. lvs of the 16x16 took from 3.2 to 6.4 s in six quiet runs on 8 cores, so the 16x16's lvs
and pex coming out faster on 2 cores than on 8 is drift between the two batches. Three earlier sets
of 8-core runs, taken before the rule on other load was applied, lie in the same spread. An extra
round of the 16x16 that alternated 8-core and 2-core runs, three of each, gave 8.4 to 11.0 s
against 9.3 to 11.2 s for drc, 3.2 to 6.0 s against 4.1 to 5.4 s for lvs, and 3.5 to 4.6 s against
3.2 to 4.5 s for pex.

### Bit-line and word-line capacitance

We compare one read bit line and the two word lines of one row of the 16x16. RBL15 is the column
farthest from the word-line pins on the left edge. Row 0 is the row farthest from the bit-line pins
at 61b79c3, so RWL0 and RBL15 belong to the cell at the far end of both lines. In
Magic's netlist every RBL of the 16x16 has 17.25 fF and every RWL 32.11 to 32.26 fF. The write word
lines come in two kinds. WWL0 and WWL7 face a strap row across their VSS rail and have 35.0 fF,
while every other WWL faces the WWL of the next row across a shared VSS rail and has 38.4 fF.

The figures come from these commands, run from the top of the repository with
`PDK_ROOT=/opt/pdk PDK=ihp-sg13g2`:

```
signoff extract build/timing/array_16x16.toml sram8t_array_16x16
python3 tools/kpex/net_caps.py --spice build/extracted/sram8t_array_16x16.spice RBL15 WWL0 RWL0
taskset -c 0,1 tools/kpex/run_kpex.sh build/timing/gds/sram8t_array_16x16.gds sram8t_array_16x16 \
    build/timing/src/cells/sram8t_array_16x16.spice build/timing/cap/kpex_16x16 \
    build/timing/src/cells/sram8t_cell.spice
python3 tools/kpex/net_caps.py build/timing/cap/kpex_16x16 RBL15 WWL0 RWL0
```

The configuration of the Magic extraction has the library settings of `signoff/sram8t.toml`. The
extraction took 3.9 s on 8 cores. The kpex run took 824 s under `taskset -c 0,1`. Its KLayout
LVS step took 4.3 s, and its 2.5D engine, busy on one core, took the rest.

| Net | Magic (signoff extract) | kpex 2.5D | Magic / kpex | Largest coupling, Magic and kpex |
| --- | --- | --- | --- | --- |
| RBL15 | 17.25 fF | 12.29 fF | 1.40 | to WBLB15, 9.81 and 6.29 fF |
| WWL0 | 35.00 fF | 25.72 fF | 1.36 | to RWL0, 18.23 and 11.40 fF |
| RWL0 | 32.11 fF | 23.21 fF | 1.38 | to WWL0, 18.23 and 11.40 fF |

Each figure is the net's capacitance to the substrate plus its coupling to every other net. Both
netlists hold wiring only (Metal1 to Metal3, vias, contacts and poly outside the channels). The gate
capacitance of T1, T2 and T8 on the word lines and the drain junctions of T8 on RBL are in the
transistor models, which Magic's netlist feeds with each device's ad, pd, as and ps. A read bench on
the extracted array sees them on top, for example the 18 T8 drains on each RBL.

The two extractions differ by about 1.4 on every net, and most of it is one coefficient. Their area
figures are the same and their fringe figures agree within 3 %, but their sidewall fits differ. Per
um of two facing edges at a spacing s, the kit's Magic table gives 40.981 aF/(s - 0.033 um) for
Metal2 and 37.679 aF/(s - 0.045 um) for Metal3. kpex's table for ihp-sg13g2 gives
39.268 aF/(s + 0.086 um) and 46.426 aF/(s + 0.137 um). At the 0.26 um between RBL and WBLB, and the
0.21 um between WWL and RWL, the kit's fit is 1.6 and 1.7 times kpex's, and these couplings are the
largest part of each net.

As a hand check, RBL15 is a Metal2 line 0.20 um wide and 48.36 um long, the full height of the
array. On its left WBLB15 runs beside it over the whole length, 0.26 um away. On its right the
Metal2 riser of each row's RWL via stack runs beside it for 0.81 um at 0.21 um, in 18 rows, and the
rest of that side is open. The hand figure uses the nominal coefficients of
`/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech`, with the sidewall fit above for the
two neighbours and the substrate's area and fringe figures elsewhere:

| Part | Geometry | Coefficient | Capacitance |
| --- | --- | --- | --- |
| bottom face to the substrate | 9.67 um2 | 18.18 aF/um2 | 0.18 fF |
| WBLB15 on the left | 48.36 um at 0.26 um | 180.5 aF/um | 8.73 fF |
| RWL risers on the right | 14.58 um at 0.21 um | 231.5 aF/um | 3.38 fF |
| open right side, fringe to the substrate | 33.78 um | 34.80 aF/um | 1.18 fF |
| Metal3 word lines crossing above | 36 crossings, 2.16 um2 | 67.23 aF/um2 | 0.15 fF |
| total | | | 13.6 fF |

Magic's 17.25 fF is 1.27 times the hand figure and kpex's 12.29 fF is 0.90 times it, so neither
extraction is off by a factor of two. The hand figure leaves out the Metal1 pads and Via1 cuts of
the 18 read-port drains and the Metal1 under the line, which both extractions include. With kpex's
sidewall fit in place of the kit's, the same sum gives 8.9 fF. kpex's figure is 1.38 times that,
about as far above it as Magic's figure is above the sum with the kit's fit.

kpex was run on the 16x16 only, and the word lines were not checked by hand. Neither extraction was
compared with a field solver, so these figures say which way the two tools differ and by how much,
not which one is right.

## Benches on the extracted 16x16

`signoff run` holds the extracted `sram8t_array_16x16` to four rows at all ten corners, through the
benches below. Each deck instantiates the array by name, so `signoff sim` can run the same deck on
the schematic (`--schematic`), which is how the tests run them.

| Bench | Deck | Row | What it does |
| --- | --- | --- | --- |
| `read` | `tests/cases/read.sp` | `read_delay`, at most 2.0 ns | writes 0 into rows 1 to 15 of column 15 and 1 into r0c15 through the write port, precharges RBL15 with a PMOS (1.0/0.13 um) until 5.0 ns, reads it through an inverter skewed high (PMOS 0.6 um and NMOS 0.15 um wide, both 0.13 um long), raises RWL0 at its pin at 5.3 ns with a 50 ps edge, and measures RWL0 at 50 % to RBL15 at 50 % of VDD |
| `write_array` | `tests/cases/write_array.sp` | `write_margin_array`, at least 120 mV (our own row) | sweeps the write bit lines of r0c0 and r15c15 from VDD to -0.3 V, both sides each, and probes their storage nodes as inner nets |
| `leak` | `tests/cases/leak.sp` | stretch `array_leakage`, at most 2.0 uA at tt, 27 C, 1.2 V | writes a checkerboard, then holds every word line low and every bit line at VDD for 1 ms |
| `pattern` | `tests/cases/pattern.sp` | `array_pattern`, no wrong bit | 32 cycles of 5 ns on rows 0 and 15 |
| `rbl_cap` | `tests/cases/rbl_cap.sp` | `rbl_load_taken`, 23.0 to 23.95 fF at ss_cold (our own row) | discharges RBL15 with 2 uA from 0.99 VDD to VDD/2 with the loads of the read bench |

The read cell r0c15 is the one farthest from the RWL pins on the left edge and from the bit-line
pins on the top edge. `signoff` extracts the array with capacitance only, so the far cell sees the
wire's capacitance but not its resistance. By hand, RWL0 is about 80 um of Metal3, 0.30 um wide at
88 mOhm per square, some 24 Ohm for about 40 fF with the gates, and RBL15 is 48 um of Metal2,
0.20 um wide, some 21 Ohm for 23 fF. Their Elmore delays are below 1 ps each, against a read delay
of 1.7 ns.

### Solver

The extracted 16x16 carries 9585 coupling capacitors. With ngspice's default solver, Sparse 1.3,
each factorisation of its matrix took about 6 s. A run of the read bench to 0.1 ns took 504 s, of
which 400 s went to 65 factorisations, and the whole read bench did not finish within 13 CPU minutes.
KLU ran the same 0.1 ns in 4.5 s and the whole read bench, then 7 ns long, in 11 s. The read,
write_array, pattern and rbl_cap decks therefore select KLU with `.option klu`. On the schematic array at ss_cold the read
bench gives 0.5691076 ns with either solver. The leak bench stays on Sparse, because its 1 ms run
with Gear integration stops under KLU with "Timestep too small" at the initial time point, and it
takes 14 s on Sparse.

### Read delay

From `values.csv` of the `signoff run` in the clean-clone `.ci/run` of commit c574ce3 on 8 cores,
on the present sizes:

| Corner | Delay | Corner | Delay |
| --- | --- | --- | --- |
| tt_cold | 1.0638 ns | tt_hot | 0.8048 ns |
| ss_cold | 1.7177 ns | ss_hot | 1.1914 ns |
| ff_cold | 0.6839 ns | ff_hot | 0.5773 ns |
| sf_cold | 1.3450 ns | sf_hot | 0.9858 ns |
| fs_cold | 0.8406 ns | fs_hot | 0.6714 ns |

The `.ci/run` of ce6e36f, on the sizes before 26c036c, gave the same figures to within about 1 ps
(ss_cold 1.717 ns), since the read stack and the bit-line load did not change.

The worst corner is ss_cold at 1.718 ns, 0.28 ns inside the 2.0 ns limit. The read stack is
slowest cold because at 0.8 V the threshold voltage, which rises as the temperature falls, matters
more than the mobility.

That margin is for RWL0 raised at its pin with a 50 ps edge. It is smaller when the decoder drives
RWL, because T8 then turns on over a slower edge. The macro's precharge, read buffer and keeper must
therefore together load each RBL no more than the 1.63 fF that the bench's precharge and read buffer
put on RBL15 (below). With the bench's precharge, a read buffer of the kit's `sg13g2_inv_1` fails the
row at ss_cold when the decoder drives RWL.

The precharge stays on for 2 ns after the last write edge. WBLB15 returns to VDD at 3.0 ns and
couples RBL15 some 80 mV above VDD on the extracted array. With the precharge released at 3.2 ns, as
first written, the read began from there and ss_cold gave 1.884 ns. RBL15 still sits about 19 mV
above VDD when RWL0 rises, which is the charge the precharge device leaves as it turns off. The
bench prints this level as `rbl_start_v` and gives no delay unless RBL15 is above 0.95 VDD as RWL0
rises, so a bit line that has drained (`tests/faults/read_rbl_leak.patch`) cannot pass with a
negative delay.

The load on RBL15 over the read swing is 23.473 fF on the extracted array and 6.8075 fF on the
schematic (`signoff sim signoff/sram8t.toml rbl_cap --corner ss_cold`, without and with
`--schematic`, on the layout and schematic that ce6e36f commits). The row `rbl_load_taken` gave
23.4728 fF in the `.ci/run` of f68795e under `taskset -c 0,1` and again in the 8-core `.ci/run` of
c574ce3. 5.17 fF of the schematic figure are the 18 cells and
1.63 fF the precharge device and the read buffer. The layout adds 16.67 fF, or 0.926 fF a cell.
That is somewhat less than the 17.25 fF of RBL15's wiring alone, so the drawn devices load RBL15
slightly less than the schematic ones. We did not split this further.

Two comparisons check the figure. `tests/test_read_bench.py` runs the read bench on the schematic
array at ss_cold with the 16.67 fF lumped on the pin. In a run of its benches at f68795e it read
1.698 ns against a hand figure C dV / I of 23.473 fF x 0.4 V x 0.1688 ns/(fF V) = 1.585 ns, where
1/I is the mean over the swing of a simulated T8-T7 stack (`tests/cases/read_hand.sp`). The test accepts 0.8 to 1.25 of the hand
figure. A measurement at 10 % and 90 % gives 3.355 ns there, 2.12 times the hand figure, and a
measurement of the rising edge gives no figure. Second, Merbit's own 18-cell column now takes
0.926 fF a cell and reads 1.517 ns at ss_cold, 0.883 of the bench's 1.718 ns (`make crosscheck` in
the `.ci/run` of c574ce3). Merbit's column has no precharge device or read buffer (7 % of the load)
and starts exactly at VDD (the 19 mV kick is 5 % of the swing), so it should read about 12 % fast. `merbit crosscheck` accepts 0.80 to 1.05,
so a factor of 2, a 10 % / 90 % measurement or a lost wire load fails it. Because both comparisons
take 23.473 fF, the row `rbl_load_taken` fails once the layout moves that load by more than 2 %.

### Write margin in the array

From the same run, worst of r0c0 and r15c15 and of both sides:

| Corner | Margin | Corner | Margin |
| --- | --- | --- | --- |
| tt_cold | 207.1 mV | tt_hot | 266.6 mV |
| ss_cold | 196.1 mV | ss_hot | 253.3 mV |
| ff_cold | 218.2 mV | ff_hot | 277.6 mV |
| sf_cold | 152.2 mV | sf_hot | 209.4 mV |
| fs_cold | 266.5 mV | fs_hot | 323.7 mV |

The worst is sf_cold at 152.17 mV, against 151.59 mV for the extracted cell alone in the same run.
On the sizes before 26c036c, with 0.185 um pull-ups, the same corner gave 165.38 against 165.89 mV
(`.ci/run` of ce6e36f).
This is a DC sweep, so the array's capacitance plays no part, and the two cells differ from the
lone cell only by the leakage of their neighbours on the same bit lines and by the drawn
diffusions. r0c0 and r15c15 agree within 1 uV at sf_cold. The rerun therefore shows that the cell
keeps its margin when it is placed and wired in the array, and that the array's bit lines reach its
corner cells, not that the array adds anything to the margin.

The figure is the least of four sweeps, r0c0 and r15c15 each writing 0 and 1. A sweep runs in two
parts. The first takes the bit line from VDD to -0.3 V in 20 coarse steps of 55 mV and finds the
first point where the storage node is below VDD/2. The second repeats the same coarse steps up to
the point before it and goes on from there to that point in 25 steps of 2.2 mV, which is 0.002 of
the 1.1 V sweep and the step of the whole sweep that the deck ran before. The flip is therefore
interpolated between the same two points of 2.2 mV as in the whole sweep, and the figure is the
same. Both parts start from the nodesets at VDD and follow the held value from point to point. We
do not start the fine steps next to the flip from a nodeset, because the cell is bistable there
and such a start can land on the written value.

The deck falls back to the whole sweep in 2.2 mV steps in three cases. The coarse sweep may find no
flip, when the cell is never written and the margin is negative. The cell may not hold at VDD. Or
the second part may not hold up to the point before the flip and then flip before the next, as
after a coarse step that writes the cell early. `.param whole=N` makes sweep N (1 to 4) a whole
sweep. r0c0 writing 0 and r15c15 writing 1 share one set of nodesets and the other two sweeps share
another, so the deck loads the netlist twice where it loaded it four times, at about 5 s a load.

We compared the deck of de538c5 with the deck of e17cfc0 once on the extracted 16x16 at all ten
corners, two runs at a time under `taskset -c 0,1` while other jobs ran on the other six cores:

```
signoff sim build/ws_main/write_array_main.toml write_array -j 2 --out build/ws/cmp_main
signoff sim signoff/sram8t.toml write_array -j 2 --out build/ws/cmp_new
```

`build/ws_main/write_array_main.toml` includes `signoff/sram8t.limits.toml`, has the library and
the two cell entries of `signoff/sram8t.toml` and one bench, `write_array`, on a copy of the deck of
de538c5 in `build/ws_main/`. The time of a run is the wall time from its deck to the end of its log.

| Corner | margin_mv, de538c5 | margin_mv, e17cfc0 | Run, de538c5 | Run, e17cfc0 |
| --- | --- | --- | --- | --- |
| tt_cold | 207.1430 | 207.1430 | 115.5 s | 50.5 s |
| tt_hot | 266.5960 | 266.5960 | 113.6 s | 56.0 s |
| ss_cold | 196.1140 | 196.1140 | 103.0 s | 51.8 s |
| ss_hot | 253.3369 | 253.3370 | 111.0 s | 49.0 s |
| ff_cold | 218.1895 | 218.1900 | 105.7 s | 41.5 s |
| ff_hot | 277.6398 | 277.6400 | 126.9 s | 49.2 s |
| sf_cold | 152.1700 | 152.1700 | 116.7 s | 40.4 s |
| sf_hot | 209.4350 | 209.4350 | 126.5 s | 49.5 s |
| fs_cold | 266.4847 | 266.4850 | 135.1 s | 76.3 s |
| fs_hot | 323.7480 | 323.7480 | 128.9 s | 45.9 s |
| all | | | 1183 s | 510 s |

Each of the four figures of every corner agrees within 0.001 mV, which is the rounding of the
figures that the deck passes from one sweep to the next as text. The ten runs took 616 s and 266 s
of wall time. A step across the flip sometimes needs ngspice's gmin stepping, about 6 s each time,
and this sets most of the spread. The deck of de538c5 needed it 6 times in 40 sweeps, the new deck
12 times in 40 second parts and never in a coarse sweep (4 times at fs_cold).

`tests/test_write_array.py` checks the choice of the least figure on the schematic at sf_cold. It
gives one corner cell a narrower and shorter access device (0.15/0.13 um), T1 of r0c0 in one run
and T2 of r15c15 in the other, so that the first or the last of the four figures that the deck
compares is the weak one, and it expects the bench's figure to be that one both times. With T1 of
r0c0 weakened it runs the bench again with `whole=1` and expects the same four figures within
0.01 mV, with the first sweep a whole one and no whole sweep in the other run. A last test gives
r0c0 a T1 of 0.15/1.0 um and stops the sweep at 0.1 V at sf_hot, so that r0c0 is never written.
It expects that sweep to fall back to the whole sweep and the bench to print a negative figure for
it.

The hold butterfly stays on the extracted cell. It needs both storage nodes forced from outside
with the cell's feedback broken, and only the cell's own ports allow that. In the array Q and QB are
inner nets, which a bench can probe and initialise but not drive.

### Leakage

The figure is the current from VDD and from every bit-line source together, after a checkerboard has
been written, at tt, 27 C and 1.2 V. The bit-line sources return through a 0 V meter so that both
currents add. The run lasts 1 ms, because the node between T8 and T7 of a cell holding 0 settles
through off devices alone in some 200 us, and the figure is the mean of the last 0.2 ms, which must
lie within 1 % of the 0.2 ms before it.

The extracted 16x16 draws 8.41 nA (`array_ua = 0.008413`, `.ci/run` of c574ce3 on 8 cores), far
inside the 2.0 uA stretch limit; the wider pull-ups before 26c036c drew 9.36 nA. On the schematic,
in the same run's `tests/test_leak.py`, the bench gave 8.78 nA against a hand sum of 8.45 nA
(ratio 1.038). The hand sum takes the off currents of each device of a cell
holding 1 and of a cell holding 0, simulated one at a time (`tests/cases/off_leak.sp`), and weights
them by the 128 cells of each kind and the 68 dummies, which hold 0. `tests/test_leak.py`
accepts 10 %. Gate leakage is in both figures.

### Pattern

Cycles 0 to 15 write both corner words before reading either, with the checkerboard, its inverse and
the first four walking words, so each read also shows that the write to the other row left this one
alone. Cycles 16 to 31 read each row straight after its write. The walking bit moves five columns
from one word to the next, so twelve different columns are singled out, both edge columns among
them. Every read starts from a fresh precharge, which lets go 0.2 ns before
RWL rises, and the output of each column's read buffer is sampled 0.1 ns before RWL falls, 3.5 ns
after it rose. Rows 1 to 14 hold 1, so every read of 0 also sees 14 leaking cells on its bit line.
The edges take 50 ps.

Every corner read back all 256 bits without error in the same run (`pattern.errors = 0`).
`tests/test_pattern.py` runs the deck on the schematic at ss_cold, once as committed and once with
`tests/faults/pattern_wrong_bit.patch`, which leaves out one bit of one write so that the cell keeps
its old value. The clean run reports 0 and the patched run exactly 1, in cycle 19, row 0,
column 9. The test also reads the committed deck's sources and checks that each read expects the
word last written to its row, and that the deck is what `tests/cases/make_pattern.py` types.

The transient runs with a maximum step of 2 ns. Every edge of the deck is a corner of a PWL source,
and ngspice sets a breakpoint at each corner, so a time point falls on the start and on the end of
every edge whatever the limit. The deck has no controlled source, which would copy an edge without
a breakpoint of its own. `tests/test_pattern.py` runs the deck's sources alone on resistors under
the deck's own tran line and checks that a time point lies on every corner up to the end of the
run. At 2 ns the limit no longer binds: 5 ns gave the same number of time points and the same
sampled levels at ss_cold and at ff_hot.

The longer limit saves less than one might expect. After each breakpoint ngspice restarts with a
tenth of the gap to the next one, and the deck has eight breakpoints a cycle, so most of the 2019
time points of a run at 0.2 ns follow an edge. The truncation error also lets the step grow while
RBL discharges slowly in a read at ss_cold, and not only where nothing switches. The table gives,
for one run at ss_cold, the Newton iterations and the largest change of a sampled level over the
256 reads against a run at 0.05 ns. These runs took the deck that `signoff sim` wrote at de538c5
with only its tran line changed, and echoed dout and RBL at every sampling point.

| Maximum step | Newton iterations | dout | RBL |
| --- | --- | --- | --- |
| 0.2 ns | 6641 | 1.3 mV | 1.0 mV |
| 0.5 ns | 5804 | 2.2 mV | 8.5 mV |
| 1 ns | 5656 | 17.3 mV | 14.3 mV |
| 2 ns | 5523 | 3.0 mV | 13.6 mV |

Every sampled dout stayed at least 0.38 V away from VDD/2 at every step, so no bit came near
changing. We kept 2 ns, the largest saving, because the bench judges only the bits.

Both steps ran at all ten corners on the extracted 16x16 through `signoff sim
signoff/sram8t.toml pattern`, at de538c5 (0.2 ns) and at d83e4de (2 ns), each under
`taskset -c 2,3`, so two corners ran side by side while other jobs loaded the machine. Both gave
`errors = 0` and `read_bits = 256`, with no error in any of the 16 read cycles, at every corner, so
every sampled bit is the same. The bench prints no delay or level. Because the load of the machine
drifted between the two runs, the decks that `signoff sim` wrote at d83e4de were then run directly
with ngspice, with each tran line and the two side by side on cores 2 and 3, and with dout and RBL
echoed at every sampling point. The `signoff sim` times are from each run's deck and log, the
others are the wall time of each ngspice process. The last two columns give the largest change of
a sampled level over the 256 reads between the two steps, and every sampled dout stayed at least
0.39 V away from VDD/2.

| Corner | `signoff sim`, 0.2 ns | `signoff sim`, 2 ns | side by side, 0.2 ns | side by side, 2 ns | Newton iterations | dout | RBL |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 130.7 s | 124.7 s | 128.3 s | 115.1 s | 6632 / 5527 | 4.9 mV | 6.5 mV |
| tt_hot | 128.4 s | 131.3 s | 139.1 s | 121.1 s | 6538 / 5502 | 1.4 mV | 8.1 mV |
| ss_cold | 147.1 s | 132.2 s | 134.0 s | 109.1 s | 6641 / 5523 | 2.6 mV | 12.5 mV |
| ss_hot | 157.3 s | 129.3 s | 130.1 s | 108.7 s | 6551 / 5449 | 5.7 mV | 19.5 mV |
| ff_cold | 155.1 s | 131.2 s | 142.2 s | 113.1 s | 6519 / 5473 | 3.0 mV | 3.5 mV |
| ff_hot | 142.2 s | 133.8 s | 152.3 s | 136.1 s | 6413 / 5446 | 4.0 mV | 1.2 mV |
| sf_cold | 139.1 s | 130.4 s | 144.3 s | 132.5 s | 6684 / 5553 | 0.9 mV | 8.2 mV |
| sf_hot | 141.2 s | 127.2 s | 150.2 s | 133.1 s | 6570 / 5510 | 3.4 mV | 7.6 mV |
| fs_cold | 135.3 s | 119.7 s | 135.9 s | 117.2 s | 6610 / 5483 | 6.4 mV | 20.4 mV |
| fs_hot | 131.9 s | 130.6 s | 129.5 s | 108.7 s | 6454 / 5401 | 4.2 mV | 11.8 mV |

A run at 2 ns takes 15 to 17 % fewer Newton iterations and 8 to 21 % less time side by side. On
the loaded machine every run took longer than the 96 to 124 s of the 0.2 ns runs in Bench run
times. The whole `signoff sim` took 710 s at 0.2 ns and 658 s at 2 ns. `tests/test_pattern.py` was run
the same way, the two commits side by side on the schematic at ss_cold: the clean run took 129.2 s
at 0.2 ns and 100.8 s at 2 ns, and the run with the planted bit 141.3 s and 109.7 s. The planted
run still counts exactly one error, in cycle 19, row 0, column 9.

The solver's settings were tried once more at 98e877c on the deck that `signoff sim
signoff/sram8t.toml pattern --corner ss_cold` wrote, run directly with ngspice, five variants side by
side on cores 3 to 7 while a two-core `.ci/run` took cores 0 and 1: today's deck 115.4 s, Gear
integration 116.6 s, a maximum step of 5 ns 111.4 s, a tighter truncation error (trtol 1) 140.8 s,
and a relative tolerance of 0.003 instead of 0.001 97.0 s, all five with 256 bits read and no
error. Only the looser tolerance saves time, and it loosens every node's accuracy rather than the
step where nothing switches, so the deck keeps ngspice's default tolerance.

### Bench run times

Each run is one ngspice process on one thread. We ran the 31 decks that the `signoff run` of the
clean-clone `.ci/run` of ce6e36f left in `build/signoff/sram8t/spec/`, with their extracted
netlists, again outside `signoff`: first eight at a time on the 8-core machine with nothing else
running, then two at a time under `taskset -c 0,1`, while a pytest run of ours was pinned to core 4
for about three of the sixteen minutes. The table gives each run's wall time in seconds,
8 cores first.

| Corner | read | write_array | pattern |
| --- | --- | --- | --- |
| tt_cold | 17.0 / 13.9 | 80.5 / 74.8 | 99.0 / 96.2 |
| tt_hot | 15.4 / 15.5 | 77.3 / 75.2 | 99.4 / 96.8 |
| ss_cold | 15.3 / 14.4 | 74.9 / 70.2 | 103.4 / 92.6 |
| ss_hot | 18.4 / 13.6 | 83.3 / 76.0 | 107.2 / 92.1 |
| ff_cold | 14.0 / 16.2 | 75.8 / 72.7 | 106.4 / 104.0 |
| ff_hot | 13.8 / 15.5 | 75.3 / 73.3 | 101.8 / 101.8 |
| sf_cold | 16.5 / 14.4 | 81.1 / 78.6 | 108.3 / 106.0 |
| sf_hot | 14.8 / 14.1 | 79.3 / 71.4 | 103.0 / 99.9 |
| fs_cold | 16.7 / 15.1 | 78.2 / 71.0 | 108.8 / 102.4 |
| fs_hot | 15.5 / 14.7 | 84.8 / 74.7 | 104.9 / 98.8 |

The leak bench runs at one point only and took 14.4 s and 15.7 s. A run takes about as long on
either setting, and eight runs side by side are a few percent slower each than two. All 31 runs
took 4 min 25 s on 8 cores and 15 min 50 s on 2, which is close to the 33 and 31 CPU minutes
divided by the cores. The four array benches are most of the 306 s that the spec check of
`signoff run` took on 8 cores in that `.ci/run`.

In the two-core `.ci/run` of 84149d4 on the present sizes, the same benches took 96.2 to 110.5 s a
pattern run, 81.6 to 94.1 s a write_array run and 14.4 to 16.0 s a read run, from the times of each
run's deck and log (`doc/run_report.md`).

The whole `.ci/run` on a clean clone with an empty HOME took 650 s on 8 cores at c574ce3, of which
pytest took 213 s and the spec check of `signoff run` 359 s. Under `taskset -c 0,1` it took 1605 s
at 84149d4, with pytest at 354 s and the spec check at 1125 s (`doc/run_report.md`). The test of
the write bench's choice runs two sweeps of about 76 s each on the schematic.

## Crossings

The corners of the specification all sit at 0.8 V, but the arrays must work anywhere in its range.
`make crossings` runs every bench of the cell and of the 16x16 once at 1.2 V at all ten corners, the
mismatch rows at 1.2 V, the array benches on raised and lowered wiring capacitance, and the read on
the 16x16 extracted with wire resistance, all through `signoff sim`, and writes `doc/crossings.md`
from that run. It is not part of CI, and it takes about 17 minutes on 8 cores.

Our blocks hold no kit passives, so the passive that moves against the transistors is the extracted
wiring. The kit's capacitor corners (`cornerCAP.lib`, `cap_wcs` and `cap_bcs`) move a capacitor by
10 %, and the kit gives no corner for its back-end. We take 15 %: every wiring capacitor of Magic's
netlist is multiplied by 1.15 at ss_cold and sf_cold and by 0.85 at ff_hot. The devices' junction
and gate capacitance stays as the models give it. The spread between extractors is larger than
this. On RBL15 Magic gives 17.25 fF, kpex 12.29 fF and the hand figure 13.6 fF (Bit-line and
word-line capacitance, above), so Magic is the highest of the three. Raising it by 15 % puts RBL15
1.46 times above the hand figure, a wide margin on the slow side. Lowering it by 15 % still leaves
it above both kpex and the hand figure, so ff_hot also runs at 0.71, kpex's ratio to Magic.

The read delay at ss_cold rises by 0.69 % for each 1 % of wiring capacitance, and `read_delay`
reaches its 2 ns at about 1.24 times Magic's wiring. At 1.15 it reads 1.895 ns. These figures are
taken with the read bench's 50 ps RWL edge at the array pin. With the extracted decoder driving RWL
instead, the read at ss_cold fails the 2 ns at 1.15 times the wiring, and `signoff/pending` lists
this case as a crossing (`merbit:crossing:read_decoder_rwl`). The other figures barely move with
the wiring: the write margin in the array is a DC sweep, and the pattern reads every bit at every
factor.

Resistance moves the read delay at ss_cold by a quarter of a percent, about half of it in the VDD
and VSS meshes and half in the word line, bit line and the cells' own nets. CI therefore keeps the
capacitance-only extraction. The read on Magic's R and C netlist (about 15,000 resistors and 35,000
capacitors) takes some 200 s on one core with KLU, which `tests/cases/read.sp` selects.

At 1.2 V every row holds at every corner. Besides the read with the decoder driving RWL, the other
miss of the crossings is leakage at the hot corners' own 125 C, which the leakage row does not ask:
at ff_hot the 16x16 draws 2.6 uA against the 2.0 uA that the specification sets at tt and 27 C
(`signoff/pending`).
