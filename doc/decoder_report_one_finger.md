# Decoder sizing report

Written by `merbit size-decoder --jobs 6` at commit 216a77d with uncommitted changes on 6 cores in 31.4 min, 1280 search runs. The sizes are in `design/dec4to16.toml`.

## Gate parameters at ss_cold

Measured on the kit's devices at 0.8 V: each gate with the input width of 4 unit inverters (0.3/0.5 um, the PMOS from the measured drive ratio 1.672), driven by a unit inverter and loaded by an inverter 4 x h units wide for h = 1, 2, 3, 4, 5. tau is the inverter's slope, g a gate's slope over the inverter's and p its delay at no load in tau.

| Gate | g | p | delay at h = 1 (ns) | delay at h = 4 (ns) |
| --- | --- | --- | --- | --- |
| INV | 1.000 | 7.53 | 0.2196 | 0.2995 |
| NAND2 | 1.375 | 9.66 | 0.2750 | 0.3544 |
| NAND3 | 1.752 | 11.79 | 0.3306 | 0.4097 |
| NOR2 | 1.716 | 10.81 | 0.3062 | 0.3901 |

tau = 25.92 ps and FO4 = 0.2995 ns. The inverter's parasitic delay of 7.53 tau holds the slope of its input: at 0.8 V the devices barely conduct until the input is well past half the supply.

Hand check of FO4 as C dV / I after an input step: the unit inverter takes 1.444 fF at its input, so five inputs' worth (7.22 fF) swing 0.4 V on the mean of the on currents at full and half drain voltage (50.3 uA/um NMOS, 29.5 uA/um PMOS): 0.1936 ns, against 0.1306 ns simulated with the same step (ratio 0.67).

## Path and stage count

The critical path runs from A3 through its complement inverter (the stated input load, 1 unit inverter), a NOR2, a NAND3, the select inverter, the write NAND2 and the write driver into WWL. The heaviest WWL carries 59.4 fF (21.0 fF of gates, the rest wiring and coupling of the extracted 16x16), the heaviest RWL 42.0 fF (9.7 fF of gates). Gate capacitance is taken at 1.805 fF/um from the unit inverter's input charge.

H = 41.2, B = 13.66 (2 NOR2 inputs, 4 NAND3 inputs, and the read NAND2 beside the write one), G = 4.134, F = 2323.

| Driver inverters | Stages | Stage effort | P (tau) | Predicted delay (ns) |
| --- | --- | --- | --- | --- |
| 1 (chosen) | 6 | 3.64 | 54.9 | 1.988 |
| 3 | 8 | 2.63 | 69.9 | 2.359 |
| 5 | 10 | 2.17 | 85.0 | 2.766 |

The logical-effort start simulates to 2.436 ns at ss_cold on the full bench (0000 to 1111, WWL15), against 1.988 ns predicted.

## Search

NSGA-II, population 16, 8 generations, seed 1, over each gate's NMOS width from 1/3 to 3 times the start (the PMOS in the start's ratio, the last driver stages' PMOS free), on the short stimulus at every corner. It minimises gate area and the decode energy under the worst corner's delay with a 10 % guard (2.727 ns), the function glitch under 10 % of VDD with the same guard, and no wrong line.

128 candidates, 117 feasible, 0 failed runs.
No feasible candidate reaches the stretch target of 1.5 ns (with its guard) within 1.5 times the least feasible area, so the pick is the least area that meets 3 ns.

Candidate 127: 42.011 um2 of gate area (the start has 53.113 um2). Its pins load their drivers with A3 5.0 fF, A2 5.0 fF, A1 14.2 fF, A0 14.2 fF, WE 34.7 fF, RE 33.8 fF of gate capacitance; the bench drives the address pins with 1.2/2 um inverters and the enables with 4.8/8 um.

| Gate | NMOS (um) | PMOS (um) | Fingers | Start NMOS / PMOS (um) |
| --- | --- | --- | --- | --- |
| address_msb | 0.300 | 0.500 | 1 / 1 | 0.300 / 0.500 |
| address_lsb | 0.660 | 1.100 | 2 / 2 | 0.640 / 1.060 |
| msb | 0.280 | 0.695 | 1 / 1 | 0.335 / 0.830 |
| row | 0.490 | 0.275 | 1 / 1 | 0.490 / 0.275 |
| select | 0.690 | 1.150 | 2 / 2 | 0.600 / 1.000 |
| write_gate | 0.445 | 0.755 | 1 / 1 | 0.490 / 0.830 |
| read_gate | 0.435 | 0.735 | 1 / 1 | 0.490 / 0.830 |
| write_driver0 | 2.425 | 4.530 | 5 / 6 | 3.395 / 5.670 |
| read_driver0 | 2.100 | 1.460 | 5 / 2 | 2.400 / 4.000 |

## Corners

The full stimulus (27 decode steps, 16 function slots) at every corner on the pick.

| Corner | Delay (ns) | Worst transition and line | Enable (ns) | Function glitch (mV) | Where | Wrong lines | Energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 1.544 | 0000 to 1111, WWL15 | 0.744 | 38.0 | RWL7 while WE pulses for address 0111 | 0 | 62.5 |
| tt_hot | 1.118 | 0000 to 1111, WWL15 | 0.543 | 44.8 | RWL7 while WE pulses for address 0111 | 0 | 64.6 |
| ss_cold | 2.418 | 0000 to 1111, WWL15 | 1.147 | 34.3 | RWL7 while WE pulses for address 0111 | 0 | 60.9 |
| ss_hot | 1.607 | 0000 to 1111, WWL15 | 0.776 | 40.6 | RWL7 while WE pulses for address 0111 | 0 | 61.5 |
| ff_cold | 1.035 | 0000 to 1111, WWL15 | 0.503 | 41.2 | RWL7 while WE pulses for address 0111 | 0 | 64.2 |
| ff_hot | 0.800 | 0000 to 1111, WWL15 | 0.395 | 48.0 | RWL0 while WE pulses for address 0000 | 0 | 72.0 |
| sf_cold | 1.641 | 0000 to 1111, WWL15 | 0.816 | 43.4 | RWL7 while WE pulses for address 0111 | 0 | 62.2 |
| sf_hot | 1.138 | 0000 to 1111, WWL15 | 0.574 | 49.7 | RWL0 while WE pulses for address 0000 | 0 | 65.4 |
| fs_cold | 1.505 | 0000 to 1111, WWL15 | 0.722 | 31.0 | RWL7 while WE pulses for address 0111 | 0 | 62.7 |
| fs_hot | 1.117 | 0000 to 1111, WWL15 | 0.555 | 37.7 | RWL0 while WE pulses for address 0000 | 0 | 64.4 |

Worst delay 2.418 ns at ss_cold (0000 to 1111, WWL15); logical effort predicts 1.988 ns at ss_cold for the start. Worst function glitch 49.7 mV at sf_hot.

## Stretch row

For the stated input load the logical-effort minimum of the path is 1.988 ns at ss_cold, of which the parasitic delay of its 6 stages is 1.422 ns.

| Attempt | What changed | Predicted (ns) | Simulated at ss_cold (ns) | Gate area (um2) |
| --- | --- | --- | --- | --- |
| input load x4 | address complement inverter of 4 unit inverters | 1.872 | 2.918 | 69.1 |
| 8 stages | 3 inverters in each driver | 2.359 | 2.217 | 79.7 |
| skewed gates | each stage's device for the rising word line 1.5 times wider, the other 1.5 times narrower; logical effort does not model the skew | 1.988 | 2.325 | 55.2 |
| both | the larger input load and the skew together | 1.872 | 2.837 | 71.7 |
