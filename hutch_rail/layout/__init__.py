# ----------------------------------------------------------------------------
# layout : Magic Tcl that draws a block from its floorplan
# ----------------------------------------------------------------------------

import importlib
import pkgutil
from pathlib import Path

from .. import target as targets
from . import floorplans
from .buses import channel, drop, m2_pad, plate, stack, straps, tie, via2_bands
from .canvas import Canvas, grown, nm, sizes, snap
from .capacitors import mim
from .fets import Row, fet_array, fet_row, split, tap_column
from .ladders import diode_ladder
from .resistors import bank_drops, gap_pad, head_pad, jumper, resistor_bank, resistor_segment, snake
from .rings import guard_ring, isolation, tap_ring, well


def known():
    return sorted(module.name for module in pkgutil.iter_modules(floorplans.__path__))


def floorplan(block):
    """The floorplan module of a block, from hutch_rail/layout/floorplans."""
    name = f"{floorplans.__name__}.{block}"
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
    raise targets.TargetError(f"block {block} has no floorplan hutch_rail/layout/floorplans/{block}.py "
                              f"(drawn blocks: {', '.join(known()) or 'none'})")


def draw(target):
    return floorplan(target.name).draw(target)


def write(target_path, tcl_path, gds_path):
    target = targets.load(target_path)
    try:
        plan = floorplan(target.name)
    except targets.TargetError as error:
        raise targets.TargetError(f"{target_path}: {error}") from None
    tcl_path, gds_path = Path(tcl_path).resolve(), Path(gds_path).resolve()
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    canvas = plan.draw(target)
    tcl_path.write_text(canvas.tcl(target.name, gds_path))
    return tcl_path
