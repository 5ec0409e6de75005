from . import tech
from .draw import Drawing, grow, snap
from .guard_ring import guard_ring
from .mosfet import Params, draw_device, mosfet
from .netlist import Subckt


def ring_around_device(layout, name):
    """The guard ring primitive placed around a bare minimum device drawn in the same cell."""
    params = Params("nfet_01v8_lvt", 0.42, 0.35, 1)
    drawing = Drawing(layout, name)
    draw_device(drawing, params)
    inner = tuple(snap(value) for value in grow(drawing.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.NSDM, tech.LVTN), 0.5))
    ring, _ = guard_ring(layout, name + "_ring", "p", inner, "B")
    drawing.place(ring)
    drawing.label(tech.MET1, "B", (inner[0] + inner[2]) / 2, inner[1] - tech.LV.tap_width / 2)
    subckt = Subckt(name, ["D", "G", "S", "B"])
    subckt.device("M1", ["D", "G", "S", "B"], "sky130_fd_pr__nfet_01v8_lvt", w=params.w, l=params.l)
    return drawing.cell, subckt


# Sizes as the op-amp will use them: tail and sink (n), second stage (p), pair cascode (native),
# then the smallest devices of the bins
CELLS = {
    "mosfet_nlvt": lambda layout, name: mosfet(layout, name, Params("nfet_01v8_lvt", 4.0, 0.5, 4)),
    "mosfet_plvt": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 5.0, 0.35, 6)),
    "mosfet_nat": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 4.0, 0.6, 4)),
    "guard_ring": ring_around_device,
    "mosfet_plvt_min": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 0.42, 0.35, 1)),
    "mosfet_nat_min": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 0.42, 0.5, 1)),
}
