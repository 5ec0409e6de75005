from dataclasses import dataclass

import numpy as np

from .. import tech
from ..draw import Drawing, cuts, grow, snap
from ..netlist import Subckt
from .guard_ring import draw_ring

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


def column_widths(rules):
    """Width of an end column and of a shared column between two gates."""
    end = rules.licon_gate_space + rules.licon + rules.licon_diff_enclosure
    shared = rules.licon + 2 * rules.licon_gate_space
    return end, shared


def _numbers(name, value, unit=" um"):
    array = np.asarray(value)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} = {value!r}: must be a number")
    array = array.astype(float)
    bad = array[~np.isfinite(array)]
    if bad.size:
        raise ValueError(f"{name} = {bad.flat[0]:g}{unit}: must be a finite number")
    return array


def diffusion(model, w, l, fingers):
    """Drain and source area (um2) and perimeter (um) of one finger, as draw_device draws them.

    The perimeter holds the gate edge, as the kit's models (permod = 1) and Magic's extraction count it. A
    column between two gates is shared by both fingers, and every finger takes the mean of its device, so the
    finger lines stay alike. Works elementwise on arrays.
    """
    end, shared = column_widths(tech.model(model).rules)
    w, l, fingers = _numbers("w", w), _numbers("l", l), _numbers("fingers", fingers, unit="")
    for name, value in (("w", w), ("l", l)):
        bad = value[value <= 0]
        if bad.size:
            raise ValueError(f"{name} = {bad.flat[0]:g} um: must be positive")
    bad = fingers[(fingers < 1) | (fingers != np.round(fingers))]
    if bad.size:
        raise ValueError(f"fingers = {bad.flat[0]:g}: must be a whole number of 1 or more")
    w, l, fingers = np.broadcast_arrays(w, l, fingers)

    # COLUMNS OF EACH KIND
    # Columns alternate source and drain from the left, so an even count ends in sources at both ends.
    source_ends = 1 + (fingers % 2 == 0)
    drain_ends = 2 - source_ends
    sources_inside = (fingers - 1) // 2
    drains_inside = fingers // 2

    # ONE FINGER'S SHARE
    found = {
        "ad": (drain_ends * end + drains_inside * shared) * w / fingers,
        "as": (source_ends * end + sources_inside * shared) * w / fingers,
        "pd": (drain_ends * 2 * (end + w) + drains_inside * 2 * (shared + w)) / fingers,
        "ps": (source_ends * 2 * (end + w) + sources_inside * 2 * (shared + w)) / fingers,
    }
    if w.ndim == 0:
        return {key: float(value) for key, value in found.items()}
    return found


def netlist(name, params, ports=PORTS):
    """One line a finger, so each finger draws its own mismatch."""
    model = check(params)
    junctions = diffusion(params.model, params.w, params.l, params.fingers)
    subckt = Subckt(name, list(ports))
    for finger in range(params.fingers):
        subckt.device(f"M{finger + 1}", ports, model.spice, w=params.w, l=params.l, **junctions)
    return subckt


def draw_device(drawing, params, nets=PORTS):
    """Fingers on one diffusion, straps and markers, with the diffusion's lower left corner at the origin."""
    model = check(params)
    rules = model.rules
    w, l, fingers = params.w, params.l, params.fingers
    d, g, s, _ = nets

    # DIFFUSION AND GATES
    end, contact_gap = column_widths(rules)
    pitch = l + contact_gap
    length = 2 * end + fingers * l + (fingers - 1) * contact_gap
    drawing.box(tech.DIFF, 0, 0, length, w)

    contact = (w + rules.poly_licon_diff_space, w + rules.poly_licon_diff_space + rules.licon)
    bar = (w + 0.11, contact[1] + rules.licon_poly_enclosure)  # poly gate strap above the diffusion
    gates = [(end + i * pitch, end + i * pitch + l) for i in range(fingers)]
    for x0, x1 in gates:
        drawing.box(tech.POLY, x0, -rules.poly_endcap, x1, bar[1])
    drawing.box(tech.POLY, gates[0][0], bar[0], gates[-1][1], bar[1])

    # SOURCE AND DRAIN COLUMNS
    half = rules.licon / 2
    licon_rows = cuts(rules.licon_diff_enclosure, w - rules.licon_diff_enclosure, rules.licon, rules.licon_space)
    mcon_rows = cuts(licon_rows[0] - half, licon_rows[-1] + half, rules.mcon, rules.mcon_space)
    low, high = licon_rows[0] - half, licon_rows[-1] + half
    metal_low, metal_high = mcon_rows[0] - half - rules.met1_mcon_end, mcon_rows[-1] + half + rules.met1_mcon_end
    source_strap = (-0.45, -0.15)
    drain_strap = (contact[1] + 0.2, contact[1] + 0.5)
    columns = [snap(end - rules.licon_gate_space - half + i * pitch) for i in range(fingers + 1)]
    reach = half + rules.met1_mcon_enclosure
    for i, x in enumerate(columns):
        for y in licon_rows:
            drawing.box(tech.LICON, x - half, y - half, x + half, y + half)
        for y in mcon_rows:
            drawing.box(tech.MCON, x - half, y - half, x + half, y + half)
        drawing.box(tech.LI, x - half, low - rules.li_licon_end, x + half, high + rules.li_licon_end)
        if i % 2 == 0:
            drawing.box(tech.MET1, x - reach, source_strap[0], x + reach, metal_high)
        else:
            drawing.box(tech.MET1, x - reach, metal_low, x + reach, drain_strap[1])
    sources, drains = columns[0::2], columns[1::2]
    drawing.box(tech.MET1, sources[0] - reach, source_strap[0], sources[-1] + reach, source_strap[1])
    drawing.box(tech.MET1, drains[0] - reach, drain_strap[0], drains[-1] + reach, drain_strap[1])

    # GATE STRAP
    centres = [snap((x0 + x1) / 2) for x0, x1 in gates]
    for x in centres:
        drawing.box(tech.LICON, x - half, contact[0], x + half, contact[1])
    drawing.box(tech.NPC, centres[0] - half - rules.npc_enclosure, w + rules.npc_gate_space,
                centres[-1] + half + rules.npc_enclosure, contact[1] + rules.npc_enclosure)
    pad = (-0.55, -0.14)
    drawing.box(tech.LI, -0.40, contact[0], centres[-1] + half + rules.li_licon_end, contact[1])
    drawing.box(tech.MCON, -0.37, contact[0], -0.20, contact[1])
    drawing.box(tech.MET1, pad[0], contact[0] - rules.met1_mcon_enclosure, pad[1], contact[1] + rules.met1_mcon_enclosure)

    # IMPLANTS AND MARKERS
    implant = tech.NSDM if model.polarity == "n" else tech.PSDM
    drawing.box(implant, *grow((0, 0, length, w), rules.implant_enclosure))
    gate_area = (gates[0][0], 0, gates[-1][1], w)
    if tech.LVTN in model.markers:
        drawing.box(tech.LVTN, *grow(gate_area, rules.lvtn_enclosure))
    if tech.LVID in model.markers:
        for x0, x1 in gates:
            drawing.box(tech.LVID, *grow((x0, 0, x1, w), rules.lvid_enclosure))
    if tech.HVNTM in model.markers:
        drawing.box(tech.HVNTM, *grow((0, 0, length, w), rules.hvntm_enclosure))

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
