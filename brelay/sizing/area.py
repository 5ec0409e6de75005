from ..primitives import cascode_mirror, diff_pair, mim_array, mosfet

# BOUNDING BOXES, RING INCLUDED (um)
# Fitted to cells drawn by the primitives; tests/test_sizing_area.py holds each within 10 percent.
GATE_PITCH = 0.29  # beyond l, a finger's share of contact and spacing
MOSFET = (2.55, 2.9)  # ends and ring across, ring and gate strap along w
PAIR = (5.68, 6.85)  # plus two dummy lengths across; two rows along w
MIRROR = (5.7, 6.1, 0.45)  # across, along (two rows), and a bus an output
MIM_PITCH = 1.0


def box(params):
    """(width, height) of one primitive instance as its generator would draw it."""
    if isinstance(params, mosfet.Params):
        return params.fingers * (params.l + GATE_PITCH) + MOSFET[0], params.w + MOSFET[1]
    if isinstance(params, diff_pair.Params):
        return (params.fingers * (params.l + GATE_PITCH) + 2 * params.l + PAIR[0],
                2 * params.w + PAIR[1])
    if isinstance(params, cascode_mirror.Params):
        fingers = sum(cascode_mirror.units(params)) * params.fingers
        across = max(params.l, params.cascode_l) + GATE_PITCH
        return (fingers * across + MIRROR[0],
                params.w + params.cascode_w + MIRROR[1] + MIRROR[2] * len(params.ratio))
    if isinstance(params, mim_array.Params):
        return params.columns * (params.w + MIM_PITCH), params.rows * (params.l + MIM_PITCH)
    raise TypeError(f"no area estimate for {type(params).__name__}")


def area(params):
    width, height = box(params)
    return width * height
