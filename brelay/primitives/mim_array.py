import re
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..draw import Drawing, cuts, grow, to_dbu
from ..netlist import Subckt
from ..sim import models

PORTS = ("TOP", "BOT")
MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIZE_MIN = 2.0
SIZE_MAX = 30.0
COUNT_MAX = 16

# PLAN (um)
CAP_SPACE = 1.2  # capm to capm, also the bottom plate spacing of capm.2b
VIA = 0.2
VIA_SPACE = 0.2
VIA_INSET = 0.2  # via3 to capm edge, where capm.4 asks 0.14
PLATE_MARGIN = 0.2  # met3 beyond capm
TIE_GAP = 0.2  # tie via3 to its dummy's capm
TIE_ENCLOSURE = 0.1  # met4 and met3 beyond a tie via3
TAB = TIE_GAP + VIA + TIE_ENCLOSURE
STRAP_SPACE = 0.4  # wide met4
STRAP = round(CAP_SPACE - 2 * STRAP_SPACE, 6)  # top plate out between two dummies

# CAPACITANCE
CORNERS = {"typ": "nom", "high": "high", "low": "low"}
SHIFTED = rf"\{{({models.NUMBER})\s*\+\s*corner_factor\s*\*\s*({models.NUMBER})\}}"
SPREAD = (rf"process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*A?GAUSS\(\s*{models.NUMBER}\s*,"
          rf"\s*{models.NUMBER}\s*,\s*{models.NUMBER}\s*\)")
EXPRESSION = re.compile(rf"{SHIFTED}\s*\+\s*{SPREAD}")


@dataclass(frozen=True)
class Params:
    w: float  # capm of one unit, along x
    l: float  # along y
    rows: int
    columns: int
    dummies: bool = False


def check(params):
    for name in ("w", "l"):
        value = getattr(params, name)
        tech.check_range(name, value, SIZE_MIN, SIZE_MAX)
        if not tech.on_grid(value):
            raise ValueError(f"{name} = {value:g} um: must lie on the {tech.GRID:g} um grid")
    for name in ("rows", "columns"):
        value = getattr(params, name)
        if not isinstance(value, int) or isinstance(value, bool):
            raise ValueError(f"{name} = {value!r}: must be a whole number from 1 to {COUNT_MAX}")
        tech.check_range(name, value, 1, COUNT_MAX, unit="")
    if not isinstance(params.dummies, bool):
        raise ValueError(f"dummies = {params.dummies!r}: must be True or False")


def dummy_places(params):
    """(row, column) of each dummy in the ring around the active block, from the bottom left."""
    rows, columns = params.rows, params.columns
    return [(row, column) for row in range(-1, rows + 1) for column in range(-1, columns + 1)
            if row in (-1, rows) or column in (-1, columns)]


# NETLIST
def netlist(name, params):
    check(params)
    subckt = Subckt(name, list(PORTS))
    for unit in range(params.rows * params.columns):
        subckt.device(f"C{unit + 1}", PORTS, MODEL, w=params.w, l=params.l)
    if params.dummies:
        for dummy in range(len(dummy_places(params))):
            subckt.device(f"CD{dummy + 1}", ("BOT", "BOT"), MODEL, w=params.w, l=params.l)
    return subckt


# CAPACITANCE
def kit_parameter(path, text, name):
    """Value of one capacitor parameter at its corner, with corner_factor 1 and Monte Carlo off."""
    found = re.findall(rf"^\.param\s+{name}\s*=(.*)$", text, re.M)
    if len(found) != 1:
        raise models.ModelError(f"{path}: {name} is set {len(found)} times, not once")
    value = found[0].strip()
    match = EXPRESSION.fullmatch(value)
    if match is None:
        raise models.ModelError(f"{path}: {name} = {value!r} is not of the form "
                                "{nominal+corner_factor*shift} + process_mc_factor*MC_PR_SWITCH*GAUSS(...)")
    return float(match[1]) + float(match[2])


def capacitance(params, corner):
    """Total capacitance of the active units in F, by the kit's ca (w + dw) (l + dw)."""
    check(params)
    if corner not in CORNERS:
        raise ValueError(f"corner = {corner!r}: allowed are {', '.join(CORNERS)}")
    path = models.combined() / "continuous" / f"parameters_cap_{CORNERS[corner]}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise models.ModelError(f"{path}: {error.strerror}, so no MiM capacitance") from None
    ca = kit_parameter(path, text, "sw_cap_mim_ca")  # F/um2
    if ca <= 0:
        raise models.ModelError(f"{path}: sw_cap_mim_ca = {ca:g} is not positive")
    dw = kit_parameter(path, text, "sw_cap_mim_dw") * 1e6  # m to um, as the kit's subcircuit does
    return ca * (params.w + dw) * (params.l + dw) * params.rows * params.columns


# LAYOUT
class Plan:
    def __init__(self, params):
        self.params = params
        self.pitch = (params.w + CAP_SPACE, params.l + CAP_SPACE)

    def capm(self, row, column):
        x0, y0 = column * self.pitch[0], row * self.pitch[1]
        return (x0, y0, round(x0 + self.params.w, 6), round(y0 + self.params.l, 6))

    def block(self, first, last):
        """Box from the capm of unit first to that of unit last, each as (row, column)."""
        return self.capm(*first)[:2] + self.capm(*last)[2:]


def unit_vias(params):
    """The via3 array of one unit whose capm has its lower left corner at the origin."""
    xs = cuts(VIA_INSET, params.w - VIA_INSET, VIA, VIA_SPACE)
    ys = cuts(VIA_INSET, params.l - VIA_INSET, VIA, VIA_SPACE)
    half = VIA / 2
    region = db.Region()
    for x in xs:
        for y in ys:
            region.insert(db.Box(to_dbu(x - half), to_dbu(y - half), to_dbu(x + half), to_dbu(y + half)))
    return region


def draw_unit(drawing, vias, box):
    drawing.box(tech.CAPM, *box)
    drawing.cell.shapes(drawing.layer(tech.VIA3)).insert(vias.moved(to_dbu(box[0]), to_dbu(box[1])))


def draw_tie(drawing, box, side):
    """Met4 tab from a dummy's plate out over the bottom plate, with a row of via3 down to it."""
    x0, y0, x1, y1 = box
    middle = TIE_GAP + VIA / 2
    if side in ("bottom", "top"):
        tab = (x0, y0 - TAB, x1, y0) if side == "bottom" else (x0, y1, x1, y1 + TAB)
        y = y0 - middle if side == "bottom" else y1 + middle
        centres = [(x, y) for x in cuts(x0 + TIE_ENCLOSURE, x1 - TIE_ENCLOSURE, VIA, VIA_SPACE)]
    else:
        tab = (x0 - TAB, y0, x0, y1) if side == "left" else (x1, y0, x1 + TAB, y1)
        x = x0 - middle if side == "left" else x1 + middle
        centres = [(x, y) for y in cuts(y0 + TIE_ENCLOSURE, y1 - TIE_ENCLOSURE, VIA, VIA_SPACE)]
    drawing.box(tech.MET4, *tab)
    half = VIA / 2
    for x, y in centres:
        drawing.box(tech.VIA3, x - half, y - half, x + half, y + half)


def mim_array(layout, name, params):
    check(params)
    drawing = Drawing(layout, name)
    plan = Plan(params)
    rows, columns = params.rows, params.columns
    vias = unit_vias(params)

    # ACTIVE UNITS
    for row in range(rows):
        for column in range(columns):
            draw_unit(drawing, vias, plan.capm(row, column))
    active = plan.block((0, 0), (rows - 1, columns - 1))
    drawing.box(tech.MET4, *active)

    # DUMMY RING
    if params.dummies:
        for row, column in dummy_places(params):
            box = plan.capm(row, column)
            draw_unit(drawing, vias, box)
            drawing.box(tech.MET4, *box)
            side = "bottom" if row == -1 else "top" if row == rows else "left" if column == -1 else "right"
            draw_tie(drawing, box, side)
        bottom_plate = grow(plan.block((-1, -1), (rows, columns)), TAB)

        # The top plate leaves through the gap between two bottom dummies. One column leaves no gap under
        # the block, so there the strap rises beside it and turns in.
        x = (columns // 2) * plan.pitch[0] - CAP_SPACE / 2
        drawing.box(tech.MET4, x - STRAP / 2, bottom_plate[1], x + STRAP / 2, active[1])
        if columns == 1:
            drawing.box(tech.MET4, x - STRAP / 2, active[1], active[0], active[1] + STRAP)
        top_label = (x, bottom_plate[1] + STRAP / 2)
    else:
        bottom_plate = grow(active, PLATE_MARGIN)
        top_label = ((active[0] + active[2]) / 2, active[1] + STRAP / 2)

    # BOTTOM PLATE AND LABELS
    drawing.box(tech.MET3, *bottom_plate)
    drawing.label(tech.MET4, "TOP", *top_label)
    drawing.label(tech.MET3, "BOT", bottom_plate[0] + PLATE_MARGIN / 2, bottom_plate[1] + PLATE_MARGIN / 2)
    return drawing.cell, netlist(name, params)
