# kpex

klayout-pex (`kpex`) is a second parasitic extraction, independent of Magic, used to check the net capacitance in the netlists that `signoff extract` writes.

## Environment

klayout-pex needs Python 3.12, so it gets a venv of its own under `build/`. From the top of the repository:

```
/root/.pyenv/versions/3.12.1/bin/python -m venv build/kpex/venv
build/kpex/venv/bin/python -m pip install -q uv
build/kpex/venv/bin/python -m uv pip install --python build/kpex/venv/bin/python klayout-pex
```

This installed klayout-pex 0.11.1, with the KLayout Python module 0.30.14. Later releases are published on PyPI as `kpex`, not `klayout-pex`, and were not tried.

## Running

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
tools/kpex/run_kpex.sh build/gds/sram8t_array_2x2.gds sram8t_array_2x2 \
    cells/sram8t_array_2x2.spice build/kpex/array_2x2 cells/sram8t_cell.spice
python3 tools/kpex/net_caps.py build/kpex/array_2x2 RBL0 WWL0 RWL0
```

Files after the output folder hold subcircuits that the schematic instantiates, and are put ahead of it, since kpex reads only one schematic file. The run takes 8 to 10 s on the 2x2 tile with two cores. `net_caps.py` takes the output folder or the `*_k25d_pex_netlist.csv` in it, and prints each net with its total in fF.

For Magic's figures, run `signoff extract signoff/sram8t.toml sram8t_array_2x2` and then `python3 tools/kpex/net_caps.py --spice build/extracted/sram8t_array_2x2.spice RBL0 WWL0 RWL0`.

## What the figure is

The script runs the 2.5D analytical engine (`--2.5D --mode CC`), which needs no field solver. It keeps every coupling capacitance, with one node per net, and uses kpex's own ihp-sg13g2 technology (`--pdk ihp_sg13g2`, the nominal scenario), whose area and fringe coefficients agree with the kit's Magic extraction table while its sidewall fit does not (`doc/arrays.md`), with a sidewall halo of 8 µm. The total of a net is its capacitance to the substrate (the net `VSUBS` in the CSV) plus its coupling to every other net, each coupling counted on both of its nets; `net_caps.py --spice` sums Magic's netlist in the same way.

Connectivity comes from kpex's bundled copy of the IHP KLayout LVS deck, run by the `klayout` on PATH, and compared only with a dummy schematic; `--schematic` supplies device names and port order and is not checked against the layout, so signoff's LVS stays the check of connectivity.

## Hazards

- kpex warns that the `klayout` on PATH (0.30.8) is older than the 0.30.13 it recommends. The 2x2 tile extracts cleanly with it.
- The LVS step starts KLayout with 22 threads whatever `--threads` says. On a shared machine, start the script under `taskset -c 0,1`.
- The CSV rounds each capacitor to 0.001 fF, so a net total can be a few aF off. kpex's SPICE netlist in the same folder keeps full precision and can be read with `--spice`, but it ties the substrate to VSS, so the total of VSS is right only from the CSV.
