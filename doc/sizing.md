# Bitcell sizing

The 8T cell is sized for the 0.8 V corners of `signoff/sram8t.limits.toml`. Hold is easy, because
the read port keeps the storage nodes off the read bit line, so the write margin sets the sizes. We
made one change to the all-minimum starting point: the write access devices T1 and T2 went from
0.13 um to 0.16 um long. No width changed, so the cell keeps its height.

| Device | Role | W (um) | L (um) |
| --- | --- | --- | --- |
| T1, T2 | write access | 0.30 | 0.16 |
| T3, T5 | pull-up | 0.15 | 0.13 |
| T4, T6 | pull-down | 0.30 | 0.13 |
| T7, T8 | read stack | 0.30 | 0.13 |

## Writability at the worst corner

Writing a 0 into a cell that holds Q = 1 is a fight between T1, which pulls Q towards WBL, and T3,
which holds Q at VDD. The worst case is sf at -40 C, where the NMOS pass device is slow and the PMOS
pull-up is fast. The bound we used is the usual one. With WBL at a voltage Vw, T1 must sink the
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
and the cell flips while Q is still near 0.70 V. We therefore used the bound to choose which device to change and in which direction,
and took the figure from the simulation. We asked for 150 mV at every corner on the schematic, which
leaves 30 mV above the 120 mV row for extraction. The length of 0.15 um only just reaches it, so we
chose 0.16 um (PR = 0.70, bound 42 mV, 172 mV simulated). A wider T1 of 0.40/0.13 um would give about
the same current (20 uA) but adds 0.1 um to the cell height. A longer pull-up also helps (T3/T5 at
0.15/0.20 um gives 162 mV), but it is weaker per nanometre than a longer T1.

## Schematic figures

All ten corners, run with
`signoff sim signoff/sram8t.toml hold write --schematic -j 4 --out build/signoff/sizing`.
The rows hold at least 120 mV.

| Corner | Hold SNM (mV) | Write margin (mV) |
| --- | --- | --- |
| tt_cold | 358.2 | 230.8 |
| tt_hot | 323.6 | 290.2 |
| ss_cold | 357.5 | 219.7 |
| ss_hot | 336.9 | 278.1 |
| ff_cold | 347.6 | 241.8 |
| ff_hot | 303.7 | 300.1 |
| sf_cold | 345.1 | 172.5 |
| sf_hot | 318.5 | 231.9 |
| fs_cold | 331.4 | 290.1 |
| fs_hot | 308.4 | 348.5 |

The same run draws the 40 mismatch samples (seeds 1 to 40) at ss_cold and ss_hot for the
sigma/mean rows, whose limit is 0.25. `signoff sim signoff/sram8t.toml hold write --schematic
--corner ss_hot --samples 40 -j 4 --out build/signoff/sizing_ss_hot` repeats the ss_hot half and
gives the same figures.

| Figure at 0.8 V | Corner | Mean | Sigma | Sigma/mean | Worst sample |
| --- | --- | --- | --- | --- | --- |
| hold SNM (mV) | ss_cold | 348 | 8.4 | 0.024 | 329.1 |
| hold SNM (mV) | ss_hot | 327 | 6.9 | 0.021 | 310.2 |
| write margin (mV) | ss_cold | 206 | 17.4 | 0.084 | 173.6 |
| write margin (mV) | ss_hot | 267 | 15.8 | 0.059 | 235.2 |

At 0.65 V (stretch rows) the write margin's sigma/mean is 0.121 at ss_cold and 0.080 at ss_hot,
with a worst sample of 115.6 mV at ss_cold. Hold SNM stays above 240 mV there.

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
with T1/T2 at 0.15/1.0 um at sf and 125 C the cell flips only at WBL = -69 mV, and if the sweep is
stopped at 0 V, Q is still at 0.696 V and the figure is -296 mV.

## Planted fault

`tests/faults/write_access_shrunk.patch` sets T1/T2 to 0.15/1.0 um. On the schematic it gives
202 mV at ss_cold and 101 mV at ss_hot, so `spec:write_margin` fails at ss, and the sf and ff
corners at 125 C print negative margins (run in a patched copy with
`signoff sim signoff/sram8t.toml write --schematic --samples 0 -j 4`). At 0.15/0.13 um the cell
still writes with 165 mV at ss_cold, which is why the patch lengthens the devices as well.
