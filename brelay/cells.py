from . import tech
from .diff_pair import Params as PairParams
from .diff_pair import diff_pair
from .draw import Drawing
from .guard_ring import guard_ring
from .mosfet import Params, draw_device, mosfet, netlist, ring_box


def ring_around_device(layout, name):
    """The guard ring primitive placed around a bare minimum device drawn in the same cell."""
    params = Params("nfet_01v8_lvt", 0.42, 0.35, 1)
    drawing = Drawing(layout, name)
    draw_device(drawing, params)
    inner = ring_box(drawing, margin=0.5)
    ring, _ = guard_ring(layout, name + "_ring", "p", inner, "B")
    drawing.place(ring)
    drawing.label(tech.MET1, "B", (inner[0] + inner[2]) / 2, inner[1] - tech.LV.tap_width / 2)
    return drawing.cell, netlist(name, params)


# Sizes as the op-amp will use them: tail and sink (n), second stage (p), pair cascode (native),
# then the smallest devices of the bins
CELLS = {
    "mosfet_nlvt": lambda layout, name: mosfet(layout, name, Params("nfet_01v8_lvt", 4.0, 0.5, 4)),
    "mosfet_plvt": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 5.0, 0.35, 6)),
    "mosfet_nat": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 4.0, 0.6, 4)),
    "guard_ring": ring_around_device,
    "mosfet_plvt_min": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 0.42, 0.35, 1)),
    "mosfet_nat_min": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 0.42, 0.5, 1)),
    "diff_pair": lambda layout, name: diff_pair(layout, name, PairParams(5.0, 0.5, 4)),
    "diff_pair_small": lambda layout, name: diff_pair(layout, name, PairParams(2.0, 1.0, 2)),
}
