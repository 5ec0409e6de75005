from . import tech
from .draw import Drawing
from .primitives.cascode_mirror import Params as MirrorParams
from .primitives.cascode_mirror import cascode_mirror
from .primitives.diff_pair import Params as PairParams
from .primitives.diff_pair import diff_pair
from .primitives.guard_ring import guard_ring
from .primitives.mim_array import Params as MimParams
from .primitives.mim_array import mim_array
from .primitives.mosfet import Params, draw_device, mosfet, netlist, ring_box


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


# Sizes as the op-amp will use them: a replica branch of the bias (n), second stage (p), pair cascode (native),
# then the smallest devices of the bins, the pair, the load, the tail and sink bias and the Miller capacitor
CELLS = {
    "mosfet_nlvt": lambda layout, name: mosfet(layout, name, Params("nfet_01v8_lvt", 4.0, 0.5, 4)),
    "mosfet_plvt": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 5.0, 0.35, 6)),
    "mosfet_nat": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 4.0, 0.6, 4)),
    "guard_ring": ring_around_device,
    "mosfet_plvt_min": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 0.42, 0.35, 1)),
    "mosfet_nat_min": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 0.42, 0.5, 1)),
    "diff_pair": lambda layout, name: diff_pair(layout, name, PairParams(5.0, 0.5, 4)),
    "diff_pair_small": lambda layout, name: diff_pair(layout, name, PairParams(2.0, 1.0, 2)),
    "cascode_mirror_p": lambda layout, name: cascode_mirror(
        layout, name, MirrorParams("pfet_01v8_lvt", 5.4, 0.5, (1,), 5.4, 0.5, 16)),
    "cascode_mirror_n": lambda layout, name: cascode_mirror(
        layout, name, MirrorParams("nfet_01v8_lvt", 1.0, 0.5, (15, 15), 1.0, 0.5, 4)),
    "mim_array": lambda layout, name: mim_array(layout, name, MimParams(7.0, 7.0, 2, 2)),
    "mim_array_dummies": lambda layout, name: mim_array(layout, name, MimParams(5.0, 5.0, 2, 2, dummies=True)),

    # PARTS OF VARIANTS B AND D
    # at the recorded sizing's sizes: B's bias mirror, nulling device and its replica, M6's replica, the load's
    # cascode diode and a unit source; D's sink, plain, and its native pair
    "cascode_mirror_bias": lambda layout, name: cascode_mirror(
        layout, name, MirrorParams("nfet_01v8_lvt", 1.08, 0.38, (16, 1, 2), 1.12, 0.48, 4, plain=(1, 2, 3))),
    "cascode_mirror_plain": lambda layout, name: cascode_mirror(
        layout, name, MirrorParams("nfet_01v8_lvt", 5.175, 0.58, (5,), 5.755, 0.485, 8, plain=(1,))),
    "cascode_mirror_mixed": lambda layout, name: cascode_mirror(
        layout, name, MirrorParams("pfet_01v8_lvt", 2.0, 0.5, (2, 4), 2.0, 0.5, 2, plain=(1,))),
    "diff_pair_nat": lambda layout, name: diff_pair(layout, name, PairParams(8.6, 0.505, 30, "nfet_03v3_nvt")),
    "diff_pair_nat_small": lambda layout, name: diff_pair(layout, name, PairParams(2.0, 0.5, 2, "nfet_03v3_nvt")),
    "mosfet_nulling": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 3.45, 0.575, 5)),
    "mosfet_nulling_replica": lambda layout, name: mosfet(layout, name, Params("nfet_03v3_nvt", 1.82, 0.54, 1)),
    "mosfet_replica": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 9.63, 0.395, 1)),
    "mosfet_vcp": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 7.265, 0.535, 14)),
    "mosfet_units": lambda layout, name: mosfet(layout, name, Params("pfet_01v8_lvt", 6.635, 0.36, 3)),
}
