# Bitcell layout

`layout/bitcell.py` draws `sram8t_cell` from `design/sram8t.toml` with klayout.db, so a new sizing
gives a new layout without hand edits. The same run places four cells as the mirrored tile
`sram8t_array_2x2`, which `signoff` checks with DRC and LVS to prove that the cell tiles. Both
land in `build/gds/` (`make layouts`). The file also draws the three dummy cells and the strap cell
from which `layout/array.py` builds the 8x8 and 16x16 arrays (`doc/arrays.md`).

## Floor plan

The cell is built in horizontal strips with vertical poly, like a standard cell. From the bottom:

| Strip | Contents |
| --- | --- |
| VSS rail | Metal1 along the bottom edge |
| word-line contacts | poly pads of T1, T2 and T8 with their Metal1 jogs to the via stacks, the ptap under the VSS strap |
| NMOS | write chain WBL, T1, Q, T4, VSS, T6, QB, T2, WBLB and, 0.21 um to its right, the read stack RBL, T8, T7, VSS |
| cross-coupling | Q on Metal1 to the T5/T6 gate, QB on Metal1 to the T3/T4 gate, and Q on poly to the T7 gate |
| PMOS | T3 and T5 in a dog-bone Activ (narrow channel, 0.30 um pads at the contacts), in the NWell under pSD |
| VDD rail | Metal1 along the top edge, with the ntap under it at the right |

The gates of T4/T3 and T6/T5 run straight through both strips. Their contacts sit between the
strips, and the distance from the Q and QB contact columns to these gates is widened to 0.39 um so
that the Metal1 pad on each gate keeps 0.18 um from the column that passes it. This costs 0.21 um
of width, and it is the main reason the cell is wider than a compact 6T layout.

With the sizes of `design/sram8t.toml` (T1/T2 0.30/0.14 um, the rest as in `doc/sizing.md`) the
cell is 4.23 um by 2.48 um, 10.49 um2 (`make layouts` at commit a59b886, where T3/T5 went from
0.185 to 0.155 um within the same box).

## Ports and layers

| Port | Layer | Where |
| --- | --- | --- |
| WWL | Metal3 | horizontal line at y = 0.46 um, 0.30 um wide |
| RWL | Metal3 | horizontal line at y = 0.97 um, 0.30 um wide |
| WBL, WBLB, RBL | Metal2 | vertical lines over the bit-line contacts, 0.20 um wide |
| Q, QB | Metal1 | the vertical straps joining the NMOS and PMOS drains |
| VDD, VSS | Metal1 | top and bottom rails, 0.16 um |

WWL reaches the poly of T1 and T2 through a Metal1 jog and a Via1/Via2 stack placed clear of the
bit lines. RWL takes the same path to T8, with a Metal2 riser up to its own Metal3 track. Every port
is labelled on its metal in the top cell (text on datatype 25 and a pin shape on datatype 2). The
2x2 tile labels its own ports (WWL0, RBL1 and so on) in the same way.

## Tiling

Rows and columns are mirrored so that neighbours share rails, wells and bit-line tracks. No contact
or Activ shape is shared at an edge. Every Activ keeps 0.105 um (half of Act.b) from the pitch, the
rails, NWell and pSD end exactly at the pitch and abut their mirror images, and the ntap keeps the
0.24 um NWell enclosure of NW.e inside the cell. The cell alone is therefore legal, and its bounding
box equals its `prBoundary`, so the area that `signoff` reports is the pitch area
(`tests/test_layout.py` compares the two).

In the 2x2 tile the VDD rails of the two rows merge at the shared edge, while the VSS rails lie on
the outer edges. A short Metal1 strap left of the tile joins them, because the substrate alone would
leave two VSS nets in the extraction. The strap belongs to the tile, not to the cell.

## Well and substrate ties

The cell carries its own ntap on VDD and ptap on VSS, because the kit's deck checks the cell alone and
LU.a and LU.b need a tie within 20 um of every P+ and N+ Activ. Magic then puts the NMOS bulks on VSS
and the NWell on VDD, as the schematic has them.

The ptap sits under the VSS strap of the T4/T6 sources, so today the ptap and the sources share one
Metal1 strap. The footer variant of the read-path study needs the sources of T4, T6 and T7 on a
ground of their own, switched by the footer, while the ptap stays on the real VSS. If both stayed on
one net, the substrate would join the switched ground to VSS through every other cell's ptap and the
strap rows, and the footer would do nothing. The footer variant will therefore give the ptap its
own strap to the VSS rail and move the source straps of T4, T6 and T7 to a second ground line. This
variant is not drawn yet and stands in `signoff/pending`.

## Sign-off

`signoff run signoff/sram8t.toml` checks both cells with the kit's KLayout DRC deck (main and extra
rules) and with LVS by Magic and Netgen, extracts them with wiring capacitance, and runs the hold
and write benches on the extracted cell. The figures of the last whole run are in
`doc/run_report.md`. The generator was also run with T1/T2 at 0.15/1.0 um (the write-access fault)
and with every device changed at once (T1/T2 0.20/0.13, T3/T5 0.45/0.20, T4/T6 0.55/0.15 and T7/T8
0.15/0.30 um), and `signoff run --only drc,lvs` passed on both.
