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
violations. The decode bench will count a word-line pulse of another row during an enable as a
wrong line, not only report its peak.

## RBL keeper

A precharged RBL floats during a read. The unselected cells of the column that hold 1 have T7 on
and leak through their off T8, so during a long read of 0 the RBL falls slowly, and once it passes
the read buffer's threshold the read returns 1. Each RBL therefore gets a weak PMOS keeper from VDD,
gated by the read buffer output, so it holds RBL high while the buffer output is low and lets go as
soon as a selected cell pulls RBL down. The keeper is sized for the leakage at ff_hot and must not
push the read delay at ss over the `read_delay` row. The pattern and cosim benches will add a long
read of 0 on one row with the other 15 rows at 1, at ff_hot.

## End of a write

The write driver returns both bit lines high when WE falls, but WWL falls later, after the row's
NAND2 and the inverter that drives 36 gates. During that gap the cell just written has WWL high and
both bit lines high, which is the read state of a 6T cell. The write drivers will therefore keep
driving D until WWL is low, on a delayed WE that follows the word-line path, and a bench will check
that order at every corner and at 1.2 V.
