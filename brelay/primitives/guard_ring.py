from .. import tech
from ..draw import Drawing, cuts, grow, snap
from ..netlist import Subckt

KINDS = ("p", "n")


def check(kind, inner):
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r}: allowed are 'p' (substrate tap) and 'n' (n-well tap)")
    x0, y0, x1, y1 = inner
    for name, value in zip(("x0", "y0", "x1", "y1"), inner):
        if not tech.on_grid(value):
            raise ValueError(f"inner {name} = {value:g} um: must lie on the {tech.GRID:g} um grid")
    for name, size in (("width", round(x1 - x0, 6)), ("height", round(y1 - y0, 6))):
        tech.check_range(f"inner {name}", size, 1.0, 500.0)


def draw_ring(drawing, kind, inner, net, thick=False):
    """Tap ring around inner, contacted on li and met1 along all four sides. Returns the outer box."""
    check(kind, inner)
    rules = tech.MV if thick else tech.LV
    width = rules.tap_width
    x0, y0, x1, y1 = inner
    outer = grow(inner, width)
    sides = (
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    )
    for layer in (tech.TAP, tech.LI, tech.MET1):
        for side in sides:
            drawing.box(layer, *side)

    # CONTACTS
    half = rules.licon / 2
    for layer, size, space in ((tech.LICON, rules.licon, rules.licon_space), (tech.MCON, rules.mcon, rules.mcon_space)):
        # rows stop short of the corners, where the other side's cuts sit
        for y in (snap(y0 - width / 2), snap(y1 + width / 2)):
            for x in cuts(x0 + space, x1 - space, size, space):
                drawing.box(layer, x - half, y - half, x + half, y + half)
        for x in (snap(x0 - width / 2), snap(x1 + width / 2)):
            for y in cuts(y0 + space, y1 - space, size, space):
                drawing.box(layer, x - half, y - half, x + half, y + half)

    # IMPLANT AND WELL
    implant = tech.PSDM if kind == "p" else tech.NSDM
    inside, outside = grow(inner, -rules.implant_enclosure), grow(outer, rules.implant_enclosure)
    for box in ((outside[0], outside[1], outside[2], inside[1]),
                (outside[0], inside[3], outside[2], outside[3]),
                (outside[0], inside[1], inside[0], inside[3]),
                (inside[2], inside[1], outside[2], inside[3])):
        drawing.box(implant, *box)
    if kind == "n":
        drawing.box(tech.NWELL, *grow(outer, rules.nwell_enclosure))

    drawing.label(tech.MET1, net, (x0 + x1) / 2, outer[1] + width / 2)
    return outer


def guard_ring(layout, name, kind, inner, net="B", thick=False):
    """A ring on its own, for a device that the caller draws inside it."""
    drawing = Drawing(layout, name)
    draw_ring(drawing, kind, inner, net, thick)
    return drawing.cell, Subckt(name, [net])
