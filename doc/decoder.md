# Decoder and word-line drivers

`sram8t_dec4to16` turns a 4-bit row address into the 16 write word lines and 16 read word lines of
the 16x16 array. Its core is the AND decoder of Design Techniques and Tradeoffs of FinFET SRAM
Memories, Appendix B.2.4 (Figure B.13), and each row adds a write and a read word-line driver. The
sizes are chosen by `merbit size-decoder` and kept in `design/dec4to16.toml`, from which
`cells/make_cells.py` types the schematic `cells/sram8t_dec4to16.spice` through the template
`cells/templates/sram8t_dec4to16.spice.j2`. `layout/decoder.py` draws it from the same file with
laygo2, one logic row on each core row of the 16x16 array, and `signoff` runs the decode bench on
its extracted netlist.

## Ports

| Port | Width | Meaning |
| --- | --- | --- |
| A0..A3 | 4 | row address, A3 the most significant bit |
| WE, RE | 1 each | write and read enables, active high |
| WWL0..WWL15, RWL0..RWL15 | 32 | word lines, in the array's port order (WWL0 RWL0 WWL1 RWL1 ...) |
| VDD, VSS | supply | |
| VRWL | supply | the read drivers' last stage, tied to VDD in normal use |

A must be stable while WE or RE is high (doc/macro.md). Only one enable is high at a time in normal
operation.

## Circuit

Four inverters give the complements of A3..A0. Four NOR2 gates form the products of A3 and A2 (m0
is high for A3 A2 = 00, m3 for 11). Row n has a NAND3 of m(n div 4), A1 or its complement and A0 or
its complement, then an inverter, whose output `sel n` is high for the selected row. The MSB product
arrives last, so it drives the NMOS next to the output in the NAND3 stack.

Each product serves four rows and is built as four equal slices, one beside each of its rows, whose
outputs join on the product line. `merbit size-decoder` sizes two forms of the product gate: the
NOR2 of Figure B.13, and a NAND2 of the opposite lines followed by an inverter, which raises the
product line through one PMOS instead of two in series. The sizes file names the form it holds
(`product = "nor2"` or `"nand2"`), and `[msb]` (with `[msb_inverter]` for the second) gives one
slice.

That core has 152 devices, the AND row of Table B.6: 48 pull-ups and 48 pull-downs in the NAND3
gates, 32 in the row inverters, 8 in the address inverters and 16 in the NOR2 gates. Our count
matches it device for device, with one unit of each stacked gate counted. The document drives a
pipeline register from each line, so it has no drivers, and its 152 devices are the whole decoder.

Each row then has two drivers. WWL n is `sel n` AND WE, a NAND2 and an inverter, and RWL n is
`sel n` AND RE in the same way. In the read driver the last inverter sits on VRWL, its PMOS bulk
included, so the read-path study can raise RWL above VDD. Its PMOS devices sit in an NWell of their
own (below). With one inverter in each driver the decoder has 344 devices.

The stage count comes from logical effort (below). Measured at ss_cold 0.8 V, an inverter has a
parasitic delay of about 7.5 tau, because the devices barely conduct until the input is well past
half the supply. With parasitics this large the best stage effort is about 3.6 rather than 4,
and the path from A3 to WWL, which already has five fixed stages (inverter, NOR2, NAND3, inverter,
NAND2), wants one more and not three. Logical effort predicts 1.988 ns with one driver inverter,
2.359 ns with three and 2.766 ns with five (`doc/decoder_report_one_finger.md`).

## Sizing

`make size-decoder` runs `merbit size-decoder`, which sizes the decoder in at most two rounds of
drawing, extraction and sizing, and then `make decode-load`, which draws and extracts the sizes it
wrote so that the committed wiring table is that of the committed layout.

### Gate parameters

Each round starts from gate parameters measured at ss_cold 0.8 V: the PMOS/NMOS drive ratio, then
INV, NAND2, NAND3 and NOR2 of equal input width (4 unit inverters), and the input farthest from the
output of each stacked gate, at fanouts 1 to 5. Every case runs twice, once after a unit inverter
and once after an inverter at its own fanout, as in a chain of equal stages. From the two sets the
delay and the output edge (20 % to 80 %) of each gate are fitted as planes in its electrical effort
H and its input edge s:

    delay = a H + b s + c        edge = d H + e s + f

At 0.8 V b comes out at 0.86 to 0.96 (`doc/decoder_report.md`, the run at a644e03), so a stage's
delay follows its input edge almost one for one. The classic fit, delay against fanout after one
fixed edge, gives tau = 25.9 ps and an inverter's parasitic delay of 7.5 tau in the same run, and
the report prints it beside the planes. The FO4 delay is compared
with a hand calculation of C dV / I after an input step.

### The model

`merbit/wire_effort.py` holds a logical-effort model of the whole decoder with the wiring of every
line as a fixed side load. Each gate has one input width (NMOS plus PMOS of one input), and a stage's
load is the inputs it drives plus the extracted wiring of the heaviest copy of its output line,
taken from the round's extraction. Sixteen paths run from the four address pins, directly and
through their complements, to both word lines: A3 and A2 enter the product gate's first and second
input and A1 and A0 the NAND3's second and third. The first stage's input edge is the bench's pin
driver loaded by the pin's gates and wiring, and a heavier pin starts its paths late by its driver's
extra delay, since the bench counts from the first pin to move. Each path's delay and each pin's
load are sums of exponentials of linear functions of the logarithms of the widths, so both are
convex there, and scipy (SLSQP) finds the least delay and the least area under a delay bound for
either product gate and one or three driver inverters. `tests/test_wire_effort.py` checks a path by
hand, the fits and both solutions, and `tests/test_decode_bench.py` compares the model with the
decode bench at ss_cold on the committed sizes and wiring, within 25 %.

### A round

1. The sizes the round starts from are typed, drawn and extracted with `signoff extract`, and the
   decoder's own capacitors become the round's wiring table.
2. The full decode bench runs at ss_cold on the extraction and on the schematic with every
   capacitor of the extraction (the model bench). Their ratio sets the search's delay bound: the
   target of 2.75 ns over the ratio, so that 1.15 times every capacitor (about 0.2 ns at ss_cold)
   still meets the row's 3 ns. The model is scaled by the model bench's delay over the model's
   prediction on the same sizes.
3. The model's least area under the bound is found for both product gates. If even the model's
   least delay misses the bound, the target is out of reach on this wiring and the round sizes for
   the row's own 3 ns instead, which the report notes. Both starts run on the model bench at
   ss_cold, and the one that meets the bound at the lesser area is kept, else the faster.
4. The start runs on the search's short stimulus at all ten corners. The corners within 3 % of the
   worst delay or function glitch, and any corner with a wrong line, are the search's corners.
5. NSGA-II (pymoo) searches each gate's NMOS width from a third to three times the start's, the PMOS
   following in the start's ratio but for the last stage of each driver, whose PMOS is free. Its
   first generation holds the start, the drawn sizes, the model's least delay and its least area at
   0.97 and 0.94 of the bound, each seed also run as it is, since the search's grid would give it
   the start's PMOS. It minimises gate area and decode energy under the delay bound, the function glitch
   under 10 % of VDD with a 10 % guard, the selected level, no wrong line and the pin bounds. An
   address pin may carry 48 unit inverters of gates and an enable 128, a fanout of 12 and 8 from
   the bench's pin drivers, and the model solves inside 95 % of each so that rounding keeps within
   it. A candidate past a pin bound is judged without a run.
6. The pick runs the full bench at all ten corners, and at 1.15 times every capacitor, the
   decoder's own and the word lines', at the search's corners. A corner that fails joins the
   search, which runs once more around the pick, seeded with the feasible candidates of the pass
   before, and a scaled corner must meet the row's 3 ns over the ratio. A search that ends with no
   feasible candidate fails with a message. If it was searching for the target, the next pass
   searches for the row's 3 ns around the candidate that missed by the least, seeded with the five
   nearest misses. Otherwise the round keeps the candidate that misses by the least, and
   `merbit size-decoder` exits with status 1 after writing its sizes and report.
7. A second round draws the pick and starts again. The report gives the largest change of a finger
   count between a round's pick and the sizes it drew.

Widths are folded into fingers no wider than what a logic row of the array's pitch holds. The pitch
(2.48 um) comes from the array generator (`row_pitch()` in `layout/sg13g2`). The rows are mirrored,
so the poly end caps of two rows meet at every row edge, and each edge keeps an end cap and half
the poly space (270 nm). Between the NMOS and the PMOS sit the two NWell clearances (620 nm). That
leaves 1.32 um for one NMOS and one PMOS finger, shared as the unit inverter shares its width
(0.49 um and 0.83 um). The layout runs each input of a NAND2, NAND3 or NOR2 as one poly line through
its NMOS and PMOS, so such a gate of several fingers is drawn as that many one-finger gates side by
side, each with its own stack, and the schematic types it the same way (devices `_u0`, `_u1` and so
on, with equal NMOS and PMOS counts). Every finger lies on the 5 nm grid and no device has more than
16 fingers.

Every decode run of Merbit's (the search, the checks of a pick, `merbit check-decoder`) adds to the
schematic each capacitor of the decoder's last extraction, couplings between its nets included
(`merbit/decks/decoder_wiring.toml`, typed by `merbit decoder-wiring` in `make decode-load`). Only
the capacitors on the inner nodes of stacks are left out where the units of the sizes in question
name them differently, a few aF each. `tests/test_decoder.py` fails when the committed table no
longer matches a fresh extraction of the committed layout.

### How the committed sizes were found

The sizes went through these steps before the tool sized the decoder on its own floorplan.

1. The first sizing (commit abcbcdc, 60.49 um2 of gates, 1.950 ns on the schematic at ss_cold) kept
   only half the Activ spacing at each row edge and folded the write NAND2's stack into three
   fingers. Neither could be drawn.
2. `make size-decoder` with every stacked device at one finger (216a77d with the layout's changes)
   picked 42.01 um2. Its layout passed DRC and LVS, but on its extraction the selected WWL4, WWL8
   and WWL12 never rose at ss_cold, because the address and product lines carried 13 to 38 fF of
   wiring each against 5 to 14 fF of gates.
3. With the extraction's capacitors on the schematic, two more runs found no feasible candidate in
   their first generation and were stopped, and sizes of 102.7 um2 were then set by hand. On the
   floorplan with the product rows under the array they gave 2.908 ns on the extraction at
   ss_cold. On the floorplan of this page they give 2.776 ns on the extraction and 3.054 ns on the
   model, the ratio of 0.909 that the first round of each run below measured.
4. Four runs of `make size-decoder` on this floorplan were stopped before they wrote sizes, each
   after it showed a fault of the flow. Their figures are from their logs.

| Run | Commit | What it showed |
| --- | --- | --- |
| 1 | 00db666 | The starts simulated 5 to 9 % slower than predicted (nor2 3.192 ns for 3.026 ns, nand2 3.284 ns), and no search found a feasible candidate (45 and 72 runs). The candidate that missed by the least was the model's least delay, 95.6 um2, which drew 69.12 um wide. Its extraction took 3.228 ns at ss_cold, past the row, because wider gates lengthen the lines they cross: WE went from 76 to 129 fF and A0 from 43 to 52 fF. Stopped in round 2. |
| 2 | d6b284c | With the model scaled on the drawn sizes the starts came out the same (3.231 and 3.312 ns). Stopped in round 1 to add a pass for the row's own limit. |
| 3 | 5ab0f61 | The pass for the target (21 runs) and the pass for the row's 3 ns (36 runs) found nothing feasible, and the least miss was again about 95 um2 (66.72 um wide, 3.214 ns extracted). A separate run of that pick on the short stimulus at ss_cold on the first round's wiring gave 3.098 ns but 11 wrong lines, WWL2 still at 174 mV while RE pulsed for address 0010: the write line's release, which the model does not see, and a function glitch of 72.6 mV at sf_hot against the search's 72.7 mV. Stopped in round 2. |
| 4 | 52ecc85 | The drawn sizes joined the seeds, but they load A1 and A0 with 50.4 fF of gates, past the first pin bound of 32 unit inverters (46.2 fF), so they were judged without a run and again nothing was feasible (24 and 36 runs). Stopped in round 1, and the pin bounds were raised to 48 and 128 unit inverters. |
| 5 | 5b6c29f | With the new pin bounds the drawn sizes were inside them, yet again nothing was feasible (45 and 45 runs), and the least miss was 107.3 um2. The seeds went into the search's grid, around the model's start with the start's PMOS over NMOS, which moved the drawn sizes off what they are. Run as they are with the search's own judge at ss_cold, sf_cold and sf_hot on the first round's wiring, they met the row's bound of 3.301 ns (3.097 ns, 60.8 mV at sf_cold, no wrong line), so every seed now also runs as it is. Stopped in round 1. |
| 6 | 032520a | The pass for the target found nothing feasible (54 runs). The pass for the row's 3 ns picked the drawn sizes themselves, run as a seed (102.72 um2), which held all 13 checks, and the second round drew the same sizes again. The search's grid still lay around the model's start, where nothing held, so the hand sizes were the least feasible area. Stopped in round 2, and a pass after a miss is now laid around the nearest miss. |

The committed sizes come from `merbit size-decoder --rounds 1` at a644e03 (20.3 min on 8 cores,
`doc/decoder_report.md`), followed by `make decode-load`. It drew and extracted the sizes before it
(2.776 ns on the extraction and 3.054 ns on the model at ss_cold, ratio 0.909), and its model,
scaled by 0.993 on them, put the least delay at 2.94 ns for the NOR2 product and 2.87 ns for the
NAND2, so the 2.75 ns target looked in reach. Its starts simulated 6 and 9 % slower than predicted
(3.216 and 3.312 ns against 3.026 ns), and the pass for the target found nothing feasible in 54
runs. The pass for the row's 3 ns, laid around the nearest miss, found four feasible candidates,
two of them in its first generation, and the least area among them was that nearest miss itself:
the drawn sizes, run as a seed. They held every corner and, at 1.15 times every capacitor, took
3.243 ns at ss_cold on the model, 2.95 ns at the ratio. The sizes are therefore still those set by
hand at 216a77d, now written by the tool as its pick, and the run was a single round because the
pick did not change a finger. `signoff/pending` lists the 2.75 ns target
(`merbit:decoder:delay_target`) and the tool's own sizing (`merbit:decoder:tool_sizes`) as open.
The model's reading of small sizes as fast, and its blindness to the release of a line and to the
coupling within a row (review rows 151 to 153), are what a next run would have to mend.

The committed sizes are in `design/dec4to16.toml`. Widths are in um and all lengths are 0.13 um. A
stacked gate's fingers are its units, and the NOR2 row gives one of the four slices of each product,
as the file does.

| Gate | NMOS | PMOS | Fingers (N / P) |
| --- | --- | --- | --- |
| address complement, A3 and A2 | 3.600 | 6.030 | 9 / 9 |
| address complement, A1 and A0 | 2.940 | 6.640 | 6 / 8 |
| NOR2, one slice of an MSB product | 0.300 | 1.660 | 2 / 2 |
| NAND3, row | 1.470 | 0.825 | 3 / 3 |
| select inverter | 2.050 | 3.450 | 5 / 5 |
| write NAND2 | 1.470 | 2.250 | 3 / 3 |
| read NAND2 | 1.470 | 2.250 | 3 / 3 |
| write driver inverter (WWL) | 3.430 | 6.600 | 7 / 8 |
| read driver inverter (RWL, on VRWL) | 2.450 | 3.320 | 5 / 4 |

The devices add up to 102.7 um2 of gate area, 2.4 times the one-finger pick and 1.7 times the first
sizing. Each product's four slices add up to the eight units of 0.150 / 0.830 um that the product
gate had as one gate. Much of it drives wiring. On the committed layout the lines carry, in fF:

| Net | Gates | Wiring |
| --- | --- | --- |
| A3, A2 (pins) | 45.7 | 17.0, 20.1 |
| A1, A0 (pins) | 50.4 | 32.5, 42.7 |
| a3_b, a2_b | 28.3 | 21.0, 22.8 |
| a1_b, a0_b | 33.1 | 32.6, 38.9 |
| m0 to m3 | 16.6 | 26.2 to 26.9 |
| WE, RE (pins) | 107.4 | 75.9, 66.3 |

The gates are the committed widths at the unit inverter's 1.805 fF/um, and the wiring is every
capacitor of Magic's extraction that touches the net (`make decode-load`).

## Layout

![sram8t_dec4to16](decoder_layout.png)

The decoder is 56.64 um wide and 48.36 um tall (2739.1 um2), exactly the height of the 16x16, which
is 80.34 x 48.36 um (3885.2 um2). Its bottom and top edges are the array's, and its right edge abuts
the array's left edge. Its 32 word lines leave that edge on Metal3 at the heights of the array's
word-line pins, so they run straight into them. The picture is `make pictures` (`layout/render.py`)
on the GDS that `make layouts` draws from the committed sizes.

From the left, the core rows have these columns:

| Columns (um) | Contents |
| --- | --- |
| 0.2 to 1.7 | VSS and VDD spines on Metal2, 0.62 um wide, each with a pair of vias on its own rails |
| 2.4 to 8.1 | a ptap on VSS and an ntap on VDD, then the row's slice of its product, a NOR2 of two units, in an NWell of its own |
| 8.5 to 17.4 | ten columns of address lines on Metal2, 0.96 um apart: A3, A2, their complements, m0 and m2, m1 and m3, A1, a1_b, A0, a0_b |
| 18.2 to 26.1 | NAND3 (three units) |
| 26.2 to 26.7 | a ptap on VSS and an ntap on VDD |
| 26.8 to 48.6 | select inverter, write NAND2 (three units), write driver, read NAND2 (three units) |
| 48.6 to 52.3 | an ntap on VDD, the 1.8 um between the VDD and VRWL wells (NW.b1) with a ptap and the WE and RE lines, an ntap on VRWL |
| 52.4 to 55.4 | the read driver in the VRWL well |
| 55.6 to 56.3 | the VRWL spine |

Each logic row is one core row of the array high (2.48 um) and is mirrored like it, so two rows
share a rail. Its NMOS devices hang from the top of a 0.49 um band over the VSS rail and its PMOS
devices stand on the bottom of a 0.83 um band under the VDD rail. The 620 nm between them holds the
NWell edge, the poly bars that join a gate's fingers, the gate pads and a Metal1 lane along which
one gate's output reaches the next gate's input. A gate of several inputs runs each input as one
poly line through both devices, with its pad beside the line or jogged out past the output strap.
Other connections run on five Metal3 tracks a row: the two at the array's word-line heights (0.46
and 0.97 um over the row's VSS edge) and three more on the kit's 0.42 um pitch, with Metal2 stubs
down to the pads. A core row uses all five. A dummy row has two or three more on the same pitch in
the 1.24 um gap of the strap row beside it, so that its four lines can keep a track apart. All of a
row's gates fit one cell height, so no two rows share a double height.

The rows sit where the array's row plan puts its core rows, strap rows included, so the decoder's
rows leave the 1.24 um gaps beside the strap rows free of gates. The address complements of A3 and
A2 sit in the row beside the array's bottom dummy row, that of A2 in the slice column and that of A3
right after the bus, and those of A1 and A0 after the bus in the row beside the top one. The top row
is mirrored, because an NWell reaches 40 nm past its row's VDD edge and would otherwise stand out of
the decoder's top edge.

Each product m0 to m3 is four slices, one at the start of each of its own rows (m0 in rows 0 to 3,
m3 in rows 12 to 15). A slice is a NOR2 of the true or complement lines, or with
`product = "nand2"` in the sizes a NAND2 of the opposite lines and an inverter, whose inner net
`m{k}_b{j}` is its own. It sits between the spines and the bus, against the bus, with a tie pair of
its own, and its output runs on Metal3 across the bus to the NAND3's A input of the same row. The
slice column is as wide as the wider of a slice and the complement inverter of A2. Each product line
runs over its own four rows only, so m0 and m2 share one Metal2 column and m1 and m3 another. In a
core row the product is kept on the lower three Metal3 tracks, since the NAND3's A pad lies beside
the output strap that reaches up to the fourth. The WE and RE lines rise from their pins through the
bottom dummy row, whose two gates end well short of them.

The row plan, the pitch and the pin heights come from `layout/array.py` itself (`array_plan()` in
`layout/decoder.py`), never from typed numbers, and `tests/test_decoder_layout.py` draws a copy with
a 40 nm taller cell to see the pins move with the array's.

The ties follow the array's rules: ptaps on VSS, ntaps on VDD or VRWL for the well they sit in. The
slice's well has a tie pair ahead of the slice, and the row's VDD well a tie pair after the NAND3.
Each core row has another VDD ntap, a ptap and the VRWL ntap in the gap between the wells, and each
dummy row a tie pair at the start of each of its wells and an ntap at the end of the last. Every PMOS is within
11 um of an ntap of its own well, inside LU.a's 20 um, which the kit's DRC checks. The array's
strap-row check does not cover the decoder.

The gates cover 103 um2 of the 2739 um2. Each core row takes 140 um2, and the spines, the slice
column and the address lines take 18.2 um of the width. The address lines sit two Metal2 pitches
apart and the Metal3 tracks keep nets that overlap off neighbouring tracks where they can, since on
the kit's pitch the lines' coupling to each other was the largest part of their wiring.

The wiring of the long lines, in fF, with the product rows under the array (extracted at 216a77d+),
with a slice in every core row right of the bus (972bee8, extracted at 5627afa), with m0 and m3 in
the dummy rows (da9c3b5, extracted at 64b3f43) and with the slices left of the bus (extracted at
2687b99):

| Net | Products under the array | A slice in every core row | m0 and m3 in the dummy rows | Slices left of the bus |
| --- | --- | --- | --- | --- |
| A3 | 21.2 | 54.5 | 36.0 | 17.0 |
| A2 | 24.1 | 54.0 | 41.4 | 20.1 |
| a3_b | 20.5 | 50.2 | 35.4 | 21.0 |
| a2_b | 24.5 | 46.4 | 40.3 | 22.8 |
| A1 | 36.1 | 41.8 | 42.1 | 32.5 |
| A0 | 46.8 | 58.9 | 60.3 | 42.7 |
| a1_b | 35.1 | 42.5 | 44.4 | 32.6 |
| a0_b | 42.5 | 56.1 | 58.4 | 38.9 |
| m0 | 34.6 | 36.6 | 35.6 | 26.2 |
| m1 | 35.6 | 35.7 | 35.7 | 26.6 |
| m2 | 36.1 | 37.7 | 37.7 | 26.7 |
| m3 | 37.3 | 35.7 | 35.1 | 26.9 |
| WE | 76.9 | 75.9 | 76.0 | 75.9 |
| RE | 67.2 | 66.3 | 66.3 | 66.3 |
| all nets | 714.8 | 777.9 | 755.9 | 671.4 |

With the slice right of the bus, the two inputs of a slice ran on Metal3 side by side with its
product from the far-left bus columns across the bus, and the slice column lengthened every row's
tracks of A1, A0 and the product by about 5 um. Left of the bus, the inputs of a slice reach it from
the four nearest columns over 6 to 8 um of Metal3, away from the other lines, and the NAND3 again
starts right after the bus. Placing the tie pair after the NAND3 shortens those tracks by another
1 um. A3, A2 and a2_b are now lighter than with the products under the array and a3_b is within
0.5 fF of it, while A1, A0 and their complements are 2.5 to 4.1 fF lighter.

On the schematic with each floorplan's wiring (`merbit check-decoder --wiring`), the committed sizes
take 3.20, 3.67, 3.56 and 3.05 ns at ss_cold and 2.02, 2.29, 2.22 and 1.94 ns at tt_cold, in the
order of the table. The slowest step is 0000 to 1111 onto WWL15 in all four. Other placements were
extracted and run the same way at ss_cold before this one was kept:

| Placement | A2, a2_b (fF) | A0, a0_b (fF) | Delay at ss_cold (ns) |
| --- | --- | --- | --- |
| slices of m1 and m2 left of the bus, m0 and m3 in the dummy rows | 21.3, 31.2 | 47.3, 45.3 | 3.145 |
| a slice in every core row left of the bus | 21.6, 24.2 | 45.6, 41.6 | 3.101 |
| the same, bus in the order A3, a3_b, A2, a2_b | 23.2, 24.2 | 45.6, 41.6 | 3.194 |
| the same, bus in the order A0, a0_b, A1, a1_b | 21.6, 24.2 | 38.1, 38.2 | 3.116 |
| a slice in every core row, the complement of A2 in the slice column | 20.1, 22.8 | 45.6, 41.6 | 3.092 |
| the same, the tie pair after the NAND3 (committed) | 20.1, 22.8 | 42.7, 38.9 | 3.054 |

The delay is most sensitive to the line of A2. Moving it one column away from the slices added
1.6 fF to it and 0.09 ns to the delay, although a3_b came out 1.2 fF lighter. Swapping the lower
pairs made A0 and a0_b 3 to 8 fF lighter and A1 and a1_b 6 to 10 fF heavier, and the delay rose by
0.015 ns.

With `product = "nand2"` and a one-unit NAND2 and an inverter of 0.98/1.66 um (two fingers) a slice,
the decoder is as wide (56.64 um, 2739.1 um2), and on its own extraction A3, A2, a3_b and a2_b carry
14.5, 17.1, 14.0 and 16.8 fF and each product line 21.6 to 22.3 fF.

The generator is built from laygo2 templates in `layout/sg13g2/`: `devices.py` holds the
`sg13_lv_nmos` and `sg13_lv_pmos` templates (width, length, fingers, which diffusion columns take
contacts, column pitch), the ties and the row's vertical plan, and `rules.py` the rule values, which
the bitcell generator reads too. `layout/gates.py` builds INV, NAND2, NAND3 and NOR2 from the
templates, and `layout/decoder.py` places the gates, assigns the Metal3 tracks and draws the rails,
wells, implant and pins. The gates, stubs and tracks are laid at computed positions rather than on
laygo2's routing grids, since the tracks follow the array's word-line heights and the pads follow
the devices' contact pitch.

## Decode bench

`tests/cases/decode.sp` is typed by `tests/cases/make_decode.py` from Merbit's own template
`merbit/decks/decode.sp.j2`, so the signoff bench and the sizer's runs are the same circuit. The
decoder's supplies VDD and VRWL have their own sources, and the energy is what these two deliver.

The address pins are driven by inverters of 1.2/2.0 um and the enables by inverters of 4.8/8.0 um,
from sources with 50 ps edges. These sizes are fixed whatever the decoder's own sizes, so a larger
input stage costs the bench's driver a slower edge. The enables get the larger driver because each
carries 16 NAND2 inputs (107.4 fF of gates on each, and 75.9 fF of wiring on WE and 66.3 fF on RE,
for the committed sizes). With a 1.2/2.0 um driver on WE a first run at ss_cold of the first sizing
left WWL's falling tail inside the following RE pulse, at 342 mV.

Each word line carries the wiring and coupling of the extracted 16x16 as lumped capacitors: its
own wiring to the array's still nets (supplies and bit lines), and every line-to-line coupling of
Magic's netlist, among them the 18.23 fF between WWL n and RWL n, 6.51 fF between the WWL of two
mirrored rows, and 1.16 fF between neighbouring RWL. The gates of the 18 cells on a line are kit
devices of the cell's own sizes: on WWL one access device of each cell over a low node and one over
a high node, on RWL the read devices half with the source low and half with it high. On the heaviest
WWL this is 38.4 fF of wiring and coupling and 21.0 fF of gates.

The bench has two phases.

- Decode: WE and RE are high, and the address steps every 5 ns through all 16 values and then
  through every transition of Table B.5. `decode.delay_ns` is the worst, over steps and both
  line kinds, of the earliest changed address pin at 50 % to the newly selected line at 50 %. A
  transition that the stimulus repeats (1111 to 0000 at 80 and 115 ns, 0000 to 0011 at 90 and
  120 ns) is measured at each step. `decode.release_ns` is the same for the line that is let go.
  `decode.glitch_mv` is the peak of every other line in a step. A multi-bit change passes through
  other addresses for a moment, so this peak can be large, which is why the port rule forbids an
  address change during an enable.
- Function: for each of the 16 addresses the address changes with both enables low, WE pulses for
  2.5 ns 3.5 ns later, and RE pulses 1.5 ns after WE has fallen. `decode.wrong_lines` counts a
  selected line below 90 % of VDD at the end of its pulse, a selected line still above 10 % of VDD
  at the end of its enable's part of the slot (1.5 ns after the enable falls), and any other line,
  the same row's other line included, above 10 % of VDD at any time in its enable's part of the slot
  (from the address change to the start of the RE pulse for WE, from there to the next address
  change for RE). The second clause is what sees a line left high in the last slot, where no
  following slot would.
  `decode.function_glitch_mv` is the highest such peak and `decode.selected_low_mv` the lowest
  selected line. `decode.enable_ns` is the enable at 50 % to the selected line at 50 %, on both
  edges, worst case.

The post step `tests/cases/decode_post.py` reads the run's waveforms and prints the figures with
`merbit.wordlines`, the same code the sizer uses. It fails the run when the waveforms are missing,
ragged or shorter than the stimulus.

### Short form in CI

One run of the full bench on the extracted decoder takes 130 to 160 s of a core, and CI runs it at
ten corners twice (the rows, then the planted row swap), which the two-core budget cannot carry. So
`signoff/sram8t.toml` runs a short form, `tests/cases/decode.sp`, and `make crossings` runs the
full bench at every corner (`doc/crossings.md`). `make_decode.py` types the short form on the
lumped load and the full bench on the array load, and `--stimulus` picks either for a deck of its
own. The post step reads the run's deck and measures with the stimulus whose sources it finds
there, so a deck and its measurement cannot disagree.

The crossing runs on scaled wiring type their decks with `--scale-decoder`, which scales the
decoder's own extracted capacitors by the `--wiring` factor as well as the word lines' load. The
decoder under test stays the netlist that signoff extracts, and the deck adds (factor - 1) times each
capacitor of `build/extracted/sram8t_dec4to16.spice` between the same nodes of `xdec`, an inner net
being reached as `xdec.NET`. ngspice makes a new, floating node of an inner name it does not know and
only warns, so the post step fails a run whose deck names a net that the run's extraction lacks.

The short form keeps the function phase whole, all 16 addresses with WE and then RE alone, so every
address is selected and left unselected under each enable and the same-row clause is checked on
every row. Its decode phase steps through 0000, 0001, 0100, 0101, 1011, 1100, 1101, 0000, 1111,
0000, 0011, 1100 and 0011. This holds every transition that was worst at some corner of the full
bench (`wordlines.WORST_TRANSITIONS`): 0000 to 1111 and 0011 to 1100 for the delay, 0000 to 0001,
0100 to 0101 and 1100 to 1101 for the release, and 1100 to 0011, 0000 to 0011 and 1011 to 1100 for
the decode phase's glitch. The stimulus is 251 ns long against 321 ns, yet the ten corners took 667 s
against 739 s on two cores, because the function phase, which both forms share, is most of the work.
A longer maximum step gains little and costs accuracy. At ss_cold, run two at a time on two cores,
the full bench took 152 s with today's 0.1 ns, 139 s with 0.25 ns, 133 s with 0.5 ns and 101 s with
2 ns, and the delay moved by +1.0 %, +2.7 % and +2.7 %, past the 1 % a step change may move it.
Most of a run is the devices' evaluation in Newton iterations while lines switch (92 % of the
analysis time in ngspice's own count), and there the 0.1 ns step is what holds the accuracy, so the
bench keeps 0.1 ns. A tighter truncation error (trtol 1) with a longer step took more iterations,
and Gear integration the same number.

## Results on the extracted decoder

`signoff run` runs the decode bench on Magic's extraction of the committed layout (capacitance
only) on the lumped word-line load at 0.8 V. The table below is of the full stimulus on the
floorplan with the product rows under the array, from the run at commit 216a77d with that layout's
changes in the working tree (`make signoff`, 8 cores). On the floorplan of this page the same sizes
take 2.776 ns at ss_cold on the full stimulus (the round of `merbit size-decoder` at a644e03), and
CI's `signoff run` prints the short form at every corner.

| Corner | Delay (ns) | Release (ns) | Enable (ns) | Function glitch (mV) | Wrong lines | Mean energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 1.814 | 1.580 | 0.609 | 53.8 | 0 | 171.0 |
| tt_hot | 1.278 | 1.138 | 0.442 | 57.6 | 0 | 174.5 |
| ss_cold | 2.908 | 2.564 | 0.961 | 49.3 | 0 | 170.5 |
| ss_hot | 1.912 | 1.710 | 0.645 | 54.5 | 0 | 170.3 |
| ff_cold | 1.177 | 1.036 | 0.400 | 57.0 | 0 | 171.4 |
| ff_hot | 0.893 | 0.788 | 0.314 | 62.8 | 0 | 189.8 |
| sf_cold | 2.013 | 1.534 | 0.636 | 64.9 | 0 | 171.3 |
| sf_hot | 1.335 | 1.121 | 0.448 | 63.3 | 0 | 177.1 |
| fs_cold | 1.846 | 1.689 | 0.605 | 43.8 | 0 | 170.8 |
| fs_hot | 1.301 | 1.197 | 0.443 | 52.2 | 0 | 173.5 |

Both rows hold. `decoder_delay` is met with 3 % to spare at ss_cold (2.908 ns against 3 ns), and no
line is wrong at any corner. The worst delay is the 0000 to 1111 transition on WWL15 at every corner
but sf, where it is 0011 to 1100 on WWL12: A3 and A2 change, and the new MSB product must rise
through the NOR2's series PMOS and the wiring of its line. The worst function glitch is the RWL of
the row whose WWL is pulsing (RWL7 for address 0111, RWL0 for 0000), through the 18.23 fF between
the two lines, at most 64.9 mV (sf_cold) against the 80 mV of a wrong line. The energy is 2.4 times
the first sizing's on the schematic, since each step now also swings the lines' wiring and the
larger gates.

The macro's timing budget (doc/macro.md) takes two of these figures per corner. The address must
be stable one decode time before an enable rises (2.908 ns at ss_cold), and the enable reaches the
line in `decode.enable_ns` (0.961 ns at ss_cold, rising or falling). A word line is let go in the
release time after the address changes.

### Measurement mended

The measurement used to key each decode step by its transition, so a transition that the stimulus
repeats kept only its second step's figures, and a selected line left high after its enable in the
last slot was counted nowhere. Both are mended (`tests/test_wordlines.py` has the cases). The full
bench was run again at every corner on the committed layout (`signoff sim signoff/sram8t.toml decode`
at commit de538c5 with the mended `merbit/wordlines.py` of 1af668f, 2 cores, 11.8 min), and each
run's waveforms were measured by both versions of the code:

| Corner | Delay (ns), old / new | Release (ns), old / new | Glitch (mV), old / new | Wrong lines, old / new | Mean energy (fJ), old / new |
| --- | --- | --- | --- | --- | --- |
| tt_cold | 1.8141 / 1.8141 | 1.5803 / 1.5803 | 16.68 / 16.68 | 0 / 0 | 170.97 / 171.05 |
| tt_hot | 1.2779 / 1.2779 | 1.1383 / 1.1383 | 18.78 / 18.78 | 0 / 0 | 174.45 / 174.48 |
| ss_cold | 2.9081 / 2.9081 | 2.5636 / 2.5636 | 14.81 / 14.81 | 0 / 0 | 170.51 / 170.59 |
| ss_hot | 1.9117 / 1.9117 | 1.7098 / 1.7098 | 17.43 / 17.43 | 0 / 0 | 170.28 / 170.32 |
| ff_cold | 1.1775 / 1.1775 | 1.0357 / 1.0357 | 17.46 / 17.46 | 0 / 0 | 171.44 / 171.48 |
| ff_hot | 0.8926 / 0.8926 | 0.7882 / 0.7882 | 20.18 / 20.18 | 0 / 0 | 189.76 / 189.79 |
| sf_cold | 2.0131 / 2.0131 | 1.5343 / 1.5343 | 18.56 / 18.56 | 0 / 0 | 171.29 / 171.36 |
| sf_hot | 1.3353 / 1.3353 | 1.1210 / 1.1210 | 20.41 / 20.41 | 0 / 0 | 177.12 / 177.16 |
| fs_cold | 1.8462 / 1.8462 | 1.6894 / 1.6894 | 14.11 / 14.11 | 0 / 0 | 170.78 / 170.85 |
| fs_hot | 1.3009 / 1.3009 | 1.1966 / 1.1966 | 16.83 / 16.83 | 0 / 0 | 173.54 / 173.58 |

On the committed decoder the mend changes no figure that a row judges, because the worst transitions
are not the repeated ones and no line is left high. The mean energy grows by at most 0.08 fJ, since
a repeated transition now keeps the greater of its two energies.

### Short form against the full bench

Both forms at every corner at commit 660a37d, the short form through
`signoff sim signoff/sram8t.toml decode` (2 cores, 667 s) and the full bench through
`signoff sim signoff/crossings_decode.toml decode -D wiring=1.00` on the deck that
`make_decode.py --wiring 1.00 --stimulus full` types (2 cores, 739 s):

| Corner | Delay (ns), full / short | Release (ns), full / short | Enable (ns), full / short | Glitch (mV), full / short | Function glitch (mV), full / short | Wrong lines, full / short |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 1.8141 / 1.8139 | 1.5803 / 1.5803 | 0.6091 / 0.6091 | 16.68 / 16.68 | 53.81 / 53.81 | 0 / 0 |
| tt_hot | 1.2779 / 1.2770 | 1.1383 / 1.1376 | 0.4420 / 0.4420 | 18.78 / 18.78 | 57.63 / 57.63 | 0 / 0 |
| ss_cold | 2.9081 / 2.9077 | 2.5636 / 2.5636 | 0.9607 / 0.9607 | 14.81 / 14.81 | 49.26 / 49.26 | 0 / 0 |
| ss_hot | 1.9117 / 1.9106 | 1.7098 / 1.7073 | 0.6455 / 0.6455 | 17.43 / 17.43 | 54.49 / 54.49 | 0 / 0 |
| ff_cold | 1.1775 / 1.1777 | 1.0357 / 1.0357 | 0.3996 / 0.3996 | 17.46 / 17.66 | 56.98 / 56.98 | 0 / 0 |
| ff_hot | 0.8926 / 0.8924 | 0.7882 / 0.7881 | 0.3136 / 0.3136 | 20.18 / 20.06 | 62.77 / 62.77 | 0 / 0 |
| sf_cold | 2.0131 / 2.0131 | 1.5343 / 1.5347 | 0.6359 / 0.6359 | 18.56 / 18.60 | 64.91 / 64.91 | 0 / 0 |
| sf_hot | 1.3353 / 1.3353 | 1.1210 / 1.1209 | 0.4480 / 0.4480 | 20.41 / 20.42 | 63.30 / 63.30 | 0 / 0 |
| fs_cold | 1.8462 / 1.8454 | 1.6894 / 1.6894 | 0.6051 / 0.6051 | 14.11 / 14.11 | 43.81 / 43.81 | 0 / 0 |
| fs_hot | 1.3010 / 1.2996 | 1.1966 / 1.1927 | 0.4432 / 0.4432 | 16.83 / 16.80 | 52.22 / 52.22 | 0 / 0 |

The function phase is the same in both, and so are its figures. The decode phase's delay and
release agree within 0.33 %, the short form's worst delay being the same transition as the full
bench's at every corner. Its glitch agrees within 1.2 %, since the short form reaches some
transitions from other addresses. The planted row swap is a `[[fault]]` of `signoff/sram8t.toml`,
so CI's faults check runs it on the short form. The planted read NAND2 on WE
(`tests/faults/decoder_read_on_we.patch`) gave 2 wrong lines on the short form, RWL9 at 825 mV while
WE pulses for address 1001 and RWL9 at 0 mV at the end of RE, in
`signoff sim signoff/sram8t.toml decode --schematic --corner tt_hot` on a copy of 660a37d with the
patch applied and `make cells` run again.

### Short form at 1.2 V

`make crossings` runs the decoder at 1.2 V on the short form, since it takes signoff's deck as CI
does. Both forms ran at 1.2 V at every corner on commit 98e877c, the short form through
`signoff sim signoff/sram8t.toml decode --at vdd=1.2` (6 cores, 273 s) and the full bench through
`signoff sim signoff/crossings_decode.toml decode -D wiring=1.00 --at vdd=1.2` on the deck that
`make_decode.py --wiring 1.00 --stimulus full` types (6 cores, about 350 s):

| Corner | Full delay (ns) | Short delay (ns) | Short against full (%) | Full's worst step | Short's worst step |
| --- | --- | --- | --- | --- | --- |
| tt_cold | 0.46591 | 0.47088 | +1.07 | 0000 to 1111 at 110 ns | 0000 to 1111 at 40 ns |
| tt_hot | 0.48381 | 0.47916 | -0.96 | 0000 to 1111 at 110 ns | 0000 to 1111 at 40 ns |
| ss_cold | 0.58640 | 0.59049 | +0.70 | 0000 to 1111 at 110 ns | 0001 to 0100 at 10 ns |
| ss_hot | 0.59725 | 0.60223 | +0.83 | 0000 to 1111 at 110 ns | 0001 to 0100 at 10 ns |
| ff_cold | 0.37107 | 0.37450 | +0.92 | 0000 to 1111 at 110 ns | 0001 to 0100 at 10 ns |
| ff_hot | 0.38584 | 0.39248 | +1.72 | 0000 to 1111 at 110 ns | 0001 to 0100 at 10 ns |
| sf_cold | 0.46042 | 0.46053 | +0.02 | 0000 to 1111 at 110 ns | 0000 to 1111 at 40 ns |
| sf_hot | 0.46908 | 0.47254 | +0.74 | 1011 to 1100 at 60 ns | 0001 to 0100 at 10 ns |
| fs_cold | 0.47194 | 0.47273 | +0.17 | 0000 to 1100 at 100 ns | 0000 to 1111 at 40 ns |
| fs_hot | 0.49283 | 0.49336 | +0.11 | 0000 to 1111 at 110 ns | 0000 to 1111 at 40 ns |

The full bench's figures are those of the crossing page at f8ee72f, before the measurement was
mended, to the fourth digit, so at 1.2 V too the mend moved nothing. The two forms differ by up to
1.7 %, more than the 0.11 % at 0.8 V, for two reasons. At five corners the short form's slowest step
is the link 0001 to 0100, which the full bench never takes: bit 0 falls as bit 2 rises, and there
at 1.2 V that step is slower than 0000 to 1111. Where both take 0000 to 1111 as their slowest, they reach it
from different addresses (1101 in the short form, 1100 in the full bench), and the internal nodes'
charge left by the step before moves the delay by up to 1 %. At tt_hot this puts the short form
0.96 % below the full bench, the one corner where it reads low. Both forms meet the 3 ns row by a
factor of five at 1.2 V, and no line is wrong in either; the short form's worst transitions were
chosen at 0.8 V, where the rows are judged.

## Extracted against the schematic

At ss_cold the same bench gives, for the committed sizes:

| Netlist | Delay (ns) | Enable (ns) | Run |
| --- | --- | --- | --- |
| schematic alone | 1.874 | 0.785 | `merbit check-decoder --wiring "" --corners ss_cold` |
| schematic with every capacitor of the extraction | 3.200 | 1.070 | `merbit check-decoder` |
| extraction without its capacitors | 1.583 | 0.678 | `tools/decode_without_wiring.sh ss_cold` |
| extraction | 2.908 | 0.961 | `signoff run` |

The wiring is most of the difference. The decoder's own wiring adds 1.33 ns to the schematic's
1.874 ns, above all on the address, complement and product lines, which are four times the height
of a row long and carry 21 to 47 fF each (Sizing). The word lines' own Metal3 inside the decoder
adds only 4 to 5 fF to the 60 fF that the array puts on each. The devices' diffusion goes the other
way: the schematic's devices estimate the drain and source areas of every finger on its own, while
the layout shares each diffusion between two fingers. The extraction without its capacitors is
therefore 0.29 ns faster than the schematic alone, and the full extraction 0.29 ns (9 %) faster than
the schematic with the same capacitors. On the first layout, where most devices had one finger and
nothing to share, the extraction was 14 % slower than the schematic with its wiring (4.60 against
4.03 ns at tt_cold), which is why the search's guard was set to 20 %. Both comparisons catch a factor
of two in either the wiring or the devices' own capacitance.

## With wire resistance and more capacitance

The full decode bench ran once at ss_cold on the committed layout of this floorplan (commit
1ba2992) in two more forms, outside CI and by hand with the commands that `make crossings` uses:

| Form | Delay (ns) | Wrong lines | Command |
| --- | --- | --- | --- |
| capacitance only (the sizing round) | 2.776 | 0 | `merbit size-decoder` at a644e03 |
| R and C | 2.809 | 0 | `signoff sim signoff/crossings_rc.toml decode --corner ss_cold -j 1` (333 s) |
| 1.15 times every capacitor, the decoder's own and the word lines' | 2.975 | 0 | `make_decode.py --wiring 1.15 --stimulus full --scale-decoder`, then `signoff sim signoff/crossings_decode.toml decode -D wiring=1.15 --corner ss_cold -j 1` (141 s) |

Both rows hold in both forms. The wires' resistance adds 1.2 %, since the rails and the address lines
are short and wide. The 15 % more capacitance adds 0.20 ns and leaves 0.025 ns of the 3 ns row,
which is the margin that the 2.75 ns target was meant to keep and that the committed sizes miss by
0.026 ns. On the floorplan with the product rows under the array, R and C gave 2.945 ns against
2.908 ns (`doc/crossings.md` at 13b4514). `make crossings` was not run again in full for this
floorplan, so `doc/crossings.md` still holds the decoder of 13b4514.

## Lumped load against the extracted array

`tests/cases/decode_array.sp`, typed from the same template, loads the decoder with the extracted
16x16 itself (its bit lines held at VDD), and `signoff/decode_array.toml` runs it through
`signoff sim` outside CI. Both runs are on the schematic of the first sizing (df06a77, ss_cold at
that commit and sf_cold at 99b9b7e). The lumped load is the array's alone, so this comparison was not
repeated for the extracted decoder.

| Figure | ss_cold, lumped | ss_cold, array | sf_cold, lumped | sf_cold, array |
| --- | --- | --- | --- | --- |
| decode.delay_ns | 1.9498 | 1.9468 (-0.15 %) | 1.3230 | 1.3242 (+0.09 %) |
| decode.function_glitch_mv | 45.23 | 44.48 (-1.7 %) | 62.55 | 62.46 (-0.14 %) |
| decode.enable_ns | 0.6968 | 0.6987 (+0.3 %) | 0.4722 | 0.4733 (+0.2 %) |
| decode.energy_fj | 69.9 | 69.9 | 71.6 | 71.3 |

The lumped load is within 2 % of the array in delay and glitch at both corners, inside the 5 % the
lumped load must keep. sf_cold is added because it has the largest glitch. A run with the array
takes about 4 minutes (with KLU) against about 30 s with the lumped load, which is why CI runs the
lumped one. An earlier run of the array deck without KLU and with every vector saved did not finish
in 30 minutes.

## Energy and spread beside the reference

The bench prints the energy of every transition of Table B.5 in the decode phase. At tt 0.8 V on
the extracted decoder (`signoff run` above), set beside the AND column of Table B.5 (1.0 V, 65 nm, a
four-times-minimum inverter on each line, no wires). This is a comparison, not a pass mark.

| Transition | tt_cold (fJ) | tt_hot (fJ) | Table B.5, AND (fJ) |
| --- | --- | --- | --- |
| 0000 to 0000 | 0.2 | 2.6 | 1 |
| 0000 to 0011 | 103.7 | 108.0 | 9 |
| 0011 to 0000 | 188.9 | 192.0 | 11 |
| 0000 to 1100 | 139.5 | 141.6 | 6 |
| 1100 to 0000 | 216.7 | 220.7 | 9 |
| 0000 to 1111 | 132.4 | 133.3 | 11 |
| 1111 to 0000 | 311.2 | 315.7 | 15 |
| 0011 to 1100 | 228.4 | 231.5 | 15 |
| 1100 to 0011 | 217.7 | 224.7 | 14 |

Our figures are ten to twenty times the document's. Each transition charges a WWL and an RWL of the
array (about 59 and 42 fF, C V squared about 65 fJ at 0.8 V) where the document's lines carry one
small inverter, and on top of that the decoder's own address and product lines and the gates sized
to drive them. In both, no change costs almost nothing and 1111 to 0000 and 0011 to 1100 cost the
most. The figures at 1.2 V are in `doc/crossings.md`.

Table B.7 gives the AND decoder's delay 28 % slower at its slow corner and 22 % faster at its fast
corner than nominal. Ours spreads more at 0.8 V: ss_cold is 60 % slower than tt_cold and ff_cold
35 % faster; ss_hot is 50 % slower than tt_hot and ff_hot 30 % faster. Near the threshold voltage
the drive follows the process corner more steeply than at the document's 1.0 V.

## Stretch row

`decoder_delay_fast` asks for 1.5 ns at every corner and is missed at ss_cold, where the extracted
decoder takes 2.776 ns. On this floorplan's wiring the wire-aware model puts the least delay at
2.94 ns for the NOR2 product and 2.87 ns for the NAND2, and those sizes simulate to 2.912 ns and
2.963 ns at ss_cold on the schematic with its capacitors, about 2.65 ns at the ratio of 0.909.
Three driver inverters are slower (3.175 and 3.203 ns, `doc/decoder_report.md`, Stretch row). The
NOR2 one is fast enough for the 2.75 ns target in delay, yet the search, which ran it as a seed on
the short stimulus at ss_cold, sf_cold and sf_hot, judged it infeasible. The report does not keep
which constraint it missed. Without the wiring, logical effort had put the minimum of
the path at 1.988 ns (`doc/decoder_report_one_finger.md`), so the lines' wiring, not the gates,
keeps the decoder from 1.5 ns. The row stands in `signoff/pending` with its figure.

## Planted faults

`tests/faults/decoder_swapped_rows.patch` swaps the A0 polarity of rows 4 and 5, in the script that
types the schematic and in the layout generator alike, so that LVS still matches and the decode
bench's short form on the extraction must find the fault. It is a `[[fault]]` of `signoff/sram8t.toml` that must
fail `spec:decoder_wrong_lines`, and `tests/test_decode_bench.py` runs its schematic half at tt_hot,
where it gives 8 wrong lines. `tests/faults/decoder_read_on_we.patch` feeds row 9's read NAND2 from
WE, which only the same-row clause and the selected-line level see. It runs in pytest only, at
tt_hot, and gives 2 wrong lines, as it does on the short form (Short form against the full bench).

`tests/faults/decoder_wordlines_shorted.patch` draws the Metal3 of RWL5 down over the track of
WWL5, from the read driver to the decoder's edge. It is a `[[fault]]` that must fail
`lvs:sram8t_dec4to16`, where netgen reports the ports WWL5 and RWL5 shorted.

## Runs

"216a77d+" below is commit 216a77d with this layout's changes in the working tree. The decoder's
sizes, layout and decks in it are those of commit 13b4514.

| Run | Commit | What it gave |
| --- | --- | --- |
| `make size-decoder`, 8 cores, 25.5 min | abcbcdc | the first sizing, `doc/decoder_report.md` |
| `merbit size-decoder --jobs 6`, 31.4 min | 216a77d+ | the one-finger sizing, `doc/decoder_report_one_finger.md` |
| `make signoff` on the one-finger layout, 8 cores | 216a77d+ | drc, lvs, pex passed; the decode bench missed both rows at ss_cold and took 4.60 ns at tt_cold |
| `merbit check-decoder` with the first wiring table, 8 cores, 64 s | 216a77d+ | 4.025 ns at tt_cold for the one-finger sizes |
| `merbit size-decoder --jobs 8`, twice, stopped after one generation (about 20 min each) | 216a77d+ | no feasible candidate on the wiring model |
| `merbit check-decoder --corners ss_cold` on nine hand variants, one core each | 216a77d+ | 2.81 ns down to 2.53 ns, the committed sizes last |
| `merbit check-decoder`, 8 cores, 6.2 min | 216a77d+ | the committed sizes on the wiring of their own layout, 3.200 ns at ss_cold |
| `make signoff`, 8 cores (spec check 498 s) | 216a77d+ | the table of results on the extracted decoder and the energies |
| `merbit check-decoder --wiring "" --corners ss_cold` and `tools/decode_without_wiring.sh ss_cold` | 216a77d+ | the parts of the difference between schematic and extraction |
| `signoff sim signoff/decode_array.toml decode_array`, ss_cold 4.0 min and sf_cold 4.1 min | df06a77, 99b9b7e | the lumped load against the extracted array, on the first sizing |
| `make crossings` on 6 cores | 13b4514 | the decoder at 1.2 V, on scaled wiring and with wire resistance (`doc/crossings.md`) |
| `signoff sim signoff/sram8t.toml decode`, 2 cores, 11.8 min | de538c5 with 1af668f's measurement | the full bench measured by the old and the mended code |
| `signoff sim signoff/sram8t.toml decode --corner ss_cold` with the maximum step at 0.1, 0.25, 0.5 and 2 ns, two at a time on 2 cores | de538c5 | the step's effect on time and delay |
| `signoff sim signoff/sram8t.toml decode` and `signoff sim signoff/crossings_decode.toml decode -D wiring=1.00`, 2 cores, 667 s and 739 s | 660a37d | the short form against the full bench |
| `signoff sim signoff/sram8t.toml decode --schematic --corner tt_hot` with the read-on-WE patch | 660a37d | the short form sees that planted fault |
| `signoff sim signoff/sram8t.toml decode --at vdd=1.2` and `signoff sim signoff/crossings_decode.toml decode -D wiring=1.00 --at vdd=1.2`, 6 cores, 273 s and about 350 s | 98e877c | the short form against the full bench at 1.2 V |
| `merbit check-decoder --wiring TABLE --corners ss_cold`, one core each, about 2 min, on the extraction of each placement | 2687b99 and its parent with the placements in the working tree | 3.145 ns down to 3.054 ns (Layout) |
| `signoff run` on configurations that list only sram8t_dec4to16, `--only drc,lvs,pex`, 3 cores | 2687b99 | drc, lvs and pex passed for the NOR2 and NAND2 slices, drc and lvs for sizes of 1.5 times the committed fingers |
| `make size-decoder`, stopped, five times (runs 1 to 5 above), 8 cores | 00db666 to 5b6c29f | the faults of the flow that rows 151 to 153 and 138 record |
| `merbit size-decoder` with two rounds, stopped in round 2 (run 6 above) | 032520a | the drawn sizes were the least feasible area |
| `merbit size-decoder --rounds 1` then `make decode-load`, 8 cores, 20.3 min | a644e03 | the committed sizes, `doc/decoder_report.md` |
| the short stimulus at ss_cold, sf_cold and sf_hot on the model with the first round's wiring, by hand | b52128d and 5b6c29f | run 3's pick with 11 wrong lines, and the drawn sizes inside the row's bound as the search judges them |
