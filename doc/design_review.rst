Design review
=============

The table keeps every failing case found in the reviews of the plan, with what was done about it
and the test or run that covers it. "This block" means the bitcell, its 2x2 tile and the 8x8 and
16x16 arrays, which are built and signed off in CI. The decoder is laid out and signed off on its
extracted netlist. A case whose part is not built yet names the block that will cover it and
stands in ``signoff/pending`` until then.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - ``sram8t_cell`` checked alone by the kit's deck fails LU.a and LU.b without its own ties,
       and Magic leaves the NMOS bulks on the substrate and the NWell floating, so LVS misses
       the bulk pins.
     - high
     - The cell carries an ntap on VDD and a ptap on VSS inside its pitch, and its area includes
       them.
     - This block: drc and lvs items of ``sram8t_cell`` and ``sram8t_array_2x2`` in
       ``signoff run``.
   * - 2
     - A dummy ring that ties every line it touches shorts the core's word and bit lines to the
       rails.
     - high
     - A dummy ties only its own lines (columns their bit lines, rows their word lines, corners
       both), so every core line carries 18 cells.
     - This block: lvs of ``sram8t_array_8x8`` and ``sram8t_array_16x16``, and
       ``tests/test_arrays.py`` on the typed netlists. Later block: the RBL load of the read bench
       (pending).
   * - 3
     - With T7's gate on QB the read data comes out inverted on every bit.
     - high
     - T7's gate is Q, a stored 1 discharges RBL, and the read buffer inverts.
     - This block: ``cells/sram8t_cell.spice`` and the layout (T7's gate is the Q poly), matched
       by lvs. Later block: the pattern and cosim benches, which compare every bit read with the
       bit written.
   * - 4
     - New sizes reach the layout but not a hand-written schematic, so LVS fails, and a size
       fault without a rebuild changes nothing.
     - high
     - ``cells/make_cells.py`` types the schematic and ``layout/bitcell.py`` draws the layout from
       the same ``design/sram8t.toml``. ``make cells layouts`` rebuilds both, and the size fault
       has that ``build`` entry.
     - This block: ``tests/test_layout.py`` (a changed width reaches the netlist and the drawn
       gate) and the faults check of ``signoff run``.
   * - 5
     - CI on two cores runs far past its time with the plan's 8-core budget, and the Liberty
       rebuild had no place in it.
     - high
     - Budget in core-seconds, Liberty built by ``make views`` and committed, each fault re-runs
       one item.
     - This block: ``doc/run_report.md`` (``.ci/run`` timed on 8 cores and under
       ``taskset -c 0,1``). Liberty waits for the macro.
   * - 6
     - A write sweep that stops at WBL = 0 V prints nothing for a cell that cannot be written, and
       the run is void.
     - high
     - The sweep runs to -0.3 V, and where the falling node never crosses VDD/2 the bench prints
       VDD/2 minus that node, a negative margin. ``flip`` is in ``may_fail``.
     - This block: ``tests/test_write_bench.py`` (T1/T2 at 0.15/1.0 um, sf, 125 C prints
       -69.4 mV, and -295.9 mV when the sweep stops at 0 V).
   * - 7
     - Shrinking T1/T2 in width alone does not make ss fail, and margin rises with L on this kit.
     - high
     - The fault sets T1/T2 to 0.15/1.0 um. Sizing uses currents of simulated devices
       (``doc/sizing.md``).
     - This block: the ``write_access_shrunk`` fault, caught by ``spec:write_margin``, and
       ``tests/test_ratios.py`` (the bound against two simulated device currents and against the
       write bench).
   * - 8
     - The boosted read-word-line inverter driven from a VDD gate leaks about thirty times the
       array's hold current.
     - medium
     - A level shifter on VRWL per read driver, and the VRWL current counts in the study.
     - Later block: the study's leakage comparison (pending).
   * - 9
     - A cell whose edge contacts must be whole grows taller than its pitch, so the area row
       reads more than the pitch.
     - high
     - No shape of this cell is shared at an edge. Activ keeps half of Act.b from the pitch,
       rails and wells end at the pitch, so the bounding box equals the pitch. The area comes
       from the generated cell.
     - This block: ``tests/test_layout.py`` compares ``sram8t_cell.area_um2`` from ``signoff``
       with the generator's bounding box.

Second review of the plan
-------------------------

These cases were found by reading the plan. The parts they concern are not built yet except the
bitcell, so each rule is written into the block's description and the case is pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - During a long read nothing holds a precharged RBL high, and leaking unselected cells that
       hold 1 pull it down until a read of 0 returns 1.
     - high
     - A weak PMOS keeper on each RBL, gated by the read buffer output (``doc/macro.md``).
     - Later block: a long read of 0 with the other 15 rows at 1, at ff_hot, in the pattern and
       cosim benches. Now: the one-cell leak on the extracted cell (``rbl_leak`` bench, ff_hot,
       1.54 nA with Q = 1), a droop of 0.4 V in 0.61 us by hand calculation (``doc/macro.md``),
       and ``tests/test_macro_cases.py``.
   * - 11
     - A changes while WE or RE is high, so another row is written by a decode glitch, or a read
       follows a new row without a new precharge.
     - high
     - A is stable from a decode time before WE or RE rises until the word lines are low, and
       every read needs its own precharge. The Verilog model flags a violation
       (``doc/macro.md``).
     - The decode bench prints the peak of a multi-bit change with both enables high as
       ``decode.glitch_mv`` (case 80). Later block: the cosim bench and the Verilog model.
   * - 12
     - At the end of a write the bit lines return high while WWL is still high, and a cell with
       strong T1/T2 and weak T4/T6 can flip back.
     - high
     - The write drivers hold D until WWL is low, on a delayed WE that tracks the word-line path
       (``doc/macro.md``). The cell state itself is simulated on the bitcell now.
     - This block: the ``disturb`` bench on the extracted cell, ten corners and 40 samples at
       fs_hot, least 68.6 mV (``doc/macro.md``), and ``tests/test_macro_cases.py``. The disturb
       margin is a constraint of the search and two rows of our own (case 19). Later: the order
       of WE and WWL at every corner and at 1.2 V (pending).
   * - 13
     - The ptap of a cell with a footer joins the switched ground to VSS through the substrate,
       so the footer saves nothing.
     - medium
     - The footer variant gets its own source ground for T4, T6 and T7, and the ptap stays on
       VSS (``doc/bitcell.md``).
     - Later block: lvs of the footer variant and the study (pending).

Cases found while building merbit check
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - spicelib starts ngspice with ``-D ngbehavior=kiltpsa`` unless told otherwise, a
       compatibility mode the kit's models are not written for.
     - medium
     - ``merbit.run`` runs ngspice through a simulator class with no compatibility mode, as the
       kit's ``.spiceinit`` expects.
     - ``tests/test_check_benches.py``: Merbit's lobes and write sides agree with plain
       ``ngspice -b`` on the benches within 2 mV.
   * - 15
     - Under ``taskset -c 0,1`` a pool sized by ``os.cpu_count()`` starts 8 ngspice runs on 2
       cores.
     - low
     - The runner counts the cores in the process's affinity mask.
     - ``make perf`` under ``taskset -c 0,1`` reports 2 cores (``doc/check.md``).
   * - 16
     - signoff plants a fault in a copy of the project, but the copied ``.venv`` holds an
       editable install of the original checkout, so ``import merbit`` could load the unpatched
       code and the estimator fault would never be seen.
     - high
     - Every Merbit step runs as ``python -m merbit`` from the project's root, and
       ``tests/conftest.py`` puts the root first on ``sys.path``, so a copy runs its own code.
     - The ``estimator_best_corner`` fault in ``signoff run``.
   * - 17
     - A mismatch sample with a mean at or below zero gives a negative sigma/mean, which would
       pass a row of at most 0.25.
     - high
     - sigma/mean is infinite where the mean is at or below zero.
     - ``tests/test_estimate.py``.
   * - 18
     - A lopsided cell made by lengthening T4 is expected to close the Q = 0 lobe, but on this
       kit the longer device is the stronger one near its threshold and the Q = 1 lobe closes.
       A test that assumed that direction would fail on correct code, and code bent to it
       would swap the lobes.
     - medium
     - The second-simulation test compares each lobe and side by name with the bench and only
       asks that the two differ, and ``tests/test_margins.py`` fixes the lobe names on analytic
       butterflies whose squares are known.
     - ``tests/test_check_benches.py``, ``tests/test_margins.py``.

Cases found while building merbit size
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19
     - The disturb state (WWL high, both write bit lines high) was no row, so a search that
       strengthens T1/T2 for the write margin could return a cell that flips at the end of a
       write (case 12).
     - high
     - Merbit's stability deck measures the disturb butterfly, the search holds it at every
       corner and in its mismatch samples with a 20 mV guard band, and two rows of our own in
       ``signoff/sram8t.toml`` hold 20 mV at every corner and in 40 samples at fs_hot
       (``doc/sizing.md``).
     - ``signoff run`` rows ``disturb_snm`` and ``disturb_snm_samples``; ``merbit check``;
       ``tests/test_check_benches.py`` (Merbit's disturb lobes against ``tests/cases/disturb.sp``
       within 2 mV); ``tests/test_search.py``.
   * - 20
     - Runs of two candidates in one batch have the same deck, corner and seed, so they would
       share a run folder and one candidate could be judged on another's raw files.
     - high
     - Each job of the search carries its candidate's name, which names a folder of its own and
       appears in every error.
     - ``tests/test_search.py`` (two candidates, two folders).
   * - 21
     - A cell that flips with WWL high before its write sweep starts makes the write-margin
       routine refuse the sweep, which would stop a search at the first such candidate.
     - medium
     - The search marks such a candidate infeasible with its reason. ``merbit check`` still
       fails on it, because a row must never read a cell that lost its state as a margin.
     - ``tests/test_search.py`` (a real run whose write sweep starts with Q low).
   * - 22
     - A default search runs some 30,000 decks, and their run folders (about 100 kB each)
       would fill gigabytes of ``build/``.
     - low
     - The search's runner removes a run folder once its traces are read and keeps the folder
       of a run that failed.
     - ``tests/test_size.py`` (no run folder is left after the tiny search).
   * - 23
     - ngspice prints "Warning: Dynamic gmin stepping failed" when its first aid to an operating
       point fails and the next one succeeds. The runner read the word "failed" as trouble, and
       the first default search stopped on a sample that had solved (candidate 9, seed 19 at
       fs_hot).
     - medium
     - A stepping warning is dropped only when a later stepping method of the same solve
       completes with nothing but notes in between. A solve whose last method fails, an
       iteration limit and an aborted analysis still raise.
     - ``tests/test_run.py`` (recovered and unrecovered stepping, both kept as logs).
   * - 24
     - The second default search stopped on a write sweep whose operating point needed ngspice's
       last aid, the transient operating point, after gmin and source stepping had failed. One
       run that cannot finish also stopped a whole search of some 30,000.
     - medium
     - A transient operating point that finishes counts as a recovered solve. A run that still
       fails makes its candidate infeasible, the error goes into the report, and the search
       stops only when most runs of a batch fail.
     - ``tests/test_run.py``, ``tests/test_search.py`` (a failed run and a batch of failures).
   * - 25
     - The start point took the narrowest T7/T8 that meets the read estimate (0.15 um). That
       device needs a dog-bone active area, so the cell grew to 10.64 um2, more than the hand
       sizing's 10.59 um2, and five generations of the third default search found nothing
       smaller: the area is flat in the read width up to 0.30 um, where the step is too far for
       the mutation to see.
     - medium
     - The start point takes the read width of the smallest cell among those that meet the
       estimate (then the narrowest), and half the first population lies within 4 grid steps
       of the start point.
     - ``tests/test_ratios.py`` (the small grid picks 0.30 um over 0.15 um),
       ``tests/test_search.py`` (first population).
   * - 26
     - The search at 0.65 V ended on a cell of 10.68 um2, while the committed 10.49 um2 sizes meet
       every one of its constraints (``merbit judge --vdd-min 0.65``). Its start point missed the
       write bound at 0.65 V and 160 candidates never reached the wider pull-ups. Run again at
       84149d4, it ended on 10.5896 um2; the sizes committed since 26c036c (T3/T5 at 0.155 um) now
       miss its write bound at sf_cold (3.48 against 4), but the earlier 0.185 um pull-ups, at the
       same 10.4904 um2, still meet every constraint (4.50), so the miss stands.
     - low
     - None in this release. The committed sizes stay, and the budget stays a count. Seeding a
       search with the sizes already committed would make its result depend on an earlier run.
     - ``doc/sizing.md`` (stretch rows at 0.65 V), listed as a known weakness.

Review of merbit size
---------------------

One reviewer who had no part in the change read the diffs of ``merbit/search.py``,
``sizing.py``, ``ratios.py``, ``cli.py``, ``run.py``, ``spec.py``, ``check.py`` and the decks, with
``doc/sizing.md`` and the generated report, and ran three of the test files. The tests of
``tests/test_size.py`` and ``tests/test_ratios.py`` and the layout generator were not read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 27
     - One failed stability run of a candidate whose read run passed left a corner without
       margins, and counting the runs the staging saved then raised, which stopped the search.
     - high
     - A candidate whose runs failed has no worst corners and is left out of that count.
     - ``tests/test_search.py`` (a canned runner that fails one run).
   * - 28
     - The search stopped when more than half of a batch's jobs belonged to a failed candidate,
       so one failed sample among a lone candidate's 200 stopped it.
     - medium
     - The stop counts failed runs, not the runs of failed candidates.
     - ``tests/test_search.py``.
   * - 29
     - A butterfly or sweep that could not be measured on one odd candidate stopped the search.
     - medium
     - Such a run counts as a failed run of its candidate.
     - ``tests/test_search.py`` (the same path as a failed run).
   * - 30
     - ``merbit judge`` judged a sizes file the search cannot express (T4/T6 longer than
       0.13 um, unequal pairs, off-grid sizes) as another cell without saying so.
     - medium
     - ``variables_of`` refuses any cell it cannot give back exactly.
     - ``tests/test_search.py``.
   * - 31
     - The report's table of infeasible candidates counted candidates that failed stage 1 also
       against the stage-2 bounds they never ran (11 such in ``doc/sizing_report.md``).
     - medium
     - The generator counts a stage-2 constraint only for a candidate that ran stage 2. The
       committed report was written before and still shows the old count, as
       ``doc/sizing.md`` says.
     - Reading of the generator; no test.
   * - 32
     - Forty equal samples, as from a run without the mismatch library, give an infinite
       mu/sigma bound and pass.
     - low
     - The search marks such a candidate failed. ``merbit crosscheck`` already fails a zero
       sigma for ``merbit check``.
     - ``tests/test_search.py`` (canned samples that are all equal).
   * - 33
     - ``merbit check --samples 3`` printed a 40-sample row as passed with no word of the count;
       ``merbit size`` wrote the sizes file before its check had passed; a configuration that
       includes itself recursed without a message; the disturb corner was explained by the NMOS
       devices, which are equally fast at fs.
     - low
     - The status names the count; the pick is written to the sizes file only after the check
       passes; the include loop is an error; the reason names the slow pull-ups.
     - ``tests/test_check.py``, ``tests/test_spec.py``, ``doc/sizing.md``.

Cases found while building the arrays
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - Magic's GDS input closes gaps of up to 220 nm between Via1 cuts, so the WBL vias of two
       mirrored columns, exactly V1.b apart, became one contact and shorted WBL0 to WBL1 in LVS.
       The 2x2 tile never puts two WBL sides together.
     - high
     - The WBL track sits 5 nm further in, so the two cuts are 230 nm apart.
     - lvs of both arrays in ``signoff run``.
   * - 35
     - A strap row at the array edge leaves its NWell 0.595 um wide (NW.a) and its NWell tie
       55 nm from the well edge (NW.e).
     - medium
     - The dummy rows lie outside the strap rows, so every strap meets bitcells on both sides.
     - drc of both arrays; ``tests/test_arrays.py`` (row plan).
   * - 36
     - The bit-line ties of two mirrored dummy-column cells put their Via1 cuts 20 nm apart across
       the VDD rail (V1.b), and the WBLB and RBL tie pads 170 nm apart (M1.b).
     - medium
     - The cut sits 110 nm inside the cell edge, and the pads take their V1.c1 endcap along the
       bit line.
     - drc of both arrays.
   * - 37
     - An outer rail drawn as wide as its via pad left a 100 nm notch beside the tie pad of the
       corner dummy (M1.b).
     - low
     - The outer rail keeps the width of the cell rail, and its via sits on a track of its own.
     - drc of ``sram8t_array_16x16``.
   * - 38
     - laygo2's GDS writer drops instance transforms, so its array would come out unmirrored.
     - high
     - The export step writes the laygo2 design through klayout.db.
     - lvs of both arrays.
   * - 39
     - Own checks of LU.b and of the wide-metal spacing were planned (pending rows
       ``merbit:check:lu_b`` and ``merbit:check:wide_space``).
     - low
     - Dropped. The kit's DRC deck that ``signoff`` runs executes LU.a, LU.b and M1.e to M5.i on
       every listed cell, as its DRC log shows, so an own check would repeat a sign-off check.
     - drc of every cell in ``signoff run``.

Review of the arrays
--------------------

One reviewer who had no part in the change read the diffs of ``layout/``, ``cells/make_cells.py``,
the typed array netlists, ``tests/test_arrays.py``, ``tests/test_straps.py``, the two layout faults,
``signoff/``, the Makefile and ``tools/kpex/``, drew 8x8 arrays for 200 random legal sizings and
16x16 arrays for 26 more, and checked them with klayout.db (spacing, Via1 gaps, the 5 nm grid,
connectivity from the top-cell labels). No kit DRC or LVS was run on those sizings. ``merbit/``
beyond its area calls, ``tools/kpex`` runs and the extraction logs were not read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 40
     - A gate length of an odd multiple of 5 nm (0.145 um, as in the 0.65 V pick) drew edges off
       the 5 nm grid and put the T8 and T7 gates 179 nm apart (Gat.b), with no error.
     - high
     - Each gate has a left half on the grid and a right half that takes the extra 5 nm; the NWell
       edge and the labels are snapped to the grid too.
     - ``tests/test_layout.py`` (odd lengths: every vertex on the grid, the T8 to T7 gap).
   * - 41
     - Rounding the cell height up to 20 nm changes the area of other sizings by up to 0.07 um2, so
       the committed sizing reports no longer match what the generator draws for their other rows.
     - medium
     - The rounding stays, because the half-height strap row and the centres of its supply bands
       must lie on the grid. The committed sizes are unchanged. ``doc/sizing.md`` says so.
     - Reading; ``signoff run`` area of ``sram8t_cell`` (10.49 um2).
   * - 42
     - ``README.md`` and ``doc/bitcell.md`` named ``doc/arrays.md`` before it was written.
     - medium
     - ``doc/arrays.md`` is written.
     - Reading.
   * - 43
     - The bit-line pins sat at the bottom next to row 0, while the plan puts row 0 far from the
       precharge.
     - medium
     - The bit-line pins are on the top edge, so row 0 is the row farthest from them.
     - ``tests/test_arrays.py`` (pins at their edges).
   * - 44
     - The dummies had no defined state: a dummy holding Q = 1 in a dummy column draws current from
       VDD on every read, and a leakage operating point could settle anywhere.
     - medium
     - Every dummy ties its QB strap to the VDD rail, so it holds Q = 0 and its read stack is off.
     - lvs of both arrays; ``tests/test_arrays.py`` (typed netlist).
   * - 45
     - ``layout/array.py``, run as a script, hides the standard ``array`` module from any package
       that imports it.
     - low
     - The script drops its own folder from the module path and imports the technology from the
       project's root. The name stays, as the plan gives it.
     - Reading.
   * - 46
     - Two tests restated the generator's own rules. A new test that compares the prBoundary with
       the bounding box then found the arrays' prBoundary half a row short at the top.
     - medium
     - The prBoundary reaches the top of the last dummy row. Drawing errors of the strap cell are
       left to drc and lvs in ``signoff``.
     - ``tests/test_arrays.py`` (bounding box and prBoundary).
   * - 47
     - The strap check counts core rows by their ``WWL<n>`` labels only, so a row that lost its
       label would not be counted, and it asks for one NWell tie of any size.
     - low
     - Not mended then. A missing label fails lvs of the array, which ``signoff`` runs. Rule names
       in the strap cell's comments were corrected and dead code removed. The row count was mended
       later as case 69. The tie size is still not checked.
     - Listed weakness (tie size); ``tests/test_straps.py`` (row count).
   * - 48
     - ``rbl_via_open.patch`` found its via by exact centre and would erase nothing after a change
       of geometry, which would read as a fault not caught.
     - low
     - The patch stops with an error unless it erases exactly one cut.
     - ``signoff run`` faults.

Cases found while building the array benches
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 49
     - On the extracted 16x16, with its 9585 coupling capacitors, ngspice's default Sparse 1.3
       solver took about 6 s for each factorisation. The read bench had not finished after 13 CPU
       minutes, so the ten corners of three benches could not run in CI.
     - high
     - The read, write-margin, pattern and load benches of the array select KLU with
       ``.option klu``. The read bench gives the same delay on the schematic array with either
       solver. The leakage bench stays on Sparse, because its 1 ms Gear run stops with
       "Timestep too small" under KLU, and it takes about 15 s on Sparse.
     - ``signoff run`` bench times in ``doc/arrays.md``.
   * - 50
     - The read bench let go of the precharge 0.2 ns after WBLB15 returned to VDD. On the extracted
       array that edge couples RBL15 some 80 mV above VDD, and the read started from there, so the
       delay at ss_cold came out 1.884 ns instead of 1.717 ns.
     - medium
     - The precharge holds RBL15 for 2 ns after the last write edge. The bench prints
       ``rbl_start_v``, the level of RBL15 as RWL0 rises.
     - ``signoff run`` spec item ``read_delay``; ``tests/test_read_bench.py``.
   * - 51
     - Merbit's read column took its RBL wire from the 2x2 tile and read 1.498 ns at ss_cold,
       while the read bench on the extracted 16x16 reads 1.717 ns. Nothing compared the two.
     - medium
     - The column now takes the load per cell that the layout of the 16x16 adds (``rbl_cap``
       bench, extracted against schematic), and ``merbit crosscheck`` fails unless Merbit's read
       delay at ss_cold is 0.80 to 1.05 of the bench's. The rest of the gap is the precharge
       device, the read buffer and the charge the precharge leaves on RBL, which Merbit's column
       does not have.
     - ``make crosscheck`` in ``make test``; ``tests/test_crosscheck.py``.
   * - 52
     - With the factor of 2 that the read bench's edge test first used, a 10 % / 90 % measurement
       came out 2.12 times the hand figure, so the test would miss it after a small change of the
       cell.
     - low
     - The test holds the bench to 0.8 to 1.25 times the hand figure, which the 50 % measurement
       meets at 1.07.
     - ``tests/test_read_bench.py``.
   * - 53
     - The hold butterfly needs both storage nodes forced, which only the cell's own ports allow, so
       it cannot be rerun on the array, where Q and QB are inner nets.
     - low
     - The hold SNM stays on the extracted cell, and the array reruns the write margin, which needs
       only the bit lines and a probe of the storage nodes.
     - ``signoff run`` spec items ``hold_snm`` and ``write_margin_array``.
   * - 54
     - The pattern bench's planted error stops one write of one bit. It shows that the comparison
       counts a wrong bit, but no planted case makes the read path itself deliver a wrong bit.
     - low
     - Not mended. The read bench and ``read_delay`` cover the read path at every corner.
     - Listed weakness.

Review of the array benches
---------------------------

One reviewer who had no part in the change read the diff of ce6e36f in full: the array decks and
the pattern generator, their tests and fault patches, the changes to ``merbit/crosscheck.py``,
``merbit/cli.py`` and ``signoff/sram8t.toml``, the array and cell schematics, and the sign-off logs.
The reviewer ran the read and load benches on the schematic and one load run on the extracted array,
and did not run the pattern, write-margin or leakage benches, pytest or ``merbit check``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 55
     - The read bench searched RBL15 for its fall from the start of the run and never checked the
       level of RBL15 as RWL0 rose. With a 30 kOhm leak on RBL15 the guard passed and the bench
       printed a delay of -0.209 ns, which the row would pass.
     - high
     - The measurement starts at 5.3 ns, and the bench gives no delay unless RBL15 is above
       0.95 VDD as RWL0 rises.
     - ``tests/test_read_bench.py`` with ``tests/faults/read_rbl_leak.patch``.
   * - 56
     - The extracted array has no wire resistance, so the far cell adds no wire delay, and the write
       sweep on the array, a DC analysis, reduces to the lone cell (165.381 against 165.89 mV).
     - medium
     - Not mended. By hand the RC of RWL0 and RBL15 is below 1 ps against 1.7 ns, so extracting
       resistance would not move the figure. ``doc/arrays.md`` says what the array's write rerun
       shows and what it does not.
     - ``doc/arrays.md``, Benches on the extracted 16x16.
   * - 57
     - Merbit's RBL load and the read test take 23.473 fF from one run, and nothing would notice a
       change of the layout's load.
     - medium
     - The row ``rbl_load_taken`` holds the extracted load at ss_cold to 23.0 to 23.95 fF, within
       2 % of the figure taken.
     - ``signoff run`` spec item ``rbl_load_taken``.
   * - 58
     - The pattern test ran at ss_hot under a comment that called it the slowest corner; ss_cold
       reads slower.
     - medium
     - The test runs at ss_cold.
     - ``tests/test_pattern.py``.
   * - 59
     - Comments pointed at sections of ``doc/arrays.md`` that were not written yet.
     - low
     - The sections are written.
     - Reading.
   * - 60
     - The comment on Merbit's RBL load called the difference of the two runs wire and drain
       diffusions, although the wiring alone is 17.25 fF, more than the 16.67 fF difference.
     - low
     - The comment says wire and the change from the model's diffusions to the drawn ones.
     - Reading.
   * - 61
     - The pattern generator's comment said each walking kind falls on three even and three odd
       columns in both rows. That holds for the two rows together only.
     - low
     - Reworded.
     - Reading.
   * - 62
     - The leakage row is a stretch row, so a run without a figure is only noted and fails nothing.
     - low
     - Not mended. ``tests/test_leak.py`` checks that the deck prints its figure on the schematic,
       and the figure of each run stands in ``doc/arrays.md``.
     - Listed weakness.

Review of main at 90c6747
-------------------------

An audit of Merbit's and the strap check's code found five places where our own checks passed, or
printed a figure, on input they should refuse. Each case was written as a test first. The tests fail
on the tree before the mends (24 of them at 26c036c, run with the new tests on the old code) and
pass after.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 63
     - ``make crosscheck`` compared signoff's sigma/mean with Merbit's whatever the sample counts,
       and a spread of fewer samples widens the accepted ratio, which could hide a real difference.
     - medium
     - Both spreads must have the row's own sample count.
     - ``tests/test_crosscheck.py``, spreads of 39, 41 and 20 samples.
   * - 64
     - Many candidates share the least area because the layout quantises it, and the pick among
       them followed the read delay alone. A run at 90c6747 gave up 20 mV of write margin at
       sf_cold (165.9 to 146.1 mV) for 2 % of read delay.
     - high
     - Among the feasible candidates of least area, the pick has the greatest least slack, each
       row's worst figure over the row's own limit, and then the faster read. The sizing report
       states the rule and gives the runner-up's figures.
     - ``tests/test_search.py``, two tied candidates in both orders; ``tests/test_size.py``, the
       report's section.
   * - 65
     - ``merbit crosscheck`` let a second line of the same row and corner in signoff's values.csv
       replace the first, so a failing layout figure followed by a passing one on another netlist
       passed. The netlist column was never read.
     - high
     - A repeated row and corner is refused, and every line taken must be on the layout.
     - ``tests/test_crosscheck.py``, both orders, a schematic line and a table without the column.
   * - 66
     - A row with both a minimum and a maximum was judged on its lower bound only. Values 3.0 and
       0.6 against 0.5 to 2.0 passed in either order.
     - medium
     - Such a row passes only if every value holds both bounds, and its figure is the value
       farthest outside either. The planted estimator fault was written again for the new code.
     - ``tests/test_estimate.py``, both orders and just past either bound; ``tests/test_spec.py``.
   * - 67
     - ``stretch = "false"``, a string, counted as true, so a failing binding row was printed as a
       missed stretch row and ``merbit check`` called every row met.
     - medium
     - A ``stretch`` that is not a TOML boolean is refused.
     - ``tests/test_spec.py`` and ``tests/test_check.py``.
   * - 68
     - ``merbit check --rows cell_area_small`` judged only a stretch row, missed it, and still
       printed "every row met" with exit 0.
     - medium
     - A run that judges no binding row fails, and the summary names the missed stretch rows.
     - ``tests/test_check.py``.
   * - 69
     - With the middle strap row's Activ removed and the labels WWL8 to WWL15 removed as well, the
       16x16 passed the strap check with 8 core rows (case 47).
     - medium
     - Core rows are counted from the placed bitcells, and WWL0 to the last row must each label
       exactly one core row.
     - ``tests/test_straps.py``, that case on the built 16x16 and four synthetic ones.
   * - 70
     - ``make size`` at 26c036c picked T3/T5 at 0.155 um with 151.5 mV of write margin at sf_cold.
       The earlier sizes, T3/T5 at 0.185 um, draw the same 10.4904 um2 and give 165.9 mV, but this
       run never simulated them. Pull-ups narrower than the contact pad cost no area, and the
       search's objectives (area, read delay) reward no margin, so the search does not move along
       that free direction and the pick can only choose among what it visited.
     - medium
     - Not mended. The pick rule of case 64 takes the most slack among the visited cells of least
       area. Making slack an objective of the search, or a last step over the free sizes around the
       pick, changes the plan and is left to a later issue. The committed sizes are this run's pick,
       so report, sizes and front come from one run. The cost shows at 0.65 V as well: the 0.155 um
       pull-ups miss the 0.65 V search's write bound at sf_cold (3.48 against 4), which the 0.185 um
       ones meet (4.50), ``merbit judge --vdd-min 0.65`` at 84149d4 (case 26).
     - Listed weakness; ``doc/sizing.md``.
   * - 71
     - With the pull-ups at 0.155 um, the read bench on the extracted 16x16 stopped its transient at
       0.1 ps (timestep too small on the branch of a voltage-controlled source that copied the
       write pulse to WWL15) at 8 of the 10 corners, so ``read_delay`` had no figure there.
     - high
     - Every word line of the write phase has its own PWL source. Run again on signoff's decks of
       that run, all ten corners give a delay, and the two that ran before give the same figure
       (0.8406 ns at fs_cold, 1.3450 ns at sf_cold). The pattern and array write benches still copy
       pulses through such sources and ran at every corner; the case stands as a risk for them.
     - ``signoff run`` spec item ``read_delay`` at every corner.
   * - 72
     - pytest ran serially (320 s on 8 cores at ce6e36f), and the plan's budget left about 5 of the
       60 minutes on two cores once the decoder, the co-simulation and the long read are added.
     - medium
     - pytest runs one worker a core with pytest-xdist and ``--dist loadscope``, each worker's
       runs in their own folders and each ngspice run on one thread. Measured whole ``.ci/run``:
       650 s on 8 cores (c574ce3) and 1605 s under ``taskset -c 0,1`` (84149d4), pytest 213 and
       354 s. The two-core projection with the blocks to come is about 55 min, so the margin stays
       thin; the levers are named in ``doc/run_report.md``.
     - ``doc/run_report.md``, both runs and the projections.

Crossing runs
-------------

``make crossings`` (``doc/crossings.md``) ran every bench of the cell and the 16x16 at 1.2 V at all
ten corners, the mismatch rows at 1.2 V, the array benches on wiring capacitance raised by 15 % at
ss_cold and sf_cold and lowered by 15 % and to kpex's 0.71 at ff_hot, and the read on the 16x16
extracted with R and C. Every row held at 1.2 V and on the scaled wiring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 73
     - At the hot corners' own 125 C and 1.2 V the 16x16 draws 2.615 uA at ff_hot, above the
       2 uA of the stretch row ``array_leakage``, which the specification sets at tt and 27 C.
     - low
     - Not mended. The row holds where it is specified (8.41 nA). Less subthreshold leakage at
       ff_hot needs longer channels on every device, which costs cell area that no row asks for.
     - ``signoff/pending`` (``merbit:crossing:leak_125c``); ``make crossings``, run ``leak_hot``.
   * - 74
     - ``read_delay`` at ss_cold has 14 % of margin and 0.69 % of delay for each 1 % of wiring
       capacitance. It fails at about 1.24 times Magic's wiring, and reads 1.895 ns at 1.15.
     - medium
     - No mend at the chosen factor. Magic's RBL15 is 1.27 times the hand figure and 1.40 times
       kpex's, so the true load is more likely below Magic's figure than above it. A layout change
       that adds RBL wiring shows first in ``rbl_load_taken``, which allows 2 %.
     - ``make crossings``, runs ``wiring_high`` and ``read_1.20`` to ``read_1.30``.
   * - 75
     - CI extracts capacitance only. With Magic's R and C netlist the read at ss_cold is
       1.7224 ns against 1.7177 ns (+0.27 %, 4.7 ps) in the run at be0995d, 2.7 ps of it in the VDD
       and VSS meshes (1.7223 or 1.7224 ns in four earlier runs of the same netlist).
       A review run of that netlist had not finished within 30 minutes; here it took about 200 s on
       one core, with the deck's own KLU option.
     - low
     - None needed. CI keeps the capacitance-only netlist; the R and C read stays in
       ``make crossings``.
     - ``make crossings``, runs ``rc_read`` and ``rc_signals``.
   * - 76
     - The write margin in the array is a DC sweep, so the wiring crossings cannot move it; its
       figure there repeats the nominal one.
     - low
     - None. The array's capacitance matters to writes in the pattern bench, which runs on every
       factor with no error.
     - ``make crossings``, runs ``wiring_high``, ``wiring_low`` and ``wiring_kpex``.

Cases found while building the decoder
--------------------------------------

``sram8t_dec4to16`` and its drivers on the schematic, the decode bench on the lumped load of the
extracted 16x16, and ``merbit size-decoder`` (``doc/decoder.md``, ``doc/decoder_report.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 77
     - Case 12 of the shared review: a WE pulse on row n couples through the 18.23 fF between
       WWL n and RWL n and lifts RWL n, which the specification counts as a wrong line above
       80 mV. The logical-effort start reached 76.5 mV at sf_hot.
     - high
     - The bench keeps every coupling of Magic's netlist on the lumped load, and the search holds
       the function glitch under 10 % of VDD with a 10 % guard (72.7 mV). The pick holds RWL with
       a wider read-driver NMOS, worst 62.6 mV at sf_cold. The count is the specification's.
     - ``signoff run`` item ``decoder_wrong_lines`` on the schematic at all ten corners;
       ``merbit check-decoder`` in ``make check``; ``make crossings`` runs ``decode_glitch`` with
       the wiring raised 15 % at ff_hot and sf_hot.
   * - 78
     - Case 10 of the shared review: the decode time sets the macro's cycle, and the array
       pattern's 5 ns does not carry over.
     - high
     - ``decode.delay_ns``, ``decode.release_ns`` and ``decode.enable_ns`` are printed at every
       corner and tabled in ``doc/decoder.md`` as the inputs of the macro's timing budget (1.950,
       1.823 and 0.697 ns at ss_cold).
     - The decode bench; the budget itself is the macro's (pending ``merbit:macro:*``).
   * - 79
     - Each enable pin carries 16 NAND2 inputs (55.6 to 98.8 fF). Driven by a 1.2/2.0 um inverter,
       WE fell so slowly at ss_cold that WWL's tail reached into the following RE pulse at 342 mV,
       three wrong lines.
     - medium
     - The bench drives the enables with 4.8/8.0 um inverters and the address pins with
       1.2/2.0 um, fixed in um whatever the decoder's sizes. The macro must drive WE and RE at
       least as hard, which its timing budget will state.
     - The decode bench's function phase; ``doc/decoder.md`` (Decode bench).
   * - 80
     - A multi-bit address change passes through other addresses for a moment. With both enables
       high a candidate of the trial search lifted RWL2 to 837 mV in 0000 to 0011 at sf_hot.
     - medium
     - This is why the port rule keeps A stable while an enable is high (case 11). The decode
       phase prints the peak as ``decode.glitch_mv`` and counts nothing, since the specification's
       count is taken with one enable pulsing after the address settles. The pick's peak is
       25.2 mV (sf_hot).
     - The decode bench's decode phase; the Verilog model later (pending ``merbit:view:verilog``).
   * - 81
     - At ss_cold 0.8 V the inverter's parasitic delay is 7.9 tau, so the six stages' parasitic
       delay alone is 1.426 ns, and logical effort puts the path's minimum at 1.975 ns for a
       unit-inverter input, over the 1.5 ns of the stretch row.
     - low
     - Four tries are reported. An input stage of four unit inverters with skewed gates gives
       1.395 ns at ss_cold with 1.84 times the pick's area, past the sizer's stated factor of
       1.5, and the pick stays at 60.5 um2.
     - ``signoff/pending`` (``merbit:stretch:decoder_delay_fast``); ``doc/decoder_report.md``.
   * - 82
     - The decode deck with the extracted 16x16 as load had not finished after 30 minutes at
       ss_cold.
     - low
     - The array variant runs with KLU and both decks save only the vectors the figures need. It
       took about 4 minutes, and the lumped load came within 2 % of it in delay and glitch at
       ss_cold and sf_cold.
     - ``signoff sim signoff/decode_array.toml decode_array``, runs in ``doc/decoder.md``.
   * - 83
     - The hand FO4 from C dV / I (0.194 ns) lies 55 % above the simulated FO4 after an input
       step (0.125 ns), because it counts the drains as much again as the inputs.
     - low
     - None. The test band, simulated over hand between 0.5 and 0.9, still fails on a factor of
       2 either way. The logical-effort prediction of the whole path is 1.975 ns against 1.913 ns
       simulated for the start.
     - ``tests/test_decode_bench.py``.
   * - 84
     - The decoder adds 606 s to ``.ci/run`` on two cores (2211 s at 99b9b7e). Its planted fault
       reruns the decode bench at all ten corners, about 4.5 minutes where the budget had taken
       one, so the macro's benches would bring the two-core run to about 60 of the 60 minutes.
     - medium
     - Not mended yet. The levers are a longer maximum step in the quiet phases of the decode,
       cosim and long-read benches and the write_array bench's sweep step (``doc/run_report.md``);
       no corner is dropped and no fault is taken out.
     - ``doc/run_report.md``, the two runs at 99b9b7e.

Review of the decoder
---------------------

One reviewer who had no part in the change read the uncommitted decoder work: the new modules,
decks, scripts, configurations and the fault in full, the diffs of the changed files, and the
typed schematic, the decode deck and the new tests in part. It ran the fast tests and two short
decode stimuli of its own, at ss_cold and at ff_hot with the wiring raised 15 %. It did not run the
full bench, signoff or the array variant.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 85
     - ``signoff/pending`` kept the decoder rows with the words "not built yet". Since a failing
       item under a pending row is open rather than failed, a decoder that missed a row on the
       schematic would not fail CI.
     - high
     - signoff holds a row met on the schematic open until the layout exists, so the rows stay
       listed with the schematic's figures. ``merbit check-decoder`` runs the full bench at every
       corner in ``make check`` and fails CI on a missed row. The R and C crossing row was added.
     - ``make check``; ``tests/test_decoder.py`` (the verdict just either side of 3 ns).
   * - 86
     - The crossings raised the wiring only at the slow corners, but the coupled glitch is largest
       at the fast ones: RWL15 reached 73 mV at ff_hot with the wiring raised 15 %.
     - medium
     - ``make crossings`` gains ``decode_glitch``, the wiring raised 15 % at ff_hot and sf_hot.
     - ``make crossings`` (``doc/crossings.md``).
   * - 87
     - The bench's pin drivers were sized from the decoder's own input stage, so a larger input
       stage brought a stronger bench driver, and nothing charges the search for the load on the
       address pins (A0 carries eight NAND3 inputs directly).
     - medium
     - The drivers are fixed in um. The report prints each pin's gate capacitance. The search still
       has no bound on the pins' load; the macro's address drivers will be sized for it.
     - ``doc/decoder_report.md``; the listed weakness stands for the macro's periphery.
   * - 88
     - Only a device's total width was held to the 5 nm grid, so fingers such as 1.865 um in four
       could not be drawn equal.
     - low
     - Every finger lies on the grid: the sizer rounds each width to a multiple of its finger
       count, and the sizes file refuses a finger off the grid.
     - ``tests/test_decoder.py`` (sizes file, start sizes).
   * - 89
     - A candidate was called a stretch pick from the short stimulus alone.
     - low
     - The full bench checks the pick's delay against the stretch limit, and the report says when
       only the short stimulus met it.
     - ``merbit/decoder_sizing.py``; the committed run reached the binding limit only.
   * - 90
     - The planted row swap trips three clauses at once, and no planted case needs the same-row
       clause alone.
     - low
     - A second planted case feeds row 9's read NAND2 from WE. Only the same-row clause and the
       selected line's level see it, and it gives two wrong lines at tt_hot.
     - ``tests/test_decode_bench.py`` with ``tests/faults/decoder_read_on_we.patch``.
   * - 91
     - Logical effort is measured on the input next to the output, the fastest one, so the start
       is optimistic for the A1 and A0 inputs lower in the NAND3 stack.
     - low
     - None. The search and the full bench measure every transition, and the worst one is the MSB
       path that the prediction follows (1.975 ns predicted, 1.913 ns simulated for the start).
     - The decode bench's 27 decode steps.

Decoder layout
--------------

Cases found while drawing ``sram8t_dec4to16`` on the array's row pitch and taking it through
``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 92
     - The sizer's finger budget kept only half the Activ spacing at each row edge. Mirrored rows
       put their gates' end caps face to face there, so the 0.615/1.035 um fingers of the first
       sizing could not be drawn.
     - high
     - Each edge keeps an end cap and half the poly space, which leaves 1.32 um (0.49/0.83 um).
       The decoder was sized again (``make size-decoder``, 31.4 min).
     - ``tests/test_decoder.py`` (finger budget), ``tests/test_decoder_layout.py`` (row plan),
       drc of ``sram8t_dec4to16``.
   * - 93
     - A NAND2 folded into several fingers per stacked device cannot be drawn in one row: every
       input's poly runs straight through NMOS and PMOS, and the stack's inner nodes would have to
       be joined across the output straps.
     - medium
     - A stacked gate of several fingers is drawn as one-finger units side by side, each with its
       own stack, and the schematic types the units too. The sizes file refuses unequal NMOS and
       PMOS counts. A first resizing held every stack to one finger, which left the NOR2 products
       too weak for the address lines' wiring (below).
     - ``tests/test_decoder.py`` (units, row gates); lvs of ``sram8t_dec4to16``.
   * - 94
     - The implant of a well was left out after its last tie (the loop's closing segment was
       skipped), so the read drivers' PMOS became N+ in the VRWL well and Magic joined every RWL to
       VRWL. The kit's DRC passes N+ Activ in an NWell, since that is a tie.
     - high
     - The closing segment is drawn. Found by LVS on a trial layout before the sizing finished.
     - lvs of ``sram8t_dec4to16`` in ``signoff run``.
   * - 95
     - Where a row's VDD edge faces a strap-row gap and no mirrored row, pSD.i (0.3 um past the
       PMOS gates) and NW.c fail at the edge.
     - low
     - pSD reaches 30 nm and the NWell 40 nm past the row edge.
     - drc of ``sram8t_dec4to16``.
   * - 96
     - The Metal2 stubs of two mirrored rows up to their top Metal3 track meet at the shared VDD
       edge, 130 nm apart.
     - medium
     - The top track's via takes its Metal2 end caps to the sides. The generator also checks every
       pair of stubs for Mn.b before drawing.
     - drc of ``sram8t_dec4to16``; ``check_stubs`` in ``layout/decoder.py``.
   * - 97
     - The read drivers' PMOS sit on VRWL and need a well of their own, 1.8 um (NW.b1) from the VDD
       well in every row.
     - low
     - None. The gap costs 3.8 um of every row's width and holds the ties and the WE and RE lines.
     - drc of ``sram8t_dec4to16``.
   * - 98
     - A cell 40 nm shorter than today's leaves the decoder rows too low for the committed fingers
       and, with narrower fingers, four Metal3 tracks where the product rows need five.
     - low
     - The generator refuses with the reason. A shorter cell needs the sizer run again and a
       product row split in two.
     - ``tests/test_decoder_layout.py`` (shorter cell).
   * - 99
     - A short between a row's WWL and RWL, or between neighbouring lines, would pass the schematic
       benches unseen.
     - high
     - A planted fault shorts WWL5 and RWL5 at the decoder's edge and must fail
       ``lvs:sram8t_dec4to16``.
     - ``[[fault]]`` with ``tests/faults/decoder_wordlines_shorted.patch``.
   * - 100
     - With the layout signed off, ``merbit check-decoder`` in ``make check`` simulated the schematic
       at ten corners a second time.
     - low
     - It left ``make check`` and stays as ``make check-decoder``. CI no longer simulates the
       decoder's schematic, only its extraction.
     - ``signoff run`` (decode bench on the extracted decoder).
   * - 101
     - The sizer saw no wiring inside the decoder. On the first layout the address and product lines
       carried 13 to 38 fF of Metal2 and Metal3 each (A0 37.6 fF against 14.2 fF of gates, m3
       24.4 fF against 5.5 fF), and the extracted decode bench missed both rows at ss_cold (three
       selected lines that never rose) and took 4.60 ns at tt_cold against 1.54 ns on the
       schematic.
     - high
     - Merbit's own decode runs add every capacitor of the decoder's last extraction to its
       schematic (``merbit/decks/decoder_wiring.toml``, written by ``make decode-load``), the lines
       end at their last via, and the decoder was sized again on that model.
     - The decode bench on the extracted decoder in ``signoff run``;
       ``tests/test_decoder.py`` (wiring table against a fresh extraction).
   * - 102
     - With the extraction's capacitors on the schematic, the first layout's sizes gave 4.03 ns at
       tt_cold against 4.60 ns extracted (12 % short), the rest being the devices' own diffusion,
       which the schematic's devices estimate and the extraction measures.
     - medium
     - The search's delay guard went from 10 % to 20 %, so the pick leaves room for it.
     - ``tests/test_decoder.py`` (guard either side); the extracted table in ``doc/decoder.md``.

Review of the decoder layout
----------------------------

A reviewer with no part in the decoder's layout read its diffs (the generators, the sizing changes,
the configurations and the documents) and summed the wiring table. The reviewer ran no tool.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 103
     - The wiring table of one layout served the sizing of the next, and nothing extracted the
       decoder again after a sizing.
     - high
     - ``make size-decoder`` and ``make size`` end with ``make decode-load``, which extracts the
       new layout and writes the table again, and the test of the table fails until it matches.
       The sizing and the extracted figures are compared at ss_cold in ``doc/decoder.md``.
     - ``tests/test_decoder.py`` (wiring table against a fresh extraction).
   * - 104
     - The extraction was 14 % slower than the schematic with its wiring (4.60 against 4.03 ns),
       measured at tt_cold only, so a 20 % guard leaves little for a stale table or other corners.
     - high
     - The ratio is measured again on the committed layout at ss_cold, with the diffusion's part
       taken apart by ``tools/decode_without_wiring.sh`` (``doc/decoder.md``).
     - The extracted decode bench in ``signoff run``.
   * - 105
     - True and complement address lines run side by side, so a change of A0 sees its neighbours
       swing the other way.
     - medium
     - The lines sit two Metal2 pitches apart and the Metal3 tracks keep overlapping nets off
       neighbouring tracks where they can, which took A0 from 37.6 to 24.3 fF. The order is kept.
     - ``make decode-load`` (the table's totals).
   * - 106
     - The product lines run from the rows under the array to the top rows, and a NOR2's series
       PMOS drives them.
     - medium
     - None in this layout. Moving m2 and m3 above the array, or a NAND2 and inverter per product,
       is left for a later layout.
     - The extracted decode bench.
   * - 107
     - The stated pin loads counted gates only, while the lines' wiring is larger.
     - medium
     - ``doc/decoder.md`` gives both.
     - ``doc/decoder.md`` (Layout).
   * - 108
     - The planted fault is a Metal3 short; no test places the decoder against the array, so a pin
       off in x or a well too close to the array's would pass until the macro.
     - low
     - A test places the decoder left of the 16x16 and checks that each word line meets the
       array's on Metal3 and that the wells keep NW.b1. A shifted pin or a merged well has no
       planted fault.
     - ``tests/test_decoder_layout.py`` (abutment).
   * - 109
     - The distance from a PMOS to its well's tie is not checked by the generator.
     - low
     - None. The kit's LU.a runs in ``signoff``'s DRC.
     - drc of ``sram8t_dec4to16``.
   * - 110
     - VDD and VSS reach the drivers over up to 20 um of the rows' Metal1 rails, whose drop the
       capacitance-only extraction does not see.
     - low
     - None now. The R and C crossing runs the decoder with wire resistance.
     - ``make crossings`` (``rc_decode``).
   * - 111
     - Capacitors on a stack's inner nodes are left out without a word once the gate is split into
       units, and the start sizes would ignore the wiring of a product line the table lacks.
     - low
     - Only inner nodes of stacks may be left out (a few aF each), and a product or complement
       line without a capacitor in the table now stops the sizing.
     - ``tests/test_decoder.py`` (netlist with wiring).
   * - 112
     - WE drives the device next to VSS in the write NAND2, the slower input for the enable time.
     - low
     - None. The row's select is the later input on the decode path, which sets the binding row.
     - ``decode.enable_ns`` in the extracted bench.
   * - 113
     - ``merbit size-decoder`` on the schematic with the decoder's wiring found no feasible
       candidate in the first generation of two runs, whose starts by logical effort left the
       address and product lines far too weakly driven, so the committed sizes are not the
       search's.
     - high
     - The sizes were set by hand from the stage delays of the slow path and checked by
       ``merbit check-decoder`` and on the extraction. Logical effort for a path with wire loads
       on its middle stages, and a search seeded from a sizes file, are left for the sizer.
     - The extracted decode bench in ``signoff run``; listed in ``doc/decoder.md``.
   * - 114
     - The decoder of the committed sizes has 1408 devices and 1798 capacitors once extracted, and
       one decode run took five to eight minutes, which the two-core budget cannot take twenty
       times (the rows and the row-swap fault).
     - high
     - The decode deck runs with KLU, which gave the same figures in a third of the time.
     - ``doc/run_report.md`` (CI times).
   * - 115
     - The planted row swap changed only the schematic's script. With the decoder laid out, signoff
       simulates the extraction, which the patch left unchanged.
     - high
     - The patch swaps the rows in the layout generator too, so LVS matches and the decode bench
       on the extraction must see the wrong lines.
     - ``[[fault]]`` with ``tests/faults/decoder_swapped_rows.patch`` (build ``make cells layouts``).
   * - 116
     - On two cores ``.ci/run`` no longer ends within 60 minutes: the spec check took 1746 s and the
       row-swap fault's ten decode runs were still going after 53 minutes.
     - high
     - None yet. The levers are a longer maximum step in the decode bench outside the edges, the
       row-swap fault at the corners where its wrong lines show, and a smaller decoder.
     - ``doc/run_report.md``; six cores took 33.4 minutes.


Own checks on bad input, and the two-core budget
------------------------------------------------

Each of cases 117 to 124 was reproduced on main at de538c5 by a small probe that called the
project's function on made-up waveforms, tables, shapes or netlists, and each has a test that fails
on that code. Rows 125 to 131 are the levers of the two-core budget and what is left of it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 117
     - The decode measurement keyed each step by its transition, so where the full stimulus repeats
       one (1111 to 0000 at 80 and 115 ns, 0000 to 0011 at 90 and 120 ns) the second step's figures
       replaced the first's. Row 0 selected 3.5 ns late at 80 ns only gave 0.595 ns.
     - high
     - Every step is keyed by its start as well, so every edge of every step is measured (4.07 ns
       for that case). A transition that repeats keeps the greater of its energies. On the
       committed decoder no judged figure moved at any corner.
     - ``tests/test_wordlines.py`` (a repeated transition late in either step); the table in
       ``doc/decoder.md`` (Measurement mended).
   * - 118
     - A selected line left high after its enable fell in the last function slot (RWL15 after RE)
       counted no wrong line and no glitch, while the same fault one slot earlier counted two.
     - high
     - A selected line still above 10 % of VDD at the end of its enable's part of the slot is a
       wrong line, in every slot.
     - ``tests/test_wordlines.py`` (the last slot's WWL and RWL, just either side of 10 %).
   * - 119
     - ``decoder.load_table`` accepted a table with every line at 0 fF and a coupling of -18 fF.
     - medium
     - Every line needs a positive, finite wiring capacitance, and every coupling must be
       positive and between two different word lines.
     - ``tests/test_decoder.py`` (load tables with empty, negative or misplaced entries).
   * - 120
     - ``check_stubs`` took every Metal2 line as wide as a stub, so a stub 420 nm from the centre of
       the 620 nm VRWL spine passed with a real gap of 10 nm against the 210 nm of Mn.b.
     - medium
     - Lines are passed with their own widths, and the VDD and VSS spines are checked too. The
       committed decoder's least gap is 365 nm, and its GDS is unchanged (XOR of 0 shapes).
     - ``tests/test_decoder_layout.py`` (just either side of Mn.b, both sides of a line, narrow
       and wide lines in both orders).
   * - 121
     - ``assign_tracks`` judged two short nets 310 nm apart free to share a Metal3 track, and
       ``route_row`` then drew them overlapping by 25 nm after growing one to the M3.d area.
     - medium
     - Tracks are assigned on the extent that ``route_row`` draws (``track_extent``). The fault
       patch that shorts WWL5 and RWL5 was redone against the new code.
     - ``tests/test_decoder_layout.py`` (the 310 nm case, a short net after a long one);
       ``[[fault]]`` ``decoder_wordlines_shorted``.
   * - 122
     - ``crossings.network_counts`` counted a blank line as a resistor and a capacitor, so a
       capacitance-only netlist with blank lines passed as extracted with resistance.
       ``scale_wiring`` and ``short_nets`` refused such a netlist for the same reason.
     - medium
     - Blank lines are no elements. A netlist without resistors or capacitors, or with a garbled
       element, fails.
     - ``tests/test_crossings.py`` (blank lines in each of the three).
   * - 123
     - ``crossings.fail_point`` interpolated into an infinite read delay at 1.25 times the wiring
       and gave 1.2, where the read still meets 2 ns.
     - medium
     - A read that never completes bounds the fail between its factor and the last one that
       meets. A sweep with no delay, a repeated factor or a miss at its least factor fails. In a
       real run signoff prints no delay for a read that never completes, so ``make crossings``
       then stops with that run named rather than reaching the bound.
     - ``tests/test_crossings.py`` (fail point cases).
   * - 124
     - ``crossings.parse`` kept only the second of one bench and corner printed at two ``--at``
       settings (the leak at 27 C and 125 C).
     - medium
     - Figures are kept under their settings, and a look-up that matches two settings fails. The
       hot leakage table gives 27 C beside 125 C.
     - ``tests/test_crossings.py``; the printed format from
       ``signoff sim signoff/sram8t.toml leak --corner tt_hot --schematic --at vdd=1.2 --at temp=27,125``.
   * - 125
     - The write_array bench swept each write bit line from VDD to -0.3 V in 2.2 mV steps, about
       118 s a run, 1183 core-seconds at ten corners.
     - medium
     - A coarse sweep in 55 mV steps finds the flip, and 25 steps of 2.2 mV then end at it, so the
       flip is interpolated between the same two points. The ten corners gave the same figures
       within 0.001 mV in 510 core-seconds. A cell that is never written, or that flips early,
       falls back to the whole sweep.
     - ``tests/test_write_array.py`` (the coarse search against the whole sweep, a cell never
       written); the comparison in ``doc/arrays.md``.
   * - 126
     - The pattern bench ran with a maximum step of 0.2 ns, most of whose time points follow the
       edges, where the step limit does not bind.
     - low
     - The maximum step is 2 ns. Every edge is a corner of a PWL source, so a time point lands on
       it. The ten corners gave the same 256 bits with no error, 8 to 21 % less time a run. Gear
       integration, a 5 ns step and a tighter truncation error gained nothing more, and a looser
       relative tolerance was not taken.
     - ``tests/test_pattern.py`` (a time point on every corner of every source); the tables in
       ``doc/arrays.md``.
   * - 127
     - A longer maximum step in the decode bench moved its delay by +1.0 % at 0.25 ns and +2.7 %
       at 0.5 ns, past the 1 % allowed, and Gear integration or a tighter truncation error
       gave no saving.
     - medium
     - The decode bench keeps 0.1 ns. CI runs the short form instead (251 ns against 321 ns), which
       keeps the function phase whole and every transition that was worst at some corner. The
       ten corners took 667 s against 739 s on two cores, and the figures agree within 0.33 % for
       delay and release and 1.2 % for the glitch. CI's planted row swap gives 8 wrong lines on
       it, and a read NAND2 planted on WE gave 2. The full bench runs at every corner in
       ``make crossings``.
     - ``tests/test_wordlines.py`` (the short form keeps every worst transition, and every
       address under each enable); the tables in ``doc/decoder.md``; ``[[fault]]``
       ``decoder_swapped_rows``.
   * - 128
     - pytest's two tiny searches took 188 s and 156 s in their fixtures on eight cores.
     - low
     - The tiny cell search starts from the ratio equations on a small grid, and the tiny decoder
       search runs one decode step (0000 to 1111) and one function slot. The modules with
       minute-long benches are handed out first. In the quiet two-core run at 2560f84 the
       fixtures took 118 s and 62 s, and pytest 400 s against 496 s before.
     - ``tests/test_size.py``, ``tests/test_decode_bench.py``; ``doc/run_report.md``.
   * - 129
     - At 1.2 V the short form's decode delay differs from the full bench's by -0.96 % (tt_hot) to
       +1.72 % (ff_hot), against at most 0.11 % at 0.8 V. Its worst transitions were chosen at
       0.8 V.
     - low
     - None. At five corners its slowest step is a link the full bench never takes (0001 to
       0100), and the same step reached from another address moves by up to 1 %. Both forms meet
       the 3 ns row by a factor of five at 1.2 V, with no wrong line.
     - ``doc/decoder.md`` (Short form at 1.2 V), run at 98e877c.
   * - 130
     - signoff's faults check reruns a fault's check in its copy with ``-j 1``. The row swap's
       ten decode runs then follow one another on one core, 1128 s in the two-core run at 2560f84,
       while the other core waits once the five short faults are done. On eight cores the phase
       took 1046 s.
     - high
     - None in the project, since signoff is not edited. The cost of a decode run sets this phase,
       so a smaller decoder is the lever (issue 25).
     - ``run.log.cmd`` of each fault in ``build/signoff/sram8t/faults/``; ``doc/run_report.md``.
   * - 131
     - After the levers of rows 125 to 128, ``.ci/run`` still takes 3251 s on two cores, against
       the 1800 s that leave room for the macro's benches. This follows row 116.
     - high
     - Unmet, and listed in ``signoff/pending`` as ``merbit:budget:two_core_ci`` with its figure.
       No corner, sample, row, bench or fault was given up. What remains is the spec check's
       pattern and decode runs and the serial row swap (row 130). The smaller decoder of issue 25
       shortens both decode parts.
     - ``doc/run_report.md`` (the clean-clone runs of 2560f84 on two and on eight cores).

The decoder on the array's height, sized by Merbit
--------------------------------------------------

Cases found while moving the product gates beside their rows and making ``merbit size-decoder``
size the laid-out decoder from its own extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 132
     - The four product rows under the array made the decoder 58.32 um tall against the 16x16's
       48.36 um, so the macro could not abut the two as rectangles.
     - high
     - Each product is four slices, one beside each of its own rows, and the decoder is exactly
       the array's height with its word-line pins at the array's heights. The schematic types the
       slices as the layout draws them.
     - ``tests/test_decoder_layout.py`` (height, slice positions, product lines over their own
       rows only, drawn devices against the schematic's for both product gates); drc and lvs of
       ``sram8t_dec4to16`` in ``signoff run``.
   * - 133
     - The first placements of the slices made the address lines heavier than the rows under the
       array did. With a slice after the tie pair of every core row, A3 and A2 carried 54 fF
       against 21 to 24 fF, and with m0 and m3 in the dummy rows still 36 to 41 fF. On the
       committed hand sizes the model (schematic with the extraction's capacitors) took 3.67 ns and
       3.56 ns at ss_cold against 3.20 ns.
     - high
     - The slice column sits left of the bus and the NAND3 follows the bus directly, so the upper
       lines reach their slices over a few um of Metal3 and the lower lines keep their old length.
       The same sizes give 3.054 ns, and every long line is lighter than under the array.
     - ``doc/decoder.md`` (Layout, the wiring of four placements); ``merbit check-decoder
       --corners ss_cold`` on each placement's extraction (5627afa, 64b3f43, 2687b99).
   * - 134
     - Logical effort with the gates' parameters from one input edge read the decode bench at
       ss_cold 35 to 49 % fast (full bench runs of five sizings on the working tree before
       776ac84), and without the lines' wiring far more. At 0.8 V a stage's delay follows its input
       edge almost one for one, and the wire-loaded lines and stacked gates give slow edges, so a
       start sized by it simulated far past its prediction.
     - high
     - Each gate runs after a unit inverter and after an inverter at its own fanout, and its delay
       and output edge are fitted as planes in load and input edge. The model carries every line's
       wiring as a side load, starts each path at the bench's pin driver and runs all sixteen paths
       from the four pins to both lines. It stays convex in the logarithm of the widths, and scipy
       solves the least delay and the least area under a bound.
     - ``tests/test_wire_effort.py`` (a path by hand, the fits, both solutions, pin bounds);
       ``test_predicted_decoder_delay_against_the_bench`` (within 25 % at ss_cold on the same
       wiring); the rounds of ``doc/decoder_report.md`` print each start's prediction beside its run.
   * - 135
     - The search's first generation held no feasible candidate in both runs on the extraction's
       wiring (doc/decoder.md, How the committed sizes were found), so nothing steered it.
     - high
     - The first generation holds the model's start, its least delay and its least area at two
       tighter bounds. A search that ends with no feasible candidate fails with a message, and
       ``size-decoder`` then keeps the candidate that misses by the least and says so.
     - ``test_first_population_puts_every_seed_first``,
       ``test_a_search_that_ends_with_no_feasible_candidate_fails``,
       ``test_least_violation_in_either_order``; the feasible count of each first generation in
       ``doc/decoder_report.md``.
   * - 136
     - The search's fixed 20 % guard for the layout was a guess: the extraction was 14 % slower
       than the model on the one-finger layout and 9 % faster on the next.
     - medium
     - Each round measures the ratio of the extraction's delay to the model's at ss_cold on the
       sizes it drew, and the bound is the target over it. A scaled corner is held to the row's
       limit over the same ratio.
     - ``test_search_delay_bound_is_the_target_over_the_ratio``,
       ``test_search_bound_refuses_a_broken_ratio_or_target``,
       ``test_a_scaled_corner_is_held_to_the_row_over_the_ratio``; the rounds table of
       ``doc/decoder_report.md``.
   * - 137
     - Ten corners a candidate made a generation of the search cost as much as a full bench run
       per corner, and most corners never bind.
     - medium
     - The search runs at the corners within 3 % of the worst delay or function glitch on the
       start's ten-corner run, and at any corner with a wrong line. Every pick still runs the full
       bench at all ten, and a corner that fails there joins the search for one more pass.
     - ``test_binding_corners_in_either_order``,
       ``test_binding_corners_take_a_corner_with_a_wrong_line``; the passes in
       ``doc/decoder_report.md``.
   * - 138
     - Nothing bounded the pins' load, so the search could move delay into the bench's fixed pin
       drivers, which the measured delay does not count from.
     - medium
     - An address pin may carry 48 unit inverters of gates and an enable 128, a fanout of 12 and 8
       from the bench's drivers. The search judges it as a constraint, and the model solves inside
       95 % of it and counts a loaded pin's later and slower edge. A first bound of 32 and 96 units
       left out the hand sizes (50.4 fF on A1 and A0, 35 units) and every candidate near them, so
       no search on it found a feasible candidate (doc/decoder.md, How the committed sizes were
       found).
     - ``test_pin_bound_just_either_side``, ``test_pin_bounds_are_the_stated_unit_inverters``,
       ``test_pin_bounds_hold_in_the_solution``.
   * - 139
     - A pick that meets 3 ns on today's wiring can miss it with a little more capacitance: the
       hand sizes took 3.118 ns at ss_cold with 1.15 times every capacitor. The crossing runs
       scaled only the word lines' load, which moved the delay by 0.008 ns.
     - high
     - Each pick runs at 1.15 times every capacitor, the decoder's own and the word lines', at the
       search's delay and glitch corners. ``make crossings`` adds the rest of each extracted
       capacitor of the decoder on its own nodes, and the decode post step fails a run whose deck
       names a net the decoder lacks, since ngspice makes such a name a floating node.
     - ``test_scaled_deck_adds_the_rest_of_every_decoder_capacitor_on_its_nodes``,
       ``test_missing_or_garbled_extraction_fails``,
       ``test_post_step_fails_on_a_capacitor_beside_the_extracted_decoder``,
       ``test_crossings_scale_the_decoder_on_every_scaled_decode_run``; ``doc/crossings.md``.

Review of the decoder on the array's height
-------------------------------------------

A reviewer with no part in the change read the diff from a380698 to 5ab0f61: the product slices in
``cells/make_cells.py`` and ``layout/decoder.py``, ``merbit/wire_effort.py``, the planes of
``merbit/effort.py``, the rounds of ``merbit/decoder_sizing.py`` and ``merbit/decoder.py``, the
decoder's scaled capacitors in ``tests/cases/make_decode.py``, ``tests/cases/decode_post.py`` and
``merbit/crossings.py``, the Sizing section of ``doc/decoder.md`` and rows 132 to 139. The review ran
``tests/test_wire_effort.py``, ``tests/test_decoder.py``, ``tests/test_design.py`` and
``tests/test_decoder_layout.py`` on one core, probes that call the model on the committed wiring
table, and a round of ``size_round`` whose drawing, extraction, decode runs and search are replaced
by fakes. No circuit simulation, ``signoff`` command or ``make`` target was run. ``effort.measure``,
the model against the bench and the crossing runs were therefore read and not exercised, and the
layout was judged by its tests alone. The two tests of ``tests/test_decoder.py`` that extract the
committed layouts failed for want of a drawn GDS and say nothing here.

There is no finding in the model's arithmetic against ``decoder_groups`` and ``product_slice``:
eight slices on each address complement and on each pin, the four NAND3 inputs of a product line
shared by its four slices, A3 on the input next to the product gate's output and A2 on the far one,
the NAND2 product's inner net driving its own inverter, and the copies behind the area and the pin
loads. There is none in the units either, since every fF is divided by the gate capacitance per um
before it meets a width. Convexity holds in a probe of 300 random midpoints of the worst path on the
committed wiring, for both product gates and both driver counts, none of them above the chord. The
worst, least and binding picks do not depend on order. The sizes file's ``product`` and ``ratio``
entries, the scaled decks of ``make_decode.py`` and the post step's check of the nets inside
``xdec`` all fail on garbled input. The pin edge takes the lightest pin as its wiring alone, so every
path starts late by that pin's own gate delay. This keeps the model convex and the round's model
scale absorbs it, so it is not listed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 140
     - ``merbit size-decoder`` writes its pick over ``design/dec4to16.toml`` and exits 0 when the
       last round's pick failed the full bench at a corner, or is the least-violation candidate of a
       search that found nothing feasible. Only the report says so, and ``make size-decoder`` goes
       on to ``make decode-load`` with those sizes.
     - medium
     - Mended in b52128d: the command keeps the tool's best sizes and exits 1 with the corners its
       last pick missed, so ``make size-decoder`` stops before ``decode-load``.
     - ``test_size_decoder_fails_when_its_pick_failed_a_check``.
   * - 141
     - A pick that fails the full bench at a corner the search already holds adds no corner, and the
       round searches the same corners again on the short stimulus, where a feasible pick passed,
       until all three passes are spent. The comment on ``PASSES``, step 6 of ``doc/decoder.md``
       (A round) and row 137 all say one more pass.
     - low
     - Mended in b52128d: a failed check starts one more pass at most, and none when every failed
       corner is one the search already holds, which the report notes.
     - ``test_a_failed_check_runs_one_more_pass``.
   * - 142
     - ``--corners`` of ``size-decoder`` is checked against the specification and put into the
       settings, and each round then replaces it with the corners that bind on its start, so the
       option does nothing.
     - low
     - Mended in b52128d: the round searches at the corners asked for, else at those that bind on its
       start.
     - ``test_round_searches_at_the_corners_asked_for``.
   * - 143
     - The round judges the target out of reach from the least delay of its starts without asking
       whether SLSQP converged. With pin bounds that no sizes meet, every solve failed in a probe on
       the tests' gate parameters, and the round still noted a least delay of 7.153 ns and sized for
       the row's 3 ns as if the model had said so.
     - low
     - Mended in b52128d: a least-delay solve that did not converge stops the round with SLSQP's
       message.
     - ``test_round_refuses_a_least_delay_that_did_not_converge``.
   * - 144
     - The ratio of extraction to model is taken from the delays of the two runs alone. An
       extraction or a model run with wrong lines still gives a ratio, and the round sizes against
       a bound set on a decoder that does not decode. The rounds run no LVS on what they draw.
     - medium
     - Mended in b52128d: drawn sizes with a wrong line on the extraction or on the model stop the
       round. LVS of each round's drawing is still left to ``signoff extract`` and the final ``signoff
       run``.
     - ``test_round_refuses_a_ratio_from_an_extraction_with_wrong_lines``.
   * - 145
     - ``draw_and_extract`` reads ``build/extracted/sram8t_dec4to16.spice`` once ``signoff extract``
       exits 0, without removing it first, so an extract that writes nothing leaves the last round's
       netlist to be read as this round's, its wiring table and ratio included.
       ``crossings.prepare`` removes both extractions before it extracts.
     - low
     - Mended in b52128d: the last extraction is removed before ``signoff extract``, and a run that
       writes none fails.
     - ``test_round_does_not_read_an_extraction_left_from_before``.
   * - 146
     - ``least_violation`` adds the constraints as they stand, so a wrong line counts 1, the same as
       a delay twice the bound. A candidate at 2.1 times the bound loses to one on the bound with a
       wrong line and its selected line at 700 mV.
     - low
     - Mended in b52128d: a candidate with a wrong line ranks after every candidate without one.
     - ``test_least_violation_keeps_a_slow_candidate_over_one_with_a_wrong_line`` (xfail, both
       orders).
   * - 147
     - ``Model.widths_of`` refuses sizes that lack a gate of the model but not sizes with more driver
       stages, whose extra stages it drops. ``size_round`` builds the model of the drawn sizes from
       the write driver's stage count alone, so a sizes file with one write and three read
       inverters, which ``load_decoder_sizes`` accepts, is scaled on a read driver of one.
     - low
     - Mended in b52128d: sizes with a gate the model does not hold are refused, and each driver keeps
       its own stage count.
     - ``test_sizes_with_more_driver_stages_do_not_fit_the_model``.
   * - 148
     - A1 and its complement enter the NAND3's middle input, but the model gives their paths the fit
       of the third input (``nand3_far``), since ``effort.measure`` runs no middle input.
       ``doc/decoder.md`` (The model) says A1 and A0 enter the second and third inputs, as if each
       had its own fit.
     - low
     - Mended in b52128d: the NAND3's middle input is measured and A1 takes its fit, A0 the third
       input's.
     - ``test_a1_and_a0_take_the_edges_of_their_own_nand3_inputs``.
   * - 149
     - The sizes table of ``doc/decoder.md`` (How the committed sizes were found) gives the NOR2 as
       1.200 / 6.640 um and 8 / 8 fingers, the whole product, while ``design/dec4to16.toml`` now
       holds one of its four slices (0.300 / 1.660 um, 2 / 2 fingers).
     - low
     - Mended in 1ba2992: the table gives the slice as the file does and says that each product is
       four of them.
     - Probe: ``load_decoder_sizes`` on the committed file against the table.
   * - 150
     - Rows 134 to 137 cite the rounds, starts, first generations and passes of
       ``doc/decoder_report.md``, which is still the report of abcbcdc and has none of them.
       ``doc/decoder.md`` (Gate parameters) says the report prints the classic fit beside the
       planes, but ``decoder_sizing.markdown`` never prints ``parameters.edges``, and the b of about
       0.9 there names no run.
     - low
     - Mended in 7356aea: the report prints each gate's planes, and the run at a644e03 wrote it with
       its round, starts, first generation and passes. ``doc/decoder.md`` cites that report.
     - Probe: no ``edges`` in ``merbit/decoder_sizing.py`` and no ``## Rounds`` in
       ``doc/decoder_report.md``.

Cases found in the sizing runs
------------------------------

Cases found while running ``make size-decoder`` on the new floorplan, after the review above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 151
     - A seed went into the search's grid around the model's start, with the start's PMOS over
       NMOS and each width held to three times the start's. The drawn sizes, feasible at the row's
       bound as they are, came out as other sizes that were not, and five runs of
       ``make size-decoder`` found no feasible candidate.
     - high
     - Every seed also runs as it is, beside its grid point, and is judged with the others.
     - ``test_each_seed_also_runs_as_it_is``; runs 1 to 5 in ``doc/decoder.md`` (How the
       committed sizes were found).
   * - 152
     - The model takes each line's wiring from the last extraction as fixed, but wider gates
       lengthen the Metal3 of the lines that cross them. The model's least delay of 95.6 um2 drew
       69.12 um wide, WE went from 76 to 129 fF, and its extraction took 3.228 ns at ss_cold.
     - high
     - None in the model. The second round draws the pick and sizes again on its own wiring, and
       the search minimises area, which keeps the rows short.
     - Run 1 in ``doc/decoder.md`` (How the committed sizes were found); the rounds table of
       ``doc/decoder_report.md``.
   * - 153
     - The model knows the selecting edge only. The release of a line after its enable and the
       coupling between the two lines of a row decide the function phase: the least-delay pick of
       run 3 left WWL2 at 174 mV while RE pulsed (11 wrong lines at ss_cold).
     - medium
     - None in the model. The search judges both on the short stimulus, and the pick runs the full
       bench at every corner.
     - Run 3 in ``doc/decoder.md`` (How the committed sizes were found).

Cases found in the documents
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 154
     - With the extracted decoder driving RWL, not a 50 ps edge, the read at ss_cold fails 2 ns
       at 1.15 times the wiring.
     - medium
     - Not mended. The documents state the bench's RWL edge and RBL load.
     - ``signoff/pending``, ``merbit:crossing:read_decoder_rwl``.
