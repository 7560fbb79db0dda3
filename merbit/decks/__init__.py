"""Merbit's own schematic decks, rendered from the jinja2 templates beside this file."""

import importlib.util
import os
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from merbit.design import load_sizes

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# switched resistors of the butterfly drive
SHORT = "1e-3"
OPEN = "1e14"

BUTTERFLY_POINTS = 400
WRITE_STEP = 0.001
WRITE_LOW = -0.3

# read column: the read cell plus 17 others, as a core bit line of the arrays carries 18 cells
COLUMN_CELLS = 18
# RBL load per cell in fF that the layout adds. The rbl_cap bench (tests/cases/rbl_cap.sp) at ss_cold
# gives 23.473 fF on RBL15 of the extracted sram8t_array_16x16 and 6.8075 fF on its schematic. Both
# runs carry the precharge device and the read buffer, so the difference is the wire of the 18 cells
# and the change from the model's own drain diffusions to the drawn ones. The row rbl_load_taken of
# signoff/sram8t.toml holds the extracted figure.
RBL_EXTRACTED_FF = 23.473
RBL_WIRE_FF = 0.926
READ_EDGE_NS = 0.05
READ_RISE_AT_NS = 0.2
READ_STEP_NS = 0.005
READ_STOP_NS = 5.0

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


@dataclass(frozen=True)
class Job:
    """One ngspice run: a rendered deck, the cell it includes, and the raw files it must write."""
    deck: str
    where: str
    seed: int | None
    text: str
    cell: str
    outputs: tuple
    meta: dict = field(default_factory=dict, compare=False, hash=False)
    group: str = ""
    cell_file: str = "sram8t_cell.spice"

    @property
    def folder_name(self):
        name = f"{self.deck}_{self.where}_{'nominal' if self.seed is None else f'seed{self.seed}'}"
        return f"{self.group}/{name}" if self.group else name

    def describe(self):
        sample = "nominal" if self.seed is None else f"seed {self.seed}"
        text = f"deck {self.deck}, corner {self.where}, {sample}"
        return f"{self.group}, {text}" if self.group else text


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerMOSlv.lib").is_file():
        raise RuntimeError(f"{folder}: no cornerMOSlv.lib of the kit")
    return folder


def make_cells():
    spec = importlib.util.spec_from_file_location("make_cells", ROOT / "cells" / "make_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cell_netlist(design):
    """The schematic of sram8t_cell typed from a sizes file, exactly as cells/make_cells.py types it."""
    return make_cells().cell_netlist(load_sizes(design), str(design))


def netlist_of(devices, source="sizes of a candidate"):
    """The same schematic for sizes held in memory, as a Device dict of merbit.design."""
    return make_cells().cell_netlist(devices, source)


def common(corner, seed=None):
    """Template values every deck needs: models, process, temperature, supply and seed."""
    return dict(models=kit_models(), process=corner.process, temp=f"{corner.temp:g}",
                vdd=f"{corner.vdd:g}", seed=seed)


def render(template, **values):
    return _environment.get_template(template).render(**values)


def stability_job(cell, corner, where, seed=None):
    text = _environment.get_template("stability.sp.j2").render(
        where=where, short=SHORT, open=OPEN, butterfly_step=f"{corner.vdd / BUTTERFLY_POINTS:.6g}",
        write_step=f"{WRITE_STEP:g}", low=f"{WRITE_LOW:g}", **common(corner, seed))
    return Job("stability", where, seed, text, cell,
               ("butterfly_q.raw", "butterfly_qb.raw", "disturb_q.raw", "disturb_qb.raw", "write0.raw", "write1.raw"),
               {"vdd": corner.vdd})


def read_job(cell, corner, where, seed=None, wire_ff=RBL_WIRE_FF, cells=COLUMN_CELLS, stop_ns=READ_STOP_NS):
    text = _environment.get_template("read.sp.j2").render(
        where=where, cells=cells, wire_ff=wire_ff, edge=f"{READ_EDGE_NS:g}", rise_at=f"{READ_RISE_AT_NS:g}",
        step=f"{READ_STEP_NS:g}", stop=f"{stop_ns:g}", **common(corner, seed))
    return Job("read", where, seed, text, cell, ("read.raw",), {"vdd": corner.vdd})
