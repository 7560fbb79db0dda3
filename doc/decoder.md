# Decoder and word-line drivers

`sram8t_dec4to16` turns a 4-bit row address into the 16 write word lines and 16 read word lines of
the 16x16 array. Its core is the AND decoder of Design Techniques and Tradeoffs of FinFET SRAM
Memories, Appendix B.2.4 (Figure B.13), and each row adds a write and a read word-line driver. The
sizes are chosen by `merbit size-decoder` and kept in `design/dec4to16.toml`, from which
`cells/make_cells.py` types the schematic `cells/sram8t_dec4to16.spice` through the template
`cells/templates/sram8t_dec4to16.spice.j2`. The block has no layout yet, so `signoff` holds its rows
on the schematic.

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

That core has 152 devices, the AND row of Table B.6: 48 pull-ups and 48 pull-downs in the NAND3
gates, 32 in the row inverters, 8 in the address inverters and 16 in the NOR2 gates. Our count
matches it device for device. The document drives a pipeline register from each line, so it has no
drivers, and its 152 devices are the whole decoder.

Each row then has two drivers. WWL n is `sel n` AND WE, a NAND2 and an inverter, and RWL n is
`sel n` AND RE in the same way. In the read driver the last inverter sits on VRWL, its PMOS bulk
included, so the read-path study can raise RWL above VDD (the layout will need a separate NWell
for these PMOS devices). With one inverter in each driver the decoder has 344 devices.

The stage count comes from logical effort (below). Measured at ss_cold 0.8 V, an inverter has a
parasitic delay of about 8 tau, because the devices barely conduct until the input is well past
half the supply. With parasitics this large the best stage effort is about 3.6 rather than 4,
and the path from A3 to WWL, which already has five fixed stages (inverter, NOR2, NAND3, inverter,
NAND2), wants one more and not three. Logical effort predicts 1.975 ns with one driver inverter,
2.352 ns with three and 2.763 ns with five (`doc/decoder_report.md`).

## Sizing

`merbit size-decoder` works in four steps.

1. It measures the kit's gates at ss_cold 0.8 V: the PMOS/NMOS drive ratio, then for INV, NAND2,
   NAND3 and NOR2 of equal input width the delay at five fanouts. The inverter's slope is tau, each
   gate's slope over the inverter's is its logical effort g, and the delay at no load is its
   parasitic delay p. The measured g of NAND2, NAND3 and NOR2 come out at 1.38, 1.74 and 1.73.
2. It sizes the decoder by logical effort for the path from A3, through its complement inverter of
   one unit inverter (0.3/0.5 um, the stated input load), to the heaviest WWL. The loads are the
   extracted 16x16's word-line wiring and coupling (`merbit/decks/wordline_load.toml`, typed by
   `merbit decode-load` from Magic's netlist) and the gates of the 18 cells on each line. Every gate
   gets the path's stage effort, sized back from the lines, and the read driver takes the same
   stage effort for its lighter load.
3. It searches the widths with NSGA-II (pymoo) around that start, on a short stimulus at all ten
   corners. It minimises gate area and decode energy under the worst corner's delay with a 10 %
   guard for extraction (2.727 ns), the function-phase glitch under 10 % of VDD with the same guard,
   and no wrong line. Each NMOS width may go from a third to three times its start, the PMOS follows
   in the start's ratio, and the last stage of each driver has its PMOS free, so the search can trade
   the write line's edge rate against the read line's holding strength. The 1.5 ns of the stretch
   row is the target where it costs at most 1.5 times the least feasible area.
4. It runs the full bench on the pick at every corner, and then four tries toward the stretch row.

Widths are folded into fingers no wider than what a logic row of the array's pitch holds. The pitch
(2.48 um) comes from the array generator (`row_pitch()` in `layout/sg13g2`), and the row keeps half the
Activ spacing at each edge and the two NWell clearances between NMOS and PMOS, which leaves
1.65 um for one NMOS and one PMOS finger, shared as the unit inverter shares its width
(0.615 um and 1.035 um). Every finger lies on the 5 nm grid and no device has more than 16
fingers.

The committed sizes come from the run at commit abcbcdc (`make size-decoder`, 25.5 min on 8
cores, 1280 search runs, `doc/decoder_report.md`). Widths are in um and all lengths are 0.13 um.

| Gate | NMOS | PMOS | Fingers (N / P) |
| --- | --- | --- | --- |
| address complement, A3 and A2 | 0.300 | 0.500 | 1 / 1 |
| address complement, A1 and A0 | 0.840 | 1.390 | 2 / 2 |
| NOR2, MSB products | 0.270 | 0.905 | 1 / 1 |
| NAND3, row | 0.440 | 0.245 | 1 / 1 |
| select inverter | 0.700 | 1.160 | 2 / 2 |
| write NAND2 | 1.650 | 1.380 | 3 / 2 |
| read NAND2 | 1.050 | 0.875 | 2 / 1 |
| write driver inverter (WWL) | 2.700 | 5.820 | 5 / 6 |
| read driver inverter (RWL, on VRWL) | 2.875 | 2.895 | 5 / 3 |

The devices add up to 60.49 um2 of gate area, 9 % less than the logical-effort start (66.68 um2).
The search moved width out of the write NAND2 and the read driver's PMOS and into the read
driver's NMOS, which holds RWL low while WWL rises beside it. The read driver ends up nearly
symmetric (2.875/2.895 um) where logical effort gave 2.40/4.00 um. This lowered the worst function
glitch from 76.5 mV (the start, sf_hot) to 62.6 mV (sf_cold), under the search's guarded 72.7 mV,
and left the delay at 1.950 ns against the start's 1.913 ns.

The pins load their drivers with 5.7 fF (A3, A2), 13.9 fF (A1, A0), 87.5 fF (WE) and 55.6 fF (RE)
of gate capacitance. A1 and A0 drive eight NAND3 inputs each directly.

## Decode bench

`tests/cases/decode.sp` is typed by `tests/cases/make_decode.py` from Merbit's own template
`merbit/decks/decode.sp.j2`, so the signoff bench and the sizer's runs are the same circuit. The
decoder's supplies VDD and VRWL have their own sources, and the energy is what these two deliver.

The address pins are driven by inverters of 1.2/2.0 um and the enables by inverters of 4.8/8.0 um,
from sources with 50 ps edges. These sizes are fixed whatever the decoder's own sizes, so a larger
input stage costs the bench's driver a slower edge. The enables get the larger driver because each
carries 16 NAND2 inputs (88 fF on WE and 56 fF on RE for the committed sizes). With a 1.2/2.0 um driver on WE a first run at ss_cold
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
  through every transition of Table B.5. `decode.delay_ns` is the worst, over transitions and both
  line kinds, of the earliest changed address pin at 50 % to the newly selected line at 50 %.
  `decode.release_ns` is the same for the line that is let go. `decode.glitch_mv` is the peak of
  every other line in a step. A multi-bit change passes through other addresses for a moment, so this
  peak can reach VDD, which is why the port rule forbids an address change during an enable.
- Function: for each of the 16 addresses the address changes with both enables low, WE pulses for
  2.5 ns 3.5 ns later, and RE pulses 1.5 ns after WE has fallen. `decode.wrong_lines` counts a
  selected line below 90 % of VDD at the end of its pulse, and any other line, the same row's other
  line included, above 10 % of VDD at any time in its enable's part of the slot (from the address
  change to the start of the RE pulse for WE, from there to the next address change for RE).
  `decode.function_glitch_mv` is the highest such peak and `decode.selected_low_mv` the lowest
  selected line. `decode.enable_ns` is the enable at 50 % to the selected line at 50 %, on both
  edges, worst case.

The post step `tests/cases/decode_post.py` reads the run's waveforms and prints the figures with
`merbit.wordlines`, the same code the sizer uses. It fails the run when the waveforms are missing,
ragged or shorter than the stimulus.

## Results at every corner

`merbit check-decoder` at commit 99b9b7e (part of `make check`), the full stimulus on the lumped
load at 0.8 V. `signoff run` simulates the same deck and prints the same figures.

| Corner | Delay (ns) | Release (ns) | Enable (ns) | Function glitch (mV) | Wrong lines | Mean energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 1.252 | 1.142 | 0.463 | 51.3 | 0 | 71.9 |
| tt_hot | 0.931 | 0.844 | 0.352 | 54.3 | 0 | 74.0 |
| ss_cold | 1.950 | 1.823 | 0.697 | 45.2 | 0 | 69.9 |
| ss_hot | 1.318 | 1.242 | 0.500 | 53.6 | 0 | 70.5 |
| ff_cold | 0.847 | 0.760 | 0.322 | 46.8 | 0 | 73.9 |
| ff_hot | 0.670 | 0.619 | 0.262 | 61.0 | 0 | 83.8 |
| sf_cold | 1.323 | 1.111 | 0.472 | 62.6 | 0 | 71.6 |
| sf_hot | 0.941 | 0.822 | 0.353 | 60.2 | 0 | 75.2 |
| fs_cold | 1.230 | 1.228 | 0.468 | 40.4 | 0 | 72.1 |
| fs_hot | 0.935 | 0.896 | 0.361 | 48.1 | 0 | 73.8 |

The worst delay is the 0000 to 1111 transition on RWL15 at every corner, because A3 and A2 both change and the new MSB product must rise through the NOR2's
series PMOS. `decoder_delay` holds with 1.54 times margin. The worst function glitch is the RWL of
the row whose WWL is pulsing (RWL7 for address 0111, RWL0 for 0000), through the 18.23 fF between
the two lines. No line is wrong at any corner, and every selected line reaches VDD.

The macro's timing budget (doc/macro.md) takes two of these figures per corner. The address must
be stable one decode time before an enable rises (1.950 ns at ss_cold), and the enable reaches the
line in `decode.enable_ns` (0.697 ns at ss_cold, rising or falling). A word line is let go in the
release time after the address changes.

## Lumped load against the extracted array

`tests/cases/decode_array.sp`, typed from the same template, loads the decoder with the extracted
16x16 itself (its bit lines held at VDD), and `signoff/decode_array.toml` runs it through
`signoff sim` outside CI. Both runs are on the sizes committed in df06a77, ss_cold at that commit
and sf_cold at 99b9b7e, which changes no deck.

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

The bench prints the energy of every transition of Table B.5 in the decode phase. At tt 0.8 V
(`merbit check-decoder`, 99b9b7e), set beside the AND column of Table B.5 (1.0 V, 65 nm, a
four-times-minimum inverter on each line, no wires). This is a comparison, not a pass mark.

| Transition | tt_cold (fJ) | tt_hot (fJ) | Table B.5, AND (fJ) |
| --- | --- | --- | --- |
| 0000 to 0000 | 0.1 | 1.6 | 1 |
| 0000 to 0011 | 70.4 | 72.1 | 9 |
| 0011 to 0000 | 82.2 | 84.3 | 11 |
| 0000 to 1100 | 74.4 | 76.4 | 6 |
| 1100 to 0000 | 79.0 | 80.9 | 9 |
| 0000 to 1111 | 74.3 | 76.2 | 11 |
| 1111 to 0000 | 94.7 | 97.5 | 15 |
| 0011 to 1100 | 88.9 | 91.7 | 15 |
| 1100 to 0011 | 82.9 | 85.4 | 14 |

At 1.2 V (`make crossings`, run `supply`) the same transitions take 0.16 to 3.1 fJ without a change
and 166 to 229 fJ with one at tt_cold and tt_hot (1111 to 0000: 220.6 and 228.6 fJ), about 2.3 times
the 0.8 V figures, close to the square of the supply ratio (2.25). Both decoder rows hold there as well:
no wrong line at any corner (the 10 % count scales with the supply), and the delay is 0.441 ns at
worst (ss_hot), so `decoder_delay_fast` is met at 1.2 V.

Our figures are five to eight times the document's because each transition charges a WWL and an
RWL of the array (about 59 and 42 fF, C V squared about 65 fJ at 0.8 V) where the document's lines
carry one small inverter. In both, no change costs almost nothing and 1111 to 0000 and 0011 to 1100
cost the most.

Table B.7 gives the AND decoder's delay 28 % slower at its slow corner and 22 % faster at its fast
corner than nominal. Ours spreads more at 0.8 V: ss_cold is 56 % slower than tt_cold and ff_cold
32 % faster; ss_hot is 42 % slower than tt_hot and ff_hot 28 % faster. Near the threshold voltage
the drive follows the process corner more steeply than at the document's 1.0 V.

## Stretch row

`decoder_delay_fast` asks for 1.5 ns at every corner and is missed at ss_cold (1.950 ns). For the
stated input load of one unit inverter, logical effort puts the minimum of this path at 1.975 ns
at ss_cold, of which 1.426 ns is the parasitic delay of its six stages alone, so no sizing of this
input stage and stage count reaches 1.5 ns by logical effort. `merbit size-decoder` then tries four
changes at ss_cold (`doc/decoder_report.md`, run at abcbcdc):

| Attempt | Simulated at ss_cold (ns) | Gate area (um2) |
| --- | --- | --- |
| address complement inverter of 4 unit inverters | 1.585 | 104.8 |
| 3 inverters in each driver (8 stages) | 2.211 | 79.6 |
| each stage skewed 1.5 times toward the rising line | 1.627 | 70.8 |
| the larger input stage and the skew together | 1.395 | 111.3 |

The last one meets 1.5 ns at ss_cold, with 1.84 times the pick's gate area and four times the
address pins' input stage, and its other corners and its function phase were not run. The sizer
takes the stretch delay only where it costs at most 1.5 times the least feasible area, so the pick
stays at 60.5 um2 and the row stands in `signoff/pending` with its figure. The larger input stage
moves load onto whatever drives A3 and A2 in the macro, and skewing every stage narrows the devices
that let each line go, so the trade belongs with the macro's timing budget.

## Planted faults

`tests/faults/decoder_swapped_rows.patch` swaps the A0 polarity of rows 4 and 5 in the script that
types the schematic. It is a `[[fault]]` of `signoff/sram8t.toml` that must fail
`spec:decoder_wrong_lines`, and `tests/test_decode_bench.py` runs it at tt_hot, where it gives 8
wrong lines. `tests/faults/decoder_read_on_we.patch` feeds row 9's read NAND2 from WE, which only
the same-row clause and the selected-line level see. It runs in pytest only, at tt_hot, and gives 2
wrong lines.

## Runs

| Run | Commit | What it gave |
| --- | --- | --- |
| `make size-decoder`, 8 cores, 25.5 min | abcbcdc | the sizes, `doc/decoder_report.md` (its decks gained a `save` line during the run, which changes no figure) |
| `merbit check-decoder`, 8 cores, 51 s | 99b9b7e | the table of results at every corner and the energies at tt |
| `.ci/run` on a clean clone, 8 cores, 918 s | 99b9b7e | `signoff run`: both decoder rows met on the schematic and held open for the layout, `decoder_delay_fast` missed at 1.9498 ns (ss_cold), the row-swap fault caught with 8 wrong lines at every corner |
| `signoff sim signoff/decode_array.toml decode_array`, ss_cold 4.0 min and sf_cold 4.1 min | df06a77, 99b9b7e | the lumped load against the extracted array |
| `make crossings` on 6 cores, 22.6 min | 99b9b7e, with uncommitted documents | the decoder at 1.2 V and on scaled wiring (`doc/crossings.md`): both decoder rows held at 1.2 V at every corner, and on wiring x1.15 the worst function glitch is 69.1 mV (sf_hot) and the worst delay 1.958 ns (ss_cold) |
