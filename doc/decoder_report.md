# Decoder sizing report

Written by `merbit size-decoder` at commit abcbcdc on 8 cores in 25.5 min, 1280 search runs. The sizes are in `design/dec4to16.toml`.

## Gate parameters at ss_cold

Measured on the kit's devices at 0.8 V: each gate with the input width of 4 unit inverters (0.3/0.5 um, the PMOS from the measured drive ratio 1.672), driven by a unit inverter and loaded by an inverter 4 x h units wide for h = 1, 2, 3, 4, 5. tau is the inverter's slope, g a gate's slope over the inverter's and p its delay at no load in tau.

| Gate | g | p | delay at h = 1 (ns) | delay at h = 4 (ns) |
| --- | --- | --- | --- | --- |
| INV | 1.000 | 7.89 | 0.2215 | 0.2987 |
| NAND2 | 1.378 | 9.96 | 0.2739 | 0.3508 |
| NAND3 | 1.742 | 12.08 | 0.3273 | 0.4033 |
| NOR2 | 1.729 | 11.14 | 0.3051 | 0.3868 |

tau = 25.10 ps and FO4 = 0.2987 ns. The inverter's parasitic delay of 7.89 tau holds the slope of its input: at 0.8 V the devices barely conduct until the input is well past half the supply.

Hand check of FO4 as C dV / I after an input step: the unit inverter takes 1.444 fF at its input, so five inputs' worth (7.22 fF) swing 0.4 V on the mean of the on currents at full and half drain voltage (50.3 uA/um NMOS, 29.5 uA/um PMOS): 0.1936 ns, against 0.1254 ns simulated with the same step (ratio 0.65).

## Path and stage count

The critical path runs from A3 through its complement inverter (the stated input load, 1 unit inverter), a NOR2, a NAND3, the select inverter, the write NAND2 and the write driver into WWL. The heaviest WWL carries 59.4 fF (21.0 fF of gates, the rest wiring and coupling of the extracted 16x16), the heaviest RWL 42.0 fF (9.7 fF of gates). Gate capacitance is taken at 1.805 fF/um from the unit inverter's input charge.

H = 41.2, B = 13.66 (2 NOR2 inputs, 4 NAND3 inputs, and the read NAND2 beside the write one), G = 4.151, F = 2333.

| Driver inverters | Stages | Stage effort | P (tau) | Predicted delay (ns) |
| --- | --- | --- | --- | --- |
| 1 (chosen) | 6 | 3.64 | 56.8 | 1.975 |
| 3 | 8 | 2.64 | 72.6 | 2.352 |
| 5 | 10 | 2.17 | 88.4 | 2.763 |

The logical-effort start simulates to 1.913 ns at ss_cold on the full bench (0000 to 1111, RWL15), against 1.975 ns predicted.

## Search

NSGA-II, population 16, 8 generations, seed 1, over each gate's NMOS width from 1/3 to 3 times the start (the PMOS in the start's ratio, the last driver stages' PMOS free), on the short stimulus at every corner. It minimises gate area and the decode energy under the worst corner's delay with a 10 % guard (2.727 ns), the function glitch under 10 % of VDD with the same guard, and no wrong line.

128 candidates, 109 feasible, 0 failed runs.
No feasible candidate reaches the stretch target of 1.5 ns (with its guard) within 1.5 times the least feasible area, so the pick is the least area that meets 3 ns.

Candidate 126: 60.489 um2 of gate area (the start has 66.680 um2). Its pins load their drivers with A3 5.7 fF, A2 5.7 fF, A1 13.9 fF, A0 13.9 fF, WE 87.5 fF, RE 55.6 fF of gate capacitance; the bench drives the address pins with 1.2/2 um inverters and the enables with 4.8/8 um.

| Gate | NMOS (um) | PMOS (um) | Fingers | Start NMOS / PMOS (um) |
| --- | --- | --- | --- | --- |
| address_msb | 0.300 | 0.500 | 1 / 1 | 0.300 / 0.500 |
| address_lsb | 0.840 | 1.390 | 2 / 2 | 0.630 / 1.050 |
| msb | 0.270 | 0.905 | 1 / 1 | 0.335 / 1.120 |
| row | 0.440 | 0.245 | 1 / 1 | 0.495 / 0.275 |
| select | 0.700 | 1.160 | 2 / 2 | 0.600 / 1.000 |
| write_gate | 1.650 | 1.380 | 3 / 2 | 1.860 / 1.560 |
| read_gate | 1.050 | 0.875 | 2 / 1 | 1.320 / 1.100 |
| write_driver0 | 2.700 | 5.820 | 5 / 6 | 3.390 / 5.640 |
| read_driver0 | 2.875 | 2.895 | 5 / 3 | 2.400 / 4.000 |

## Corners

The full stimulus (27 decode steps, 16 function slots) at every corner on the pick.

| Corner | Delay (ns) | Worst transition and line | Enable (ns) | Function glitch (mV) | Where | Wrong lines | Energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 1.252 | 0000 to 1111, RWL15 | 0.463 | 51.3 | RWL7 while WE pulses for address 0111 | 0 | 71.9 |
| tt_hot | 0.931 | 0000 to 1111, RWL15 | 0.352 | 54.3 | RWL7 while WE pulses for address 0111 | 0 | 74.0 |
| ss_cold | 1.950 | 0000 to 1111, RWL15 | 0.697 | 45.2 | RWL7 while WE pulses for address 0111 | 0 | 69.9 |
| ss_hot | 1.318 | 0000 to 1111, RWL15 | 0.500 | 53.6 | RWL0 while WE pulses for address 0000 | 0 | 70.5 |
| ff_cold | 0.847 | 0000 to 1111, RWL15 | 0.322 | 46.8 | RWL0 while WE pulses for address 0000 | 0 | 73.9 |
| ff_hot | 0.670 | 0000 to 1111, RWL15 | 0.262 | 61.0 | RWL0 while WE pulses for address 0000 | 0 | 83.8 |
| sf_cold | 1.323 | 0000 to 1111, RWL15 | 0.472 | 62.6 | RWL7 while WE pulses for address 0111 | 0 | 71.6 |
| sf_hot | 0.941 | 0000 to 1111, RWL15 | 0.353 | 60.2 | RWL7 while WE pulses for address 0111 | 0 | 75.2 |
| fs_cold | 1.230 | 0000 to 1111, RWL15 | 0.468 | 40.4 | RWL7 while WE pulses for address 0111 | 0 | 72.1 |
| fs_hot | 0.935 | 0000 to 1111, RWL15 | 0.361 | 48.1 | RWL7 while WE pulses for address 0111 | 0 | 73.8 |

Worst delay 1.950 ns at ss_cold (0000 to 1111, RWL15); logical effort predicts 1.975 ns at ss_cold for the start. Worst function glitch 62.6 mV at sf_cold.

## Stretch row

For the stated input load the logical-effort minimum of the path is 1.975 ns at ss_cold, of which the parasitic delay of its 6 stages is 1.426 ns.

| Attempt | What changed | Predicted (ns) | Simulated at ss_cold (ns) | Gate area (um2) |
| --- | --- | --- | --- | --- |
| input load x4 | address complement inverter of 4 unit inverters | 1.862 | 1.585 | 104.8 |
| 8 stages | 3 inverters in each driver | 2.352 | 2.211 | 79.6 |
| skewed gates | each stage's device for the rising word line 1.5 times wider, the other 1.5 times narrower; logical effort does not model the skew | 1.975 | 1.627 | 70.8 |
| both | the larger input load and the skew together | 1.862 | 1.395 | 111.3 |
