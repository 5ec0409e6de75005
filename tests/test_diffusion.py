import re

import klayout.db as db
import numpy as np
import pytest

from brelay import tech
from brelay.build import write
from brelay.opamp.schematic import merged
from brelay.primitives import cascode_mirror, diff_pair
from brelay.primitives.mosfet import Params, mosfet, netlist
from brelay.primitives.row import diffusion
from brelay.sim import models, spice

KEYS = ("ad", "as", "pd", "ps")
SIZES = [
    Params("nfet_01v8_lvt", 4.0, 0.5, 4),
    Params("nfet_01v8_lvt", 4.0, 0.5, 3),
    Params("nfet_01v8_lvt", 0.42, 0.35, 1),
    Params("pfet_01v8_lvt", 5.0, 0.35, 6),
    Params("pfet_01v8_lvt", 2.5, 1.0, 5),
    Params("pfet_01v8_lvt", 0.42, 0.35, 1),
    Params("nfet_03v3_nvt", 4.0, 0.6, 4),
    Params("nfet_03v3_nvt", 2.5, 0.5, 3),
    Params("nfet_03v3_nvt", 0.42, 0.5, 1),
]


# DRAWN DIFFUSION
def drawn(tmp_path, params):
    """Total area (um2) and perimeter (um) of the drain and of the source diffusion in the written GDS.

    Each piece of diffusion outside the gates is classed by the label of the met1 that lands on it.
    """
    write("dut", lambda layout, name: mosfet(layout, name, params), tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "dut.gds"))
    cell = layout.top_cell()

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    labels = [(shape.text_string, db.Point(shape.text.x, shape.text.y))
              for shape in cell.shapes(layout.layer(*tech.MET1_LABEL)).each()]
    metal = region(tech.MET1)
    found = {"D": [0.0, 0.0], "S": [0.0, 0.0]}
    for piece in (region(tech.DIFF) - region(tech.POLY)).each():
        nets = {name for polygon in metal.interacting(db.Region(piece)).each()
                for name, point in labels if polygon.inside(point)}
        assert len(nets) == 1 and nets <= set(found), (piece, nets)
        total = found[nets.pop()]
        total[0] += piece.area() * layout.dbu ** 2
        total[1] += piece.perimeter() * layout.dbu
    return found


@pytest.mark.parametrize("params", SIZES, ids=lambda params: f"{params.model}-{params.fingers}")
def test_function_matches_drawn_cell(tmp_path, params):
    found = drawn(tmp_path, params)
    figures = diffusion(params.model, params.w, params.fingers)
    for net, (area, perimeter) in (("D", ("ad", "pd")), ("S", ("as", "ps"))):
        assert figures[area] == pytest.approx(found[net][0] / params.fingers, rel=0.05), net
        assert figures[perimeter] == pytest.approx(found[net][1] / params.fingers, rel=0.05), net


def test_odd_count_ends_in_a_drain():
    even = diffusion("nfet_01v8_lvt", 2.0, 2)
    odd = diffusion("nfet_01v8_lvt", 2.0, 3)
    assert even["as"] == pytest.approx(2 * even["ad"])
    assert odd["as"] == pytest.approx(odd["ad"])


def test_arrays_match_scalars():
    w = np.array([0.42, 4.0, 5.0, 2.5])
    fingers = np.array([1, 4, 6, 5])
    found = diffusion("pfet_01v8_lvt", w, fingers)
    for i in range(len(w)):
        alone = diffusion("pfet_01v8_lvt", float(w[i]), int(fingers[i]))
        assert all(found[key][i] == pytest.approx(alone[key]) for key in KEYS)
    assert diffusion("pfet_01v8_lvt", w, 2)["ad"].shape == (4,)
    assert isinstance(diffusion("pfet_01v8_lvt", 4.0, 4)["ps"], float)


# GARBLED INPUT
@pytest.mark.parametrize("w, fingers, text", [
    (4.0, 0, "fingers = 0: must be a whole number of 1 or more"),
    (4.0, 2.5, "fingers = 2.5: must be a whole number"),
    (4.0, np.array([4, 0]), "fingers = 0: must be a whole number"),
    (4.0, "4", "fingers = '4': must be a number"),
    (4.0, True, "fingers = True: must be a number"),
    (-0.005, 4, "w = -0.005 um: must be positive"),
    (0.0, 4, "w = 0 um: must be positive"),
    (np.array([4.0, -1.0]), 4, "w = -1 um: must be positive"),
    ("4", 4, "w = '4': must be a number"),
    (None, 4, "w = None: must be a number"),
    (float("nan"), 4, "w = nan um: must be a finite number"),
])
def test_garbled_input_names_its_field(w, fingers, text):
    with pytest.raises(ValueError, match=re.escape(text)):
        diffusion("nfet_01v8_lvt", w, fingers)


def test_least_values_pass():
    found = diffusion("nfet_01v8_lvt", 0.005, 1)
    assert all(value > 0 for value in found.values())


def test_unknown_model_fails():
    with pytest.raises(ValueError, match="model = 'nokit'"):
        diffusion("nokit", 4.0, 4)


# NETLISTS
def finger_lines(subckt):
    for line in subckt.lines:
        words = line.split()
        yield words[0], dict(word.split("=") for word in words if "=" in word)


@pytest.mark.parametrize("subckt", [
    netlist("m", Params("nfet_03v3_nvt", 4.0, 0.6, 3)),
    diff_pair.netlist("pair", diff_pair.Params(5.0, 0.5, 4)),
    cascode_mirror.netlist("mirror", cascode_mirror.Params("pfet_01v8_lvt", 1.0, 0.5, (2, 2), 2.0, 0.35, 2, plain=(2,))),
], ids=["mosfet", "diff_pair", "cascode_mirror"])
def test_every_finger_line_has_its_junctions(subckt):
    for name, values in finger_lines(subckt):
        assert all(float(values[key]) > 0 for key in KEYS), name


def test_mosfet_lines_carry_the_function():
    params = Params("pfet_01v8_lvt", 5.0, 0.35, 6)
    figures = diffusion(params.model, params.w, params.fingers)
    for _, values in finger_lines(netlist("m", params)):
        assert {key: float(values[key]) for key in KEYS} == pytest.approx(figures, rel=1e-9)


def test_fingers_still_merge():
    subckt = merged(netlist("m", Params("nfet_01v8_lvt", 4.0, 0.5, 5)))
    assert len(subckt.lines) == 1 and subckt.lines[0].endswith(" mult=5 m=5")


# JUNCTION CAPACITANCE IN NGSPICE
REVERSE = 0.6  # drain to bulk, V
JUNCTION = ("cjd", "cjswd", "cjswgd", "mjd", "mjswd", "mjswgd", "pbd", "pbswd", "pbswgd",
            "tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg", "tnom", "dwj", "permod", "tempmod")


def hand_capbd(card, figures, w, temp):
    """Area and sidewall times cj and cjsw, and the gate edge times cjswg, each at the reverse bias.

    With permod = 1 the model takes the gate edge, its effective width, out of pd.
    """
    rise = temp + 273.15 - card["tnom"]
    edge = w * 1e-6 - 2 * card["dwj"]
    total = 0.0
    for size, name, factor in ((figures["ad"] * 1e-12, "", "tcj"), (figures["pd"] * 1e-6 - edge, "sw", "tcjsw"),
                               (edge, "swg", "tcjswg")):
        cj = card[f"cj{name}d"] * (1 + card[factor] * rise)
        pb = card[f"pb{name}d"] - card[factor.replace("tcj", "tpb")] * rise
        total += cj * size * (1 + REVERSE / pb) ** -card[f"mj{name}d"]
    return total


def test_junction_capacitance_shows_in_ngspice(tmp_path):
    corner, temp = models.corner("tt"), 27
    sizes = [Params("nfet_01v8_lvt", 2.0, 0.5, 1), Params("pfet_01v8_lvt", 2.0, 0.5, 1),
             Params("nfet_03v3_nvt", 2.0, 0.5, 1)]
    lines = ["one finger of each model, drain reverse-biased", models.header(corner, temp)]
    control = ["op"]
    for k, params in enumerate(sizes):
        sign = 1 if params.model.startswith("n") else -1
        lines += [netlist(f"dut{k}", params).text(), f"X{k} d{k} 0 0 0 dut{k}", f"V{k} d{k} 0 {sign * REVERSE:g}"]
        device = f"@m.x{k}.xm1.m{tech.model(params.model).spice}"
        control += [f"print {device}[capbd]", f"echo card {k}", f"showmod {device[1:]} : {' '.join(JUNCTION)}"]
    lines += [".control", *control, ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path / "junction", "junction")

    values = spice.values(log)
    blocks = re.split(r"^card (\d+)$", log, flags=re.M)
    for k, params in enumerate(sizes):
        card = {match[1]: float(match[2]) for match in
                re.finditer(rf"^\s*(\w+)\s+({models.NUMBER})\s*$", blocks[2 * k + 2], re.M)}
        assert set(JUNCTION) <= set(card), params.model
        assert card["permod"] == 1 and card["tempmod"] == 0
        capbd = values[f"@m.x{k}.xm1.m{tech.model(params.model).spice}[capbd]"]
        figures = diffusion(params.model, params.w, params.fingers)
        assert capbd == pytest.approx(hand_capbd(card, figures, params.w, temp), rel=0.10), params.model
