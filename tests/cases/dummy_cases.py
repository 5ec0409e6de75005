import klayout.db as db

from brelay import tech
from brelay.draw import Drawing, to_dbu
from brelay.primitives.diff_pair import Params, diff_pair

import gds_files
from gds_files import write_garbled

# SYNTHETIC PAIR (um)
# Two rows of four fingers, ABBA over BAAB, with a dummy island at each end of each row. Active gates
# are contacted outside the rows, down to met2 buses below the lower row and above the upper row.
# Dummy gates are contacted between the rows and tied by li and met1 to the B rail there.
ROWS = {"lower": (0.0, 1.0), "upper": (3.0, 4.0)}
DEVICES = {"upper": "ABBA", "lower": "BAAB"}
INPUT_OF = {"A": "G1", "B": "G2"}
FINGER_X = [1.5 + i for i in range(4)]
GATE_LENGTH = 0.2
MAIN_DIFF = (1.2, 5.0)
ISLANDS = {"left": (0.0, 1.0), "right": (5.2, 6.2)}
BUS_Y = {"lower": {"G1": -1.0, "G2": -1.6}, "upper": {"G1": 5.0, "G2": 5.6}}
HEAD_Y = {"lower": -0.4, "upper": 4.4}
DUMMY_HEAD_Y = {"lower": 1.4, "upper": 2.6}
RAIL_Y = 2.0
BUS_X = (-1.5, 7.5)
TIE_X = {"G1": -1.3, "G2": 7.3}
ENDCAP = 0.13
HALF_CUT = 0.085
HALF_PAD = 0.15
LABELS = ("G1", "G2", "B")

NATIVE = Params(2.0, 0.5, 2, "nfet_03v3_nvt")
NATIVE_WIDE = Params(8.6, 0.505, 30, "nfet_03v3_nvt")
CORNERS = (("upper", "left"), ("upper", "right"), ("lower", "left"), ("lower", "right"))


def _square(drawing, layer, x, y, half):
    drawing.box(layer, x - half, y - half, x + half, y + half)


def _gate_stack(drawing, row, x, net):
    """Poly from the row out to a head, and licon, li, mcon, met1 and via1 down to the net's met2 bus."""
    low, high = ROWS[row]
    head, bus = HEAD_Y[row], BUS_Y[row][net]
    if row == "lower":
        drawing.box(tech.POLY, x - GATE_LENGTH / 2, head - 0.2, x + GATE_LENGTH / 2, high + ENDCAP)
    else:
        drawing.box(tech.POLY, x - GATE_LENGTH / 2, low - ENDCAP, x + GATE_LENGTH / 2, head + 0.2)
    drawing.box(tech.POLY, x - 0.2, head - 0.2, x + 0.2, head + 0.2)
    _square(drawing, tech.LICON, x, head, HALF_CUT)
    _square(drawing, tech.LI, x, head, HALF_PAD)
    _square(drawing, tech.MCON, x, head, HALF_CUT)
    drawing.box(tech.MET1, x - HALF_PAD, min(head, bus) - HALF_PAD, x + HALF_PAD, max(head, bus) + HALF_PAD)
    _square(drawing, tech.VIA1, x, bus, HALF_CUT)


def _dummy(drawing, row, end, tie=None):
    """A dummy finger on its own island with gate, source and drain tied to the B rail, or its gate to tie."""
    low, high = ROWS[row]
    left, right = ISLANDS[end]
    x, head, middle = (left + right) / 2, DUMMY_HEAD_Y[row], (low + high) / 2
    drawing.box(tech.DIFF, left, low, right, high)
    if row == "lower":
        drawing.box(tech.POLY, x - GATE_LENGTH / 2, low - ENDCAP, x + GATE_LENGTH / 2, head + 0.2)
    else:
        drawing.box(tech.POLY, x - GATE_LENGTH / 2, head - 0.2, x + GATE_LENGTH / 2, high + ENDCAP)
    drawing.box(tech.POLY, x - 0.2, head - 0.2, x + 0.2, head + 0.2)

    # SOURCE AND DRAIN TO THE HEAD
    for column in (left + 0.185, right - 0.185):
        _square(drawing, tech.LICON, column, middle, HALF_CUT)
        drawing.box(tech.LI, column - HALF_CUT, min(middle, head) - HALF_CUT,
                    column + HALF_CUT, max(middle, head) + HALF_CUT)
    drawing.box(tech.LI, left + 0.1, head - HALF_PAD, right - 0.1, head + HALF_PAD)
    _square(drawing, tech.MCON, x, head, HALF_CUT)
    drawing.box(tech.MET1, x - HALF_PAD, min(head, RAIL_Y) - HALF_PAD, x + HALF_PAD, max(head, RAIL_Y) + HALF_PAD)

    if tie is None:
        _square(drawing, tech.LICON, x, head, HALF_CUT)
    else:
        _gate_stack(drawing, row, x, tie)


def pair(layout, name="diff_pair", omit=(), ties=None, labels=LABELS, reverse=False, bare_band=False,
         off_metal=()):
    """The synthetic pair. omit drops dummies and ties ties their gates to an input, both keyed by (row, end)."""
    ties = ties or {}
    drawing = Drawing(layout, name)
    steps = []
    for row, (low, high) in ROWS.items():
        steps.append(lambda low=low, high=high: drawing.box(tech.DIFF, MAIN_DIFF[0], low, MAIN_DIFF[1], high))
        for x, device in zip(FINGER_X, DEVICES[row]):
            steps.append(lambda row=row, x=x, device=device: _gate_stack(drawing, row, x + GATE_LENGTH / 2,
                                                                          INPUT_OF[device]))
        for end in ISLANDS:
            if (row, end) not in omit:
                steps.append(lambda row=row, end=end: _dummy(drawing, row, end, ties.get((row, end))))

    # BUSES, TIES AND RAIL
    for row in ROWS:
        for y in BUS_Y[row].values():
            steps.append(lambda y=y: drawing.box(tech.MET2, BUS_X[0], y - HALF_PAD, BUS_X[1], y + HALF_PAD))
    for net, x in TIE_X.items():
        ys = [BUS_Y[row][net] for row in ROWS]
        steps.append(lambda x=x, ys=ys: drawing.box(tech.MET3, x - 0.1, min(ys) - HALF_PAD, x + 0.1, max(ys) + HALF_PAD))
        for y in ys:
            steps.append(lambda x=x, y=y: _square(drawing, tech.VIA2, x, y, HALF_CUT))
    steps.append(lambda: drawing.box(tech.MET1, -0.2, RAIL_Y - HALF_PAD, 6.4, RAIL_Y + HALF_PAD))
    if bare_band:
        steps.append(lambda: drawing.box(tech.DIFF, MAIN_DIFF[0], 6.5, MAIN_DIFF[1], 7.0))

    # LABELS
    spots = {"G1": (tech.MET2, 0.0, BUS_Y["lower"]["G1"]), "G2": (tech.MET2, 0.0, BUS_Y["lower"]["G2"]),
             "B": (tech.MET1, 3.0, RAIL_Y)}
    for text in labels:
        layer, x, y = spots[text]
        if text in off_metal:
            y = -3.0
        steps.append(lambda layer=layer, text=text, x=x, y=y: drawing.label(layer, text, x, y))

    for step in reversed(steps) if reverse else steps:
        step()
    return drawing.cell


def placed(layout, transforms, **options):
    """The synthetic pair placed under a parent cell once for each transform, in the given order."""
    child = pair(layout, **options)
    parent = Drawing(layout, "opamp")
    for rotation, mirror, x, y in transforms:
        parent.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, mirror, to_dbu(x), to_dbu(y))))
    return parent.cell


def generated(layout, without_upper_left=False):
    cell, _ = diff_pair(layout, "diff_pair", Params(w=2.0, l=0.5, fingers=4))
    if without_upper_left:
        _delete_upper_left_dummy(layout, cell)
    return cell


def _delete_upper_left_dummy(layout, cell):
    """Delete the leftmost poly finger over the upper row's diffusion, and the licon of its head."""
    diff = db.Region(cell.shapes(layout.layer(*tech.DIFF)))
    box = diff.bbox()
    upper = diff.interacting(db.Region(db.Box(box.left, box.top - 1, box.right, box.top)))

    poly = cell.shapes(layout.layer(*tech.POLY))
    over = [shape for shape in poly.each() if not upper.interacting(db.Region(shape.polygon)).is_empty()]
    finger = min(over, key=lambda shape: shape.bbox().left)

    licon = cell.shapes(layout.layer(*tech.LICON))
    for head in [shape for shape in licon.each() if finger.bbox().contains(shape.bbox().center())]:
        licon.erase(head)
    poly.erase(finger)


def native(layout, params=NATIVE, omit=(), upper_left_g1=False):
    """The generated native pair, less the dummies in omit, keyed by (row, end), with its upper left dummy's gate
    on G1 or not."""
    cell, _ = diff_pair(layout, "diff_pair", params)
    if upper_left_g1:
        _tie_upper_left_dummy(layout, cell)
    _delete_dummies(layout, cell, omit)
    return cell


def _dummy_fingers(layout, cell):
    """{(row, end): (diffusion shape, gate shape)} of the dummy at each end of each row."""
    diff = cell.shapes(layout.layer(*tech.DIFF))
    poly = cell.shapes(layout.layer(*tech.POLY))
    middle = db.Region(diff).bbox().center().y
    found = {}
    for row in ("upper", "lower"):
        islands = sorted((shape for shape in diff.each() if (shape.bbox().center().y > middle) == (row == "upper")),
                         key=lambda shape: shape.bbox().left)
        for end, island in (("left", islands[0]), ("right", islands[-1])):
            gate, = [shape for shape in poly.each() if shape.bbox().overlaps(island.bbox())]
            found[(row, end)] = (island, gate)
    return found


def _delete_dummies(layout, cell, ends):
    """Delete each named dummy's diffusion, its gate and the licon over either."""
    fingers = _dummy_fingers(layout, cell)
    licon = cell.shapes(layout.layer(*tech.LICON))
    for end in ends:
        island, gate = fingers[end]
        for cut in [shape for shape in licon.each()
                    if island.bbox().contains(shape.bbox().center()) or gate.bbox().contains(shape.bbox().center())]:
            licon.erase(cut)
        cell.shapes(layout.layer(*tech.DIFF)).erase(island)
        cell.shapes(layout.layer(*tech.POLY)).erase(gate)


def _tie_upper_left_dummy(layout, cell):
    """Join the upper left dummy's gate by poly to the row's first gate, a G1 finger, and drop its head licon to B."""
    island, gate = _dummy_fingers(layout, cell)[("upper", "left")]
    diff = cell.shapes(layout.layer(*tech.DIFF))
    row = min((shape for shape in diff.each() if shape.bbox().bottom == island.bbox().bottom
               and shape.bbox().left > island.bbox().right), key=lambda shape: shape.bbox().left)
    poly = cell.shapes(layout.layer(*tech.POLY))
    first = min((shape for shape in poly.each() if shape.bbox().overlaps(row.bbox())),
                key=lambda shape: shape.bbox().left)

    licon = cell.shapes(layout.layer(*tech.LICON))
    head, = [shape for shape in licon.each()
             if gate.bbox().contains(shape.bbox().center()) and shape.bbox().bottom > island.bbox().top]
    enclosure = gate.bbox().top - head.bbox().top
    poly.insert(db.Box(gate.bbox().left, head.bbox().bottom - enclosure, first.bbox().right, gate.bbox().top))
    licon.erase(head)


LOWER_LEFT_G1 = {("lower", "left"): "G1"}
TURNED = (1, True, 20.0, 5.0)

CASES = {
    "good": lambda layout: pair(layout),
    "good_reversed": lambda layout: pair(layout, reverse=True),
    "good_bare_band": lambda layout: pair(layout, bare_band=True),
    "good_suffix": lambda layout: pair(layout, name="diff_pair_lvt"),
    "good_turned": lambda layout: placed(layout, [TURNED]),
    "good_twice": lambda layout: placed(layout, [(0, False, 0.0, 0.0), TURNED]),
    "missing_upper_right": lambda layout: pair(layout, omit=[("upper", "right")]),
    "missing_lower_left": lambda layout: pair(layout, omit=[("lower", "left")]),
    "missing_both_lower": lambda layout: pair(layout, omit=[("lower", "left"), ("lower", "right")]),
    "tied_g1": lambda layout: pair(layout, ties=LOWER_LEFT_G1),
    "tied_g2": lambda layout: pair(layout, ties={("upper", "right"): "G2"}),
    "two_findings": lambda layout: pair(layout, omit=[("upper", "right")], ties=LOWER_LEFT_G1),
    "two_findings_reversed": lambda layout: pair(layout, omit=[("upper", "right")], ties=LOWER_LEFT_G1,
                                                 reverse=True),
    "turned_missing_upper_right": lambda layout: placed(layout, [TURNED], omit=[("upper", "right")]),
    "two_placements": lambda layout: placed(layout, [(0, False, 0.0, 0.0), TURNED], omit=[("upper", "right")]),
    "two_placements_reversed": lambda layout: placed(layout, [TURNED, (0, False, 0.0, 0.0)],
                                                     omit=[("upper", "right")]),
    "generated": generated,
    "generated_without_upper_left": lambda layout: generated(layout, without_upper_left=True),
    "generated_native": native,
    "generated_native_wide": lambda layout: native(layout, NATIVE_WIDE),
    "native_without_upper_left": lambda layout: native(layout, omit=[("upper", "left")]),
    "native_without_dummies": lambda layout: native(layout, omit=CORNERS),
    "native_upper_left_g1": lambda layout: native(layout, upper_left_g1=True),
    "no_pair": lambda layout: pair(layout, name="input_stage"),
    "near_name": lambda layout: pair(layout, name="diff_pairs"),
    "no_g2_label": lambda layout: pair(layout, labels=("G1", "B")),
    "no_input_labels": lambda layout: pair(layout, labels=("B",)),
    "g2_label_off_metal": lambda layout: pair(layout, off_metal=("G2",)),
}


def write(name, folder):
    return gds_files.write(CASES, name, folder)


if __name__ == "__main__":
    gds_files.main(CASES, write_garbled)
