import pathlib

import klayout.db as db

from brelay import tech
from brelay.draw import Drawing, grow, to_dbu
from brelay.primitives import cascode_mirror, diff_pair
from brelay.primitives.guard_ring import draw_ring
from brelay.primitives.mosfet import Params, draw_device, mosfet, ring_box

import gds_files
from gds_files import write_garbled

NMOS = Params("nfet_01v8_lvt", 1.0, 0.5, 2)
PMOS = Params("pfet_01v8_lvt", 1.0, 0.5, 2)
TALL = Params("nfet_01v8_lvt", 2.0, 0.5, 2)
NATIVE = diff_pair.Params(2.0, 0.5, 2, "nfet_03v3_nvt")
NATIVE_WIDE = diff_pair.Params(8.6, 0.505, 30, "nfet_03v3_nvt")
MIRROR_PLAIN = cascode_mirror.Params("nfet_01v8_lvt", 1.08, 0.38, (16, 1, 2), 1.12, 0.48, 4, plain=(1, 2, 3))
MIRROR_MIXED = cascode_mirror.Params("pfet_01v8_lvt", 2.0, 0.5, (2, 4), 2.0, 0.5, 2, plain=(1,))

NEAR_LIMIT = {
    "under": round(tech.RING_CONTACT_GAP_MAX - tech.GRID, 3),
    "at": tech.RING_CONTACT_GAP_MAX,
    "over": round(tech.RING_CONTACT_GAP_MAX + tech.GRID, 3),
}

# inner sizes for the ring primitive, stepped off the contact pitch
RING_SIZES = [round(1.0 + 0.235 * i, 3) for i in range(47)]


def _ring_of(cell, layout):
    """Box of the ring's tap in cell, in um."""
    box = db.Region(cell.shapes(layout.layer(*tech.TAP))).bbox()
    return tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))


def _cut_sizes(rules):
    return {tech.LICON: (rules.licon, rules.licon_space), tech.MCON: (rules.mcon, rules.mcon_space)}


def _side(tap, side, rules=tech.LV):
    """The straight part of one side of a ring whose tap spans the box tap, corners left out."""
    x0, y0, x1, y1 = tap
    width = rules.tap_width
    return {
        "right": (x1 - width, y0 + width, x1, y1 - width),
        "top": (x0 + width, y1 - width, x1 - width, y1),
    }[side]


def _cut(layout, cell, layer, box):
    index = layout.layer(*layer)
    region = db.Region(cell.shapes(index)) - db.Region(db.Box(*(to_dbu(value) for value in box)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def _drop_cuts(layout, cell, layer, box, keep=0):
    """Delete the cuts inside box, keeping the first `keep` of them."""
    index = layout.layer(*layer)
    area = db.Box(*(to_dbu(value) for value in box))
    inside = [shape for shape in cell.shapes(index).each() if area.contains(shape.bbox().center())]
    for shape in sorted(inside, key=lambda shape: (shape.bbox().left, shape.bbox().bottom))[keep:]:
        cell.shapes(index).erase(shape)


def _redraw_cuts(layout, cell, layer, side, gaps, rules=tech.LV):
    """Redraw one side's cuts of layer: the given gaps between the first cuts, then the usual space to the corner."""
    box = _side(_ring_of(cell, layout), side, rules)
    _drop_cuts(layout, cell, layer, box)
    size, space = _cut_sizes(rules)[layer]
    x0, y0, x1, y1 = box
    vertical = side in ("left", "right")
    start, stop = (y0, y1) if vertical else (x0, x1)
    middle = (x0 + x1) / 2 if vertical else (y0 + y1) / 2

    lows = [start + space]
    for gap in gaps:
        lows.append(lows[-1] + size + gap)
    assert lows[-1] + size <= stop, f"the {side} side is too short for gaps {gaps}"
    while lows[-1] + 2 * size + space <= stop:
        lows.append(lows[-1] + size + space)

    shapes = cell.shapes(layout.layer(*layer))
    across = (to_dbu(middle - size / 2), to_dbu(middle + size / 2))
    for low in lows:
        along = (to_dbu(low), to_dbu(low + size))
        if vertical:
            shapes.insert(db.Box(across[0], along[0], across[1], along[1]))
        else:
            shapes.insert(db.Box(along[0], across[0], along[1], across[1]))


def _remove_ring(layout, cell):
    """Erase the cell's ring: its tap, and the li, met1, licon and mcon over the tap's band."""
    band = db.Region(cell.shapes(layout.layer(*tech.TAP))).merged()
    for layer in (tech.TAP, tech.LI, tech.MET1, tech.LICON, tech.MCON):
        index = layout.layer(*layer)
        drawn = db.Region(cell.shapes(index))
        kept = drawn.not_inside(band) if layer in (tech.LICON, tech.MCON) else drawn - band
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def good(layout, model="nfet_01v8_lvt"):
    cell, _ = mosfet(layout, "good", Params(model, 1.0, 0.5 if model != "nfet_03v3_nvt" else 0.6, 2))
    return cell


def gap(layout):
    """The tap cut across by one grid step on the left side."""
    cell, _ = mosfet(layout, "gap", NMOS)
    x0, y0, x1, y1 = _ring_of(cell, layout)
    middle = round((y0 + y1) / 2, 3)
    _cut(layout, cell, tech.TAP, (x0 - 0.1, middle, x0 + tech.LV.tap_width + 0.1, middle + tech.GRID))
    return cell


def side_without_contacts(layout, side="right", keep=0):
    cell, _ = mosfet(layout, f"no_contacts_{side}", NMOS)
    box = _side(_ring_of(cell, layout), side)
    _drop_cuts(layout, cell, tech.LICON, box, keep)
    _drop_cuts(layout, cell, tech.MCON, box, keep)
    return cell


def top_side_without_mcon(layout):
    cell, _ = mosfet(layout, "no_mcon_top", NMOS)
    _drop_cuts(layout, cell, tech.MCON, _side(_ring_of(cell, layout), "top"))
    return cell


def one_gap(layout, layer, side, gap):
    """A ring whose longest gap in one layer's cuts is gap, on one side."""
    cell, _ = mosfet(layout, "one_gap", NMOS)
    _redraw_cuts(layout, cell, layer, side, (gap,))
    return cell


def _near_limit(layer, side, where):
    return lambda layout: one_gap(layout, layer, side, NEAR_LIMIT[where])


def two_gaps(layout, gaps):
    """Two too-long licon gaps on the right side, in the given order from the bottom."""
    cell, _ = mosfet(layout, "two_gaps", TALL)
    _redraw_cuts(layout, cell, tech.LICON, "right", gaps)
    return cell


def two_sides(layout, order):
    """Too-long licon gaps on the right side (1.2 um) and the top side (1.3 um), redrawn in the given order."""
    cell, _ = mosfet(layout, "two_sides", NMOS)
    gaps = {"right": (1.2,), "top": (1.3,)}
    for side in order:
        _redraw_cuts(layout, cell, tech.LICON, side, gaps[side])
    return cell


def ring_sweep(layout, kind, thick=False):
    """One cell per inner size pair, each a dot of a device inside a ring from the primitive."""
    top = Drawing(layout, "sweep")
    for i, (width, height) in enumerate(zip(RING_SIZES, reversed(RING_SIZES))):
        drawing = Drawing(layout, f"ring_{width:.3f}_{height:.3f}")
        x, y = width / 2, height / 2
        drawing.box(tech.DIFF, x - 0.075, y - 0.2, x + 0.075, y + 0.2)
        drawing.box(tech.POLY, x - 0.2, y - 0.075, x + 0.2, y + 0.075)
        if kind == "n":
            drawing.box(tech.PSDM, x - 0.325, y - 0.325, x + 0.325, y + 0.325)
        draw_ring(drawing, kind, (0.0, 0.0, width, height), "B", thick)
        top.place(drawing.cell, 15.0 * i, 0.0)
    return top.cell


def native_pair(layout, params=NATIVE, ring=True):
    cell, _ = diff_pair.diff_pair(layout, "native_pair", params)
    if not ring:
        _remove_ring(layout, cell)
    return cell


def native_side_without_contacts(layout, side="right"):
    cell = native_pair(layout)
    box = _side(_ring_of(cell, layout), side, tech.MV)
    _drop_cuts(layout, cell, tech.LICON, box)
    _drop_cuts(layout, cell, tech.MCON, box)
    return cell


def native_one_gap(layout, layer, side, gap):
    """The native pair's thick ring with its longest gap in one layer's cuts set to gap, on one side."""
    cell = native_pair(layout)
    _redraw_cuts(layout, cell, layer, side, (gap,), tech.MV)
    return cell


def mirror(layout, params, ring=True):
    cell, _ = cascode_mirror.cascode_mirror(layout, "mirror", params)
    if not ring:
        _remove_ring(layout, cell)
    return cell


def bare(layout, name, params=NMOS):
    drawing = Drawing(layout, name)
    draw_device(drawing, params)
    return drawing


def island(layout, inner_ring):
    """A child device cell inside a ring drawn by the enclosing cell."""
    if inner_ring:
        child, _ = mosfet(layout, "device", NMOS)
    else:
        child = bare(layout, "device").cell
    return _ringed(layout, child)


def native_island(layout):
    """The native pair, its own ring erased, inside a thick ring drawn by the enclosing cell."""
    return _ringed(layout, native_pair(layout, ring=False), thick=True)


def _ringed(layout, child, thick=False):
    top = Drawing(layout, "island")
    top.place(child, 2.0, 2.0)
    box = grow(top.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.TAP, tech.NSDM, tech.PSDM, tech.LVTN), 0.5)
    draw_ring(top, "p", tuple(round(value, 3) for value in box), "VSS", thick)
    return top.cell


def wrong_type(layout):
    """An n tap ring in an n-well around an NMOS device."""
    drawing = bare(layout, "wrong_type")
    draw_ring(drawing, "n", ring_box(drawing), "B")
    return drawing.cell


def two_findings(layout, order):
    """An unringed NMOS and a PMOS in a p tap ring, created in the given order."""
    makers = {
        "unringed": lambda: bare(layout, "unringed").cell,
        "wrong_ring": lambda: _pmos_in_p_ring(layout),
    }
    children = [makers[name]() for name in order]
    top = Drawing(layout, "pair")
    for i, child in enumerate(children):
        top.place(child, 12.0 * i, 0.0)
    return top.cell


def _pmos_in_p_ring(layout):
    drawing = bare(layout, "wrong_ring", PMOS)
    draw_ring(drawing, "p", ring_box(drawing), "B")
    return drawing.cell


def double_ring(layout, inner_first, outer_contacted=False):
    """Two rings in the device's cell: the inner one lacks contacts on its right side, the outer one on its top."""
    drawing = bare(layout, "double")
    inner = ring_box(drawing)
    outer = grow(inner, 1.5)
    for box in ((inner, outer) if inner_first else (outer, inner)):
        draw_ring(drawing, "p", tuple(round(value, 3) for value in box), "B")
    for layer in (tech.LICON, tech.MCON):
        _drop_cuts(layout, drawing.cell, layer, _side(grow(inner, tech.LV.tap_width), "right"))
        if not outer_contacted:
            _drop_cuts(layout, drawing.cell, layer, _side(grow(outer, tech.LV.tap_width), "top"))
    return drawing.cell


def ring_only(layout):
    drawing = Drawing(layout, "ring_only")
    draw_ring(drawing, "p", (0.0, 0.0, 3.0, 3.0), "B")
    return drawing.cell


def split_gate(layout):
    """Poly in the top cell over diffusion drawn in a ringed child."""
    child, _ = mosfet(layout, "child", NMOS)
    top = Drawing(layout, "split")
    top.place(child)
    top.box(tech.POLY, 0.9, 0.1, 0.97, 0.9)
    return top.cell


def two_tops(layout):
    mosfet(layout, "first", NMOS)
    mosfet(layout, "second", NMOS)


CASES = {
    "good_n": lambda layout: good(layout),
    "good_p": lambda layout: good(layout, "pfet_01v8_lvt"),
    "good_native": lambda layout: good(layout, "nfet_03v3_nvt"),
    "gap": gap,
    "no_contacts_right": side_without_contacts,
    "one_contact_right": lambda layout: side_without_contacts(layout, keep=1),
    **{f"{name}_{side}_{where}": _near_limit(layer, side, where)
       for name, layer in (("licon", tech.LICON), ("mcon", tech.MCON))
       for side in ("right", "top")
       for where in NEAR_LIMIT},
    "two_gaps_long_first": lambda layout: two_gaps(layout, (1.4, 1.1)),
    "two_gaps_long_last": lambda layout: two_gaps(layout, (1.1, 1.4)),
    "two_sides_right_first": lambda layout: two_sides(layout, ("right", "top")),
    "two_sides_top_first": lambda layout: two_sides(layout, ("top", "right")),
    "no_mcon_top": top_side_without_mcon,
    "good_native_pair": native_pair,
    "good_native_pair_wide": lambda layout: native_pair(layout, NATIVE_WIDE),
    "good_mirror_plain": lambda layout: mirror(layout, MIRROR_PLAIN),
    "good_mirror_mixed": lambda layout: mirror(layout, MIRROR_MIXED),
    "native_pair_ring_removed": lambda layout: native_pair(layout, ring=False),
    "native_island": native_island,
    "mirror_plain_ring_removed": lambda layout: mirror(layout, MIRROR_PLAIN, ring=False),
    "native_no_contacts_right": native_side_without_contacts,
    **{f"native_licon_right_{where}": lambda layout, where=where: native_one_gap(layout, tech.LICON, "right",
                                                                                 NEAR_LIMIT[where])
       for where in ("at", "over")},
    "island_inner_removed": lambda layout: island(layout, inner_ring=False),
    "island_inner_kept": lambda layout: island(layout, inner_ring=True),
    "wrong_type": wrong_type,
    "two_findings_ab": lambda layout: two_findings(layout, ("unringed", "wrong_ring")),
    "two_findings_ba": lambda layout: two_findings(layout, ("wrong_ring", "unringed")),
    "double_inner_first": lambda layout: double_ring(layout, inner_first=True),
    "double_outer_first": lambda layout: double_ring(layout, inner_first=False),
    "double_outer_contacted": lambda layout: double_ring(layout, inner_first=True, outer_contacted=True),
    "ring_only": ring_only,
    "split_gate": split_gate,
    "ring_sweep_p": lambda layout: ring_sweep(layout, "p"),
    "ring_sweep_n": lambda layout: ring_sweep(layout, "n"),
    "ring_sweep_p_thick": lambda layout: ring_sweep(layout, "p", thick=True),
    "two_tops": two_tops,
}


def write(name, folder):
    return gds_files.write(CASES, name, folder)


def write_truncated(folder):
    whole = write("good_n", folder).read_bytes()
    path = pathlib.Path(folder) / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


if __name__ == "__main__":
    gds_files.main(CASES, write_garbled, write_truncated)
