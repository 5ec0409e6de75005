import sys

import klayout.db as db

from .. import tech
from .gds import InputError, load, main as run_files

INPUTS = ("G1", "G2")
METALS = (tech.LI, tech.MET1, tech.MET2, tech.MET3, tech.MET4)
VIAS = (
    (tech.MCON, tech.LI, tech.MET1),
    (tech.VIA1, tech.MET1, tech.MET2),
    (tech.VIA2, tech.MET2, tech.MET3),
    (tech.VIA3, tech.MET3, tech.MET4),
)


def is_pair(name):
    return name == "diff_pair" or name.startswith("diff_pair_")


class Nets:
    """Connectivity of the whole top cell, flattened."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        drawn = {}
        for layer in (tech.DIFF, tech.TAP, tech.POLY, tech.LICON) + METALS + tuple(via for via, _, _ in VIAS):
            index = layout.find_layer(*layer)
            drawn[layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        self.regions = {layer: drawn[layer] for layer in (tech.TAP, tech.POLY, tech.LICON) + METALS}
        self.regions[tech.DIFF] = drawn[tech.DIFF] - drawn[tech.POLY]
        for layer, _, _ in VIAS:
            self.regions[layer] = drawn[layer]
        for layer, region in self.regions.items():
            self.l2n.register(region, f"{layer[0]}/{layer[1]}")
            self.l2n.connect(region)

        # CONTACTS AND VIAS
        licon = self.regions[tech.LICON]
        for layer in (tech.POLY, tech.DIFF, tech.TAP, tech.LI):
            self.l2n.connect(licon, self.regions[layer])
        for via, lower, upper in VIAS:
            self.l2n.connect(self.regions[via], self.regions[lower])
            self.l2n.connect(self.regions[via], self.regions[upper])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        net = self.l2n.probe_net(self.regions[layer], point)
        return None if net is None else net.cluster_id


class Instance:
    def __init__(self, layout, cell, trans):
        self.layout = layout
        self.cell = cell
        self.trans = trans

    @property
    def key(self):
        return (self.cell.name, self.trans.disp.x, self.trans.disp.y, self.trans.angle, self.trans.is_mirror())

    def __str__(self):
        dbu = self.layout.dbu
        text = f"{self.cell.name} at ({self.trans.disp.x * dbu:.3f}, {self.trans.disp.y * dbu:.3f})"
        if self.trans.is_mirror():
            text += f" m{self.trans.angle / 2:g}"
        elif self.trans.angle:
            text += f" r{self.trans.angle:g}"
        if self.trans.mag != 1:
            text += f" *{self.trans.mag:g}"
        return text

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))

    def labels(self):
        """Name, conductor and position in the cell's frame of each input label."""
        for conductor, label in tech.LABEL_OF.items():
            index = self.layout.find_layer(*label)
            if index is None:
                continue
            iterator = self.cell.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text() and shape.text_string in INPUTS:
                    text = shape.text
                    yield shape.text_string, conductor, iterator.trans() * db.Point(text.x, text.y)
                iterator.next()


def placements(layout, top):
    """Each diff_pair at or under top, with its transformation into top, in a fixed order."""
    below = {}

    def holds_pair(index):
        if index not in below:
            cells = [index] + list(layout.cell(index).called_cells())
            below[index] = any(is_pair(layout.cell(cell).name) for cell in cells)
        return below[index]

    found = []
    stack = [(top, db.ICplxTrans())]
    while stack:
        cell, trans = stack.pop()
        if is_pair(cell.name):
            found.append(Instance(layout, cell, trans))
        for inst in cell.each_inst():
            if holds_pair(inst.cell_index):
                for element in inst.cell_inst.each_cplx_trans():
                    stack.append((inst.cell, trans * element))
    return sorted(found, key=lambda instance: instance.key)


def rows(instance):
    """Bottom and top of each row in dbu and its gates ordered by x, from the bottom, in the cell's frame."""
    diff = instance.region(tech.DIFF).merged()
    poly = instance.region(tech.POLY)
    bands = []
    for low, high in sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in diff.each()):
        if bands and low < bands[-1][1]:
            bands[-1][1] = max(bands[-1][1], high)
        else:
            bands.append([low, high])
    found = []
    for low, high in bands:
        band = diff & db.Region(db.Box(diff.bbox().left, low, diff.bbox().right, high))
        gates = sorted((poly & band).merged().each(), key=lambda gate: (gate.bbox().center().x, gate.bbox().center().y))
        if gates:
            found.append((low, high, gates))
    return found


def _inside(polygon):
    """A point inside polygon, which need not be convex."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def check_instance(instance, nets):
    dbu = instance.layout.dbu
    inputs = {name: set() for name in INPUTS}
    for name, conductor, point in instance.labels():
        net = nets.at(conductor, instance.trans * point)
        if net is not None:
            inputs[name].add(net)
    missing = [name for name in INPUTS if not inputs[name]]
    if missing:
        return [f"{instance}: no {' or '.join(missing)} label on a conductor, so its inputs can't be found"], 0

    found = rows(instance)
    if not found:
        return [f"{instance}: no gate over its diffusion, so no row to check"], 0
    findings = []
    for number, (low, high, gates) in enumerate(found, 1):
        for end, gate in (("left", gates[0]), ("right", gates[-1])):
            net = nets.at(tech.POLY, instance.trans * _inside(gate))
            centre = gate.bbox().center()
            for name in INPUTS:
                if net in inputs[name]:
                    findings.append(f"{instance}: row {number} (y {low * dbu:.3f} to {high * dbu:.3f}), "
                                    f"{end} end gate is tied to input {name}, not a dummy "
                                    f"(gate centre ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) in {instance.cell.name})")
    return findings, len(found)


def check(path, top=None):
    """Findings, the number of diff_pair instances and the number of rows over them."""
    layout, top_cell = load(path, top)
    instances = placements(layout, top_cell)
    if not instances:
        raise InputError(f"{path}: no diff_pair cell in {top_cell.name}")
    nets = Nets(layout, top_cell)
    findings, count = [], 0
    for instance in instances:
        instance_findings, instance_rows = check_instance(instance, nets)
        findings.extend(instance_findings)
        count += instance_rows
    return findings, len(instances), count


def _plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def judge(path, top):
    findings, instances, count = check(path, top)
    summary = f"{_plural(instances, 'diff_pair instance')}, {_plural(count, 'row')}"
    return findings, f"{summary}, each begun and ended by a dummy gate"


def main(argv=None):
    return run_files("python -m brelay.checks.dummies", "dummies", judge, argv)


if __name__ == "__main__":
    sys.exit(main())
