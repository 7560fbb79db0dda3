# Macro periphery rules

The 16x16 macro is not built yet. This page holds the rules that its periphery, its benches and
its Verilog model must keep, so that they are designed in from the start. Each rule stands in
`signoff/pending` under `merbit:macro:` until a bench of the macro shows it.

## Port timing

The macro has no clock. A wrapper or the bench sequences PRE_N, RE and WE, and the port table of
the plan is extended as follows.

| Signal | Rule |
| --- | --- |
| A | stable from one decode time before WE or RE rises until every word line is low again |
| PRE_N | high while RE is high, and low again between two reads, so every read starts from a fresh precharge |
| D | held from one write time before WE rises until WWL is low, not only until WE falls |
| Q | valid while RE is high after RBL has settled, for as long as RE stays high |

A change of A while WE is high can select another row for a moment (A0 falling before A1 rises
passes through row 0000), and that row is then written with D. A change of A while RE is high moves
the read to a row whose RBL has already been discharged, and since PRE_N must stay high the new row
can never pull RBL back. The behavioural model in `views/sram8t_macro_16x16.v` will report both as
violations. The decode bench counts a word-line pulse of another row during an enable as a
wrong line, not only its peak, and prints the peak of a multi-bit address change with both enables
high as `decode.glitch_mv` (`doc/decoder.md`). Its per-corner decode and enable times are the
address setup and the enable-to-line entries of the timing budget, and it drives WE and RE with
4.8/8.0 um inverters, which the macro's enable drivers must match or exceed.

## RBL keeper

A precharged RBL floats during a read. The unselected cells of the column that hold 1 have T7 on
and leak through their off T8, so during a long read of 0 the RBL falls slowly, and once it passes
the read buffer's threshold the read returns 1. Each RBL therefore gets a weak PMOS keeper from VDD,
gated by the read buffer output, so it holds RBL high while the buffer output is low and lets go as
soon as a selected cell pulls RBL down. The keeper is sized for the leakage at ff_hot and must not
push the read delay at ss over the `read_delay` row. Its effect on the read delay is judged with the
decoder driving RWL, because the array's read bench, with its 50 ps RWL edge at the pin, leaves more
of the 2 ns than the macro has (`doc/arrays.md`, Read delay). The pattern and cosim benches will add
a long read of 0 on one row with the other 15 rows at 1, at ff_hot.

How fast the droop is was simulated on the extracted cell, not on a column. The bench
`tests/cases/rbl_leak.sp` holds RBL of two unselected cells at a fixed voltage and prints the current
into each, one storing 1 and one storing 0. Runs `signoff sim signoff/sram8t.toml rbl_leak --corner
ff_hot`, also `--at vdd=1.2`, on commit 78864f8:

| Supply | Q = 1, RBL at VDD | Q = 1, RBL at VDD - 0.4 V | Q = 0, RBL at VDD |
| --- | --- | --- | --- |
| 0.8 V | 1.543 nA | 1.088 nA | 0.490 nA |
| 1.2 V | 1.943 nA | 1.543 nA | 0.528 nA |

A single off `sg13_lv_nmos` 0.30/0.13 with T8's extracted diffusion, at ff and 125 C
(`tests/cases/off_current.sp`, plain ngspice), gives 1.5435 nA at 0.8 V and 1.944 nA at 1.2 V, so a
stored 1 leaks as T8 alone; `tests/test_macro_cases.py` repeats that comparison on the schematic cell.
With 40 mismatch samples at ff_hot (same command with `--samples 40 -j 3`) the one-cell leak with
Q = 1 ranges from 0.64 to 3.44 nA, mean 1.60 nA.

Hand calculation of the droop, fifteen cells at 1 on a 30 fF RBL, the current falling linearly with
the RBL voltage between the two simulated points: t = C dV ln(I_top / I_low) / (I_top - I_low). At
0.8 V, I_top = 15 x 1.543 = 23.1 nA and I_low = 15 x 1.088 = 16.3 nA, so RBL falls 0.4 V in 0.61 us;
at 1.2 V it takes 0.46 us. The case holds: the leak per cell is about a sixth of the 10 nA assumed,
so the time is some 0.5 us rather than 80 ns, and a read held that long still returns 1.

## End of a write

The write driver returns both bit lines high when WE falls, but WWL falls later, after the row's
NAND2 and the inverter that drives 36 gates. During that gap the cell just written has WWL high and
both bit lines high, which is the read state of a 6T cell. The write drivers will therefore keep
driving D until WWL is low, on a delayed WE that follows the word-line path, and a bench will check
that order at every corner and at 1.2 V.

The cell state in that gap was simulated on the extracted cell. `tests/cases/disturb.sp` is the hold
butterfly with WWL at VDD and both write bit lines at VDD. Runs `signoff sim signoff/sram8t.toml
disturb` (ten corners), `--corner fs_hot --at vdd=1.2` and `--corner fs_hot --samples 40 -j 3`, on
commit 78864f8, with the sizes of `design/sram8t.toml`:

| Corner | SNM |
| --- | --- |
| tt_cold, tt_hot | 156.7, 131.9 mV |
| ss_cold, ss_hot | 155.4, 138.4 mV |
| ff_cold, ff_hot | 158.2, 123.9 mV |
| sf_cold, sf_hot | 183.9, 158.5 mV |
| fs_cold, fs_hot | 130.8, 105.4 mV |
| fs_hot at 1.2 V | 144.0 mV |
| fs_hot, 40 samples | least 68.6 mV, mean 95.9 mV, sigma 8.29 mV, mean - 4 sigma 62.7 mV |

So these sizes keep the data in that state at every corner and in the 40 samples. The sizing search
does not see this state: it may choose stronger T1/T2 or weaker T4/T6, so it will carry the disturb
margin as a constraint of its own (`merbit:sizer:disturb` in `signoff/pending`). The order of WE and
WWL is still not built.
