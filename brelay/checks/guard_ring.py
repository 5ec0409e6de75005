import sys

import klayout.db as db

from .. import tech
from .gds import InputError, load, main as run_files

SIDES = ("bottom", "top", "left", "right")
PAIRS = ("licon to li", "mcon to met1")


class Scope:
    """Shapes of one device cell together with those of its ring-only subcells."""

    def __init__(self, layout, cell, device_cells):
        self.layout = layout
        self.cell = cell
        self.device_cells = device_cells

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        region = db.Region()
        if index is None:
            return region
        region += db.Region(self.cell.shapes(index))
        iterator = db.RecursiveShapeIterator(self.layout, self.cell, index)
        iterator.min_depth = 1
        region += _without_devices(iterator, self.device_cells)
        return region.merged()


def _without_devices(iterator, device_cells):
    shapes = db.Region()
    while not iterator.at_end():
        path = [element.inst().cell_index for element in iterator.path()]
        if not any(index in device_cells for index in path):
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                shapes.insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return shapes


def own_gates(layout, cell):
    poly, diff = layout.find_layer(*tech.POLY), layout.find_layer(*tech.DIFF)
    if poly is None or diff is None:
        return db.Region()
    return db.Region(cell.shapes(poly)) & db.Region(cell.shapes(diff))


def _hole_regions(polygon):
    for hole in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(hole))))


def _side_strips(polygon, hole):
    """Each side of the ring across its whole outer length, corner squares included."""
    outer, inner = polygon.bbox(), hole.bbox()
    boxes = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right": db.Box(inner.right, outer.bottom, outer.right, outer.top),
    }
    ring = db.Region(polygon)
    return {side: ring & db.Region(box) for side, box in boxes.items()}


def _contacts(scope):
    li, met1 = scope.region(tech.LI), scope.region(tech.MET1)
    return {
        "licon to li": scope.region(tech.LICON).inside(li),
        "mcon to met1": scope.region(tech.MCON).inside(li).inside(met1),
    }


def _longest_gap(start, stop, cuts, vertical):
    """Longest stretch from start to stop that no cut covers, in dbu."""
    spans = sorted((box.bottom, box.top) if vertical else (box.left, box.right)
                   for box in (polygon.bbox() for polygon in cuts.each()))
    longest, reached = 0, start
    for low, high in spans:
        longest = max(longest, low - reached)
        reached = max(reached, high)
    return max(longest, stop - reached)


def _ring_gaps(polygon, hole, contacts):
    """For each side, its length and the longest gap of each layer pair, in dbu."""
    gaps = {}
    for side, strip in _side_strips(polygon, hole).items():
        vertical = side in ("left", "right")
        box = strip.bbox()
        start, stop = (box.bottom, box.top) if vertical else (box.left, box.right)
        longest = {pair: _longest_gap(start, stop, contacts[pair].inside(strip), vertical) for pair in PAIRS}
        gaps[side] = (stop - start, longest)
    return gaps


def _gap_findings(ring_type, gaps, dbu):
    limit = round(tech.RING_CONTACT_GAP_MAX / dbu)
    allowed = f"longest allowed {tech.RING_CONTACT_GAP_MAX:.3f} um"
    findings = []
    for side in SIDES:
        length, longest = gaps[side]
        over = [pair for pair in PAIRS if longest[pair] > limit]
        bare = [pair for pair in over if longest[pair] == length]
        if bare:
            findings.append(f"{ring_type} tap ring has no {' and '.join(bare)} on its {side} side "
                            f"({length * dbu:.3f} um gap, {allowed})")
        for pair in over:
            if pair not in bare:
                findings.append(f"{ring_type} tap ring has a {longest[pair] * dbu:.3f} um gap in {pair} "
                                f"on its {side} side ({allowed})")
    return findings


def _widen(largest, longest):
    for pair in PAIRS:
        largest[pair] = max(largest[pair], longest[pair])


def _point(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def check_cell(layout, cell, device_cells):
    """Findings, and the longest gap of each layer pair over the rings around the devices, in dbu."""
    scope = Scope(layout, cell, device_cells)
    contacts = _contacts(scope)
    findings = []
    largest = dict.fromkeys(PAIRS, 0)
    gates = own_gates(layout, cell).merged()
    diff = db.Region(cell.shapes(layout.find_layer(*tech.DIFF))).merged()
    psdm = scope.region(tech.PSDM)
    nwell = scope.region(tech.NWELL)
    tap = scope.region(tech.TAP)
    ring_for = {
        "n": (tap & psdm) - nwell,
        "p": tap & scope.region(tech.NSDM) & nwell,
    }
    for device in diff.interacting(gates).each():
        device = db.Region(device)
        polarity = "p" if not (device & gates & psdm).is_empty() else "n"
        ring_type = "n" if polarity == "p" else "p"
        where = f"{cell.name} {_point(device.bbox(), layout.dbu)}"
        enclosing = []
        for polygon in ring_for[polarity].merged().each():
            for hole in _hole_regions(polygon):
                if (device - hole).is_empty():
                    enclosing.append((hole.area(), polygon, hole))
        if not enclosing:
            findings.append(f"{where}: {polarity}MOS device is not inside a closed {ring_type} tap ring drawn in its own cell")
            continue
        enclosing.sort(key=lambda item: item[0])
        gaps = [_ring_gaps(polygon, hole, contacts) for _, polygon, hole in enclosing]
        for sides in gaps:
            for _, longest in sides.values():
                _widen(largest, longest)
        problems = [_gap_findings(ring_type, sides, layout.dbu) for sides in gaps]
        if all(problems):
            findings.extend(f"{where}: {problem}" for problem in problems[0])
    return findings, largest


def check(path, top=None):
    """Findings, the number of device cells and the longest contact gap of each layer pair in um."""
    layout, top_cell = load(path, top)
    cells = {top_cell.cell_index()} | _all_below(layout, top_cell)
    device_cells = {index for index in cells if not own_gates(layout, layout.cell(index)).is_empty()}

    poly, diff = layout.find_layer(*tech.POLY), layout.find_layer(*tech.DIFF)
    if poly is None or diff is None:
        raise InputError(f"{path}: no device in {top_cell.name}")
    flat = db.Region(top_cell.begin_shapes_rec(poly)) & db.Region(top_cell.begin_shapes_rec(diff))
    if flat.is_empty():
        raise InputError(f"{path}: no device in {top_cell.name}")

    findings = []
    largest = dict.fromkeys(PAIRS, 0)
    marked = layout.layer()
    for index in device_cells:
        layout.cell(index).shapes(marked).insert(own_gates(layout, layout.cell(index)))
    stray = flat - db.Region(top_cell.begin_shapes_rec(marked))
    for polygon in stray.merged().each():
        findings.append(f"{top_cell.name} {_point(polygon.bbox(), layout.dbu)}: gate formed by poly and diffusion of different cells")

    for index in sorted(device_cells, key=lambda index: layout.cell(index).name):
        cell_findings, cell_largest = check_cell(layout, layout.cell(index), device_cells - {index})
        findings.extend(cell_findings)
        _widen(largest, cell_largest)
    return findings, len(device_cells), {pair: gap * layout.dbu for pair, gap in largest.items()}


def _all_below(layout, cell):
    seen = set()
    stack = [cell.cell_index()]
    while stack:
        index = stack.pop()
        for child in layout.cell(index).each_child_cell():
            if child not in seen:
                seen.add(child)
                stack.append(child)
    return seen


def judge(path, top):
    findings, count, largest = check(path, top)
    gaps = ", ".join(f"{gap:.3f} um {pair}" for pair, gap in largest.items())
    return findings, f"{count} device cells, each ringed in its own cell, largest contact gap {gaps}"


def main(argv=None):
    return run_files("python -m brelay.checks.guard_ring", "guard ring", judge, argv)


if __name__ == "__main__":
    sys.exit(main())
