# Decoder sizing report

Written by `merbit size-decoder --rounds 1` at commit a644e03 on 8 cores in 20.3 min. The sizes are in `design/dec4to16.toml`, those of round 1.

## Gate parameters at ss_cold

Measured on the kit's devices at 0.8 V: each gate with the input width of 4 unit inverters (0.3/0.5 um, the PMOS from the measured drive ratio 1.672), driven by a unit inverter and loaded by an inverter 4 x h units wide for h = 1, 2, 3, 4, 5. tau is the inverter's slope, g a gate's slope over the inverter's and p its delay at no load in tau.

| Gate | g | p | delay at h = 1 (ns) | delay at h = 4 (ns) |
| --- | --- | --- | --- | --- |
| INV | 1.000 | 7.53 | 0.2196 | 0.2995 |
| NAND2 | 1.424 | 12.16 | 0.3410 | 0.4229 |
| NAND3 | 1.870 | 15.85 | 0.4377 | 0.5217 |
| NOR2 | 1.678 | 13.06 | 0.3642 | 0.4460 |

The planes of the model: delay = a H + b s + c and output edge = d H + e s + f, in ns, with H the electrical effort and s the input edge (20 % to 80 %), from each case after a unit inverter and after an inverter at its own fanout.

| Gate and input | a | b | c | d | e | f |
| --- | --- | --- | --- | --- | --- | --- |
| inv | 0.0255 | 0.960 | 0.0386 | 0.0301 | 0.450 | 0.0119 |
| nand2 | 0.0363 | 0.915 | 0.0867 | 0.0421 | 0.442 | 0.0469 |
| nand3 | 0.0477 | 0.904 | 0.1279 | 0.0569 | 0.431 | 0.0805 |
| nor2 | 0.0437 | 0.891 | 0.0899 | 0.0501 | 0.445 | 0.0456 |
| nand2_far | 0.0368 | 0.919 | 0.1088 | 0.0429 | 0.229 | 0.0606 |
| nand3_far | 0.0495 | 0.863 | 0.1920 | 0.0603 | 0.157 | 0.1133 |
| nor2_far | 0.0435 | 0.911 | 0.1330 | 0.0512 | 0.196 | 0.0655 |
| nand3_mid | 0.0488 | 0.886 | 0.1705 | 0.0584 | 0.198 | 0.1016 |

tau = 25.92 ps and FO4 = 0.2995 ns. Hand check of FO4 as C dV / I after an input step: 0.1936 ns, against 0.1306 ns simulated with the same step (ratio 0.67).

The heaviest WWL carries 59.4 fF of the array (21.0 fF of gates) and the heaviest RWL 42.0 fF (9.7 fF of gates), before the decoder's own wiring. Gate capacitance is 1.805 fF/um. A pin may carry at most 69.3 fF of gates on an address (48 unit inverters) and 184.8 fF on an enable (128).

## Rounds

Each round draws the sizes it starts from, extracts them with signoff, takes the decoder's own wiring from that extraction, measures the ratio of the extraction's delay to the model's (the schematic with every extracted capacitor) at ss_cold on the full bench, and sizes with the target of 2.75 ns over that ratio as the bound.

| Round | Drawn (um) | Extracted (ns) | Model (ns) | Ratio | Model scale | Target (ns) | Bound (ns) | Product | Search corners | Runs | Minutes | Pick (um2) | Largest finger change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 56.64 x 48.36 | 2.776 | 3.054 | 0.909 | 0.993 | 3 | 3.301 | nor2 | ss_cold, sf_cold, sf_hot | 45 | 17.5 | 102.723 | 0 |

The rounds stopped at 1; the last pick was not drawn and extracted again before these sizes were written.

## Round 1

Note: pass 1 at ss_cold, sf_cold, sf_hot: the search ended with no feasible candidate in 54 runs at ss_cold, sf_cold, sf_hot; the start and the seeds miss the bound of 3.026 ns, the glitch or a pin bound.
Note: pass 2 sizes for the row's 3 ns, a bound of 3.301 ns.

The model's start for each product gate and driver count, on this round's wiring. Predicted is the model's worst path, unscaled and times the round's model scale (0.993), and simulated the full bench at ss_cold on the schematic with the round's capacitors.

| Product | Driver inverters | Least delay, predicted (ns) | Least area under the bound (um2) | Its delay, predicted (ns) | Scaled (ns) | Simulated (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| nor2 | 1 | 2.937 | 66.90 | 3.046 | 3.026 | 3.216 |
| nor2 | 3 | 3.291 | none meets the bound | 3.299 | 3.278 | not run |
| nand2 | 1 | 2.873 | 53.90 | 3.046 | 3.026 | 3.312 |
| nand2 | 3 | 3.230 | none meets the bound | 3.234 | 3.213 | not run |

The nor2 start was kept (it meets the bound at the lesser area).

Search at ss_cold, sf_cold, sf_hot: NSGA-II, population 10, 2 generations, seed 1, 25 candidates, 4 feasible (2 in the first generation), 45 runs in 3.9 min. Candidate 0 (102.723 um2) was picked (binding).

| Corner | Delay (ns) | Worst transition | Function glitch (mV) | Wrong lines | Energy (fJ) |
| --- | --- | --- | --- | --- | --- |
| tt_cold | 1.935 | 0000 to 1111 at 110 ns, WWL15 | 51.3 | 0 | 182.2 |
| tt_hot | 1.373 | 0000 to 1111 at 110 ns, WWL15 | 51.6 | 0 | 187.0 |
| ss_cold | 3.054 | 0000 to 1111 at 110 ns, WWL15 | 46.2 | 0 | 179.8 |
| ss_hot | 2.030 | 0000 to 1111 at 110 ns, WWL15 | 51.6 | 0 | 180.7 |
| ff_cold | 1.273 | 0000 to 1111 at 110 ns, WWL15 | 54.5 | 0 | 185.1 |
| ff_hot | 0.979 | 0000 to 1111 at 110 ns, WWL15 | 53.3 | 0 | 203.6 |
| sf_cold | 2.175 | 0011 to 1100 at 125 ns, WWL12 | 61.0 | 0 | 183.0 |
| sf_hot | 1.446 | 0011 to 1100 at 125 ns, WWL12 | 59.6 | 0 | 190.0 |
| fs_cold | 1.941 | 0000 to 1111 at 110 ns, WWL15 | 41.8 | 0 | 182.0 |
| fs_hot | 1.396 | 0000 to 1111 at 110 ns, WWL15 | 47.0 | 0 | 185.7 |
| ss_cold@1.15 | 3.243 | 0000 to 1111 at 110 ns, WWL15 | 71.7 | 0 | 192.0 |
| sf_cold@1.15 | 2.312 | 0011 to 1100 at 125 ns, WWL12 | 64.8 | 0 | 195.1 |
| sf_hot@1.15 | 1.531 | 0011 to 1100 at 125 ns, WWL12 | 68.8 | 0 | 201.9 |

Every corner holds.

## Sizes

Candidate 0 of round 1, 102.723 um2 of gate area, nor2 product gate. Its pins carry A3 45.7 fF, A2 45.7 fF, A1 50.4 fF, A0 50.4 fF, WE 107.4 fF, RE 107.4 fF of gates.

| Gate | NMOS (um) | PMOS (um) | Fingers | Drawn before (um) |
| --- | --- | --- | --- | --- |
| address_msb | 3.600 | 6.030 | 9 / 9 | 3.600 / 6.030 |
| address_lsb | 2.940 | 6.640 | 6 / 8 | 2.940 / 6.640 |
| msb | 0.300 | 1.660 | 2 / 2 | 0.300 / 1.660 |
| row | 1.470 | 0.825 | 3 / 3 | 1.470 / 0.825 |
| select | 2.050 | 3.450 | 5 / 5 | 2.050 / 3.450 |
| write_gate | 1.470 | 2.250 | 3 / 3 | 1.470 / 2.250 |
| read_gate | 1.470 | 2.250 | 3 / 3 | 1.470 / 2.250 |
| write_driver0 | 3.430 | 6.600 | 7 / 8 | 3.430 / 6.600 |
| read_driver0 | 2.450 | 3.320 | 5 / 4 | 2.450 / 3.320 |

## Stretch row

The model's least delay of each product gate and driver count, on the last round's wiring, simulated at ss_cold on the model.

| Product | Driver inverters | Predicted (ns) | Simulated (ns) | Gate area (um2) |
| --- | --- | --- | --- | --- |
| nor2 | 1 | 2.937 | 2.912 | 116.0 |
| nor2 | 3 | 3.291 | 3.175 | 157.8 |
| nand2 | 1 | 2.873 | 2.963 | 101.0 |
| nand2 | 3 | 3.230 | 3.203 | 139.9 |
