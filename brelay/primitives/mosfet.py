from dataclasses import dataclass

from .. import tech
from ..draw import Drawing, grow, snap
from ..netlist import Subckt
from .guard_ring import draw_ring
from .row import Row, gate_bar, junctions, markers, met1_column

PORTS = ("D", "G", "S", "B")
FINGERS_MAX = 64


@dataclass(frozen=True)
class Params:
    model: str
    w: float
    l: float
    fingers: int = 1


def check(params):
    model = tech.model(params.model)
    tech.check_range("w", params.w, model.w_min, model.w_max)
    tech.check_range("l", params.l, model.l_min, model.l_max)
    if not isinstance(params.fingers, int) or isinstance(params.fingers, bool):
        raise ValueError(f"fingers = {params.fingers!r}: must be a whole number from 1 to {FINGERS_MAX}")
    tech.check_range("fingers", params.fingers, 1, FINGERS_MAX, unit="")
    for name in ("w", "l"):
        if not tech.on_grid(getattr(params, name)):
            raise ValueError(f"{name} = {getattr(params, name):g} um: must lie on the {tech.GRID:g} um grid")
    return model


def row(params):
    """The device's fingers on one diffusion, source column first, its lower left corner at the origin."""
    model = check(params)
    return Row(model.rules, params.w, params.l, ("M",) * params.fingers, first="S")


def netlist(name, params, ports=PORTS):
    """One line a finger, so each finger draws its own mismatch."""
    model = check(params)
    geometry = junctions([row(params)], {"M": params.fingers})["M"]
    subckt = Subckt(name, list(ports))
    for finger in range(params.fingers):
        subckt.device(f"M{finger + 1}", ports, model.spice, w=params.w, l=params.l, **geometry)
    return subckt


def draw_device(drawing, params, nets=PORTS):
    """Fingers on one diffusion, straps and markers, with the diffusion's lower left corner at the origin."""
    model = check(params)
    rules = model.rules
    fingers = row(params)
    d, g, s, _ = nets
    half = rules.licon / 2
    reach = half + rules.met1_mcon_enclosure

    # DIFFUSION AND GATES
    fingers.draw_diffusion(drawing)
    fingers.draw_contacted_gates(drawing, 0, params.fingers - 1)
    gate_bar(drawing, fingers, 0, fingers, params.fingers - 1)

    # SOURCE AND DRAIN COLUMNS
    source_strap = (-0.45, -0.15)
    drain_strap = (fingers.head[1] + 0.2, fingers.head[1] + 0.5)
    for i, x in enumerate(fingers.columns):
        fingers.draw_column(drawing, x)
        if fingers.is_drain(i):
            met1_column(drawing, x, fingers.metal[0], drain_strap[1])
        else:
            met1_column(drawing, x, source_strap[0], fingers.metal[1])
    sources, drains = fingers.columns[0::2], fingers.columns[1::2]
    drawing.box(tech.MET1, sources[0] - reach, source_strap[0], sources[-1] + reach, source_strap[1])
    drawing.box(tech.MET1, drains[0] - reach, drain_strap[0], drains[-1] + reach, drain_strap[1])

    # GATE STRAP
    contact = fingers.head
    pad = (-0.55, -0.14)
    drawing.box(tech.LI, -0.40, contact[0], fingers.centre(params.fingers - 1) + half + rules.li_licon_end, contact[1])
    drawing.box(tech.MCON, -0.37, contact[0], -0.20, contact[1])
    drawing.box(tech.MET1, pad[0], contact[0] - rules.met1_mcon_enclosure,
                pad[1], contact[1] + rules.met1_mcon_enclosure)

    # IMPLANTS AND MARKERS
    markers(drawing, [fingers], model)

    # LABELS
    drawing.label(tech.MET1, s, (sources[0] + sources[-1]) / 2, sum(source_strap) / 2)
    drawing.label(tech.MET1, d, (drains[0] + drains[-1]) / 2, sum(drain_strap) / 2)
    drawing.label(tech.MET1, g, sum(pad) / 2, sum(contact) / 2)
    return model


RING_MARGIN = 0.3


def ring_box(drawing, margin=RING_MARGIN):
    box = drawing.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.NSDM, tech.PSDM, tech.LVTN, tech.HVNTM)
    return tuple(snap(value) for value in grow(box, margin))


def mosfet(layout, name, params, nets=PORTS):
    drawing = Drawing(layout, name)
    model = draw_device(drawing, params, nets)
    kind = "p" if model.polarity == "n" else "n"
    outer = draw_ring(drawing, kind, ring_box(drawing), nets[3], thick=model.thick)
    if tech.HVI in model.markers:
        drawing.box(tech.HVI, *grow(outer, model.rules.hvi_enclosure))
    return drawing.cell, netlist(name, params, nets)
