import argparse
import pathlib
import sys

import klayout.db as db

from .. import tech

SIDES = ("bottom", "top", "left", "right")


class InputError(Exception):
    pass


def load(path, top=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise InputError(f"{path}: no top cell named {top}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise InputError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, layout.cell(tops[0])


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
    outer, inner = polygon.bbox(), hole.bbox()
    boxes = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    ring = db.Region(polygon)
    return {side: ring & db.Region(box) for side, box in boxes.items()}


def _uncontacted_sides(polygon, hole, scope):
    li, met1 = scope.region(tech.LI), scope.region(tech.MET1)
    licon, mcon = scope.region(tech.LICON), scope.region(tech.MCON)
    missing = []
    for side, strip in _side_strips(polygon, hole).items():
        through_li = licon.inside(strip).inside(li)
        through_met1 = mcon.inside(strip).inside(li).inside(met1)
        if through_li.is_empty() or through_met1.is_empty():
            missing.append(side)
    return missing


def _point(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"


def check_cell(layout, cell, device_cells):
    scope = Scope(layout, cell, device_cells)
    findings = []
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
        missing = [_uncontacted_sides(polygon, hole, scope) for _, polygon, hole in enclosing]
        if all(missing):
            findings.append(f"{where}: {ring_type} tap ring has no licon to li and mcon to met1 on its {', '.join(missing[0])} side")
    return findings


def check(path, top=None):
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
    marked = layout.layer()
    for index in device_cells:
        layout.cell(index).shapes(marked).insert(own_gates(layout, layout.cell(index)))
    stray = flat - db.Region(top_cell.begin_shapes_rec(marked))
    for polygon in stray.merged().each():
        findings.append(f"{top_cell.name} {_point(polygon.bbox(), layout.dbu)}: gate formed by poly and diffusion of different cells")

    for index in sorted(device_cells, key=lambda index: layout.cell(index).name):
        findings.extend(check_cell(layout, layout.cell(index), device_cells - {index}))
    return findings, len(device_cells)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.checks.guard_ring")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            findings, count = check(path, args.top)
        except InputError as error:
            print(f"guard ring: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"guard ring: {path}: {finding}")
        if findings:
            failed = True
        else:
            print(f"guard ring: {path}: {count} device cells, each ringed in its own cell")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
