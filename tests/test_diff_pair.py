import klayout.db as db
import pytest

from brelay import tech
from brelay.build import write
from brelay.checks import dummies, guard_ring
from brelay.draw import new_layout
from brelay.primitives.diff_pair import Params, diff_pair, netlist, rows

SIZES = [Params(5.0, 0.5, 4), Params(2.0, 1.0, 2), Params(0.42, 0.35, 6), Params(1.0, 0.5, 8),
         Params(2.0, 0.5, 2, "nfet_03v3_nvt"), Params(4.0, 0.6, 4, "nfet_03v3_nvt"),
         Params(8.6, 0.505, 30, "nfet_03v3_nvt")]


@pytest.mark.parametrize("params, text", [
    (Params(5.0, 0.5, 3), "fingers = 3: must be an even whole number from 2 to 32"),
    (Params(5.0, 0.5, 0), "fingers = 0: must be an even whole number"),
    (Params(5.0, 0.5, 34), "fingers = 34: must be an even whole number"),
    (Params(5.0, 0.5, 4.0), "fingers = 4.0: must be an even whole number"),
    (Params(5.0, 0.34, 4), "l = 0.34 um: allowed range is 0.35 to 20.2 um"),
    (Params(0.415, 0.5, 4), "w = 0.415 um: allowed range is 0.42 to 1010 um"),
    (Params(5.002, 0.5, 4), "w = 5.002 um: must lie on the 0.005 um grid"),
    (Params(4.0, 0.49, 4, "nfet_03v3_nvt"), "l = 0.49 um: allowed range is 0.5 to 0.905 um"),
    (Params(4.0, 0.91, 4, "nfet_03v3_nvt"), "l = 0.91 um: allowed range is 0.5 to 0.905 um"),
    (Params(102.0, 0.6, 4, "nfet_03v3_nvt"), "w = 102 um: allowed range is 0.42 to 101 um"),
    (Params(4.0, 0.6, 5, "nfet_03v3_nvt"), "fingers = 5: must be an even whole number from 2 to 32"),
    (Params("4.0", 0.6, 4, "nfet_03v3_nvt"), "w = '4.0': must be a finite number"),
    (Params(4.0, None, 4, "nfet_03v3_nvt"), "l = None: must be a finite number"),
    (Params(4.0, 0.6, "4", "nfet_03v3_nvt"), "fingers = '4': must be an even whole number"),
])
def test_bad_parameter_raises_and_writes_nothing(tmp_path, params, text):
    with pytest.raises(ValueError, match=text.replace("(", r"\(").replace(".", r"\.")):
        write("bad", lambda layout, name: diff_pair(layout, name, params), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_netlist_of_known_pair():
    assert netlist("pair", Params(2.0, 1.0, 2)).text() == (
        ".subckt pair D1 D2 G1 G2 S B\n"
        "XM1_1 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29\n"
        "XM1_2 D1 G1 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29\n"
        "XM2_1 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29\n"
        "XM2_2 D2 G2 S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.29 pd=4.58 ps=2.29\n"
        "XMD1 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "XMD2 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "XMD3 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        "XMD4 B B B B sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        ".ends pair\n"
    )


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_netlist_counts_and_sizes(fingers):
    lines = netlist("pair", Params(3.0, 0.5, fingers)).lines
    assert len(lines) == 2 * fingers + 4
    assert sum(line.split()[1:5] == ["D1", "G1", "S", "B"] for line in lines) == fingers
    assert sum(line.split()[1:5] == ["D2", "G2", "S", "B"] for line in lines) == fingers
    assert all(" w=3 l=0.5 ad=" in line for line in lines)


@pytest.mark.parametrize("fingers, upper", [(2, "AB"), (4, "ABBA"), (6, "ABBAAB"), (8, "ABBAABBA")])
def test_row_pattern(fingers, upper):
    top, bottom = rows(fingers)
    assert "".join(top) == upper
    assert "".join(bottom) == upper.translate(str.maketrans("AB", "BA"))


# DRAWN GATES
def gates_by_net(params):
    """Gate polygons grouped by the label of their poly net, from the drawn cell."""
    layout = new_layout()
    cell, _ = diff_pair(layout, "diff_pair", params)
    nets = dummies.Nets(layout, cell)
    names = {}
    for name, conductor, point in dummies.Instance(layout, cell, db.ICplxTrans()).labels():
        names[nets.at(conductor, point)] = name
    index = layout.find_layer(*tech.LABEL_OF[tech.MET1])
    for shape in cell.shapes(index).each():
        if shape.text_string == "B":
            names[nets.at(tech.MET1, db.Point(shape.text.x, shape.text.y))] = "B"
    gates = db.Region(cell.shapes(layout.layer(*tech.POLY))) & db.Region(cell.shapes(layout.layer(*tech.DIFF)))
    found = {}
    for gate in gates.each():
        found.setdefault(names.get(nets.at(tech.POLY, gate.bbox().center()), "other"), []).append(gate)
    return layout, found


def centroid(gates, dbu):
    area = sum(gate.area() for gate in gates)
    x = sum(gate.area() * gate.bbox().center().x for gate in gates) / area
    y = sum(gate.area() * gate.bbox().center().y for gate in gates) / area
    return x * dbu, y * dbu


@pytest.mark.parametrize("params", SIZES)
def test_centroids_of_m1_and_m2_coincide(params):
    layout, found = gates_by_net(params)
    assert sorted(found) == ["B", "G1", "G2"]
    assert len(found["G1"]) == len(found["G2"]) == params.fingers
    assert len(found["B"]) == 4
    first, second = centroid(found["G1"], layout.dbu), centroid(found["G2"], layout.dbu)
    assert abs(first[0] - second[0]) <= tech.GRID and abs(first[1] - second[1]) <= tech.GRID, (first, second)


@pytest.mark.parametrize("params", SIZES)
def test_gate_area_per_device(params):
    layout, found = gates_by_net(params)
    for net in ("G1", "G2"):
        area = sum(gate.area() for gate in found[net]) * layout.dbu ** 2
        assert area == pytest.approx(params.w * params.l * params.fingers)


@pytest.mark.parametrize("params", SIZES)
def test_layout_checks_pass(tmp_path, params):
    write("diff_pair", lambda layout, name: diff_pair(layout, name, params), tmp_path)
    path = tmp_path / "gds" / "diff_pair.gds"
    assert guard_ring.check(path)[0] == []
    findings, instances, count = dummies.check(path)
    assert (findings, instances, count) == ([], 1, 2)


def test_pmos_pair_is_netlist_only():
    text = netlist("pair", Params(4.0, 0.5, 4, "pfet_01v8_lvt")).text()
    assert "sky130_fd_pr__pfet_01v8_lvt" in text and "nfet" not in text
    assert all(line.split()[1:5] == ["B"] * 4 for line in text.splitlines() if line.startswith("XMD"))
    layout = db.Layout()
    with pytest.raises(ValueError, match="a PMOS pair in its own well is in the netlist only"):
        diff_pair(layout, "pair", Params(4.0, 0.5, 4, "pfet_01v8_lvt"))
    with pytest.raises(ValueError, match="model = 'nokit'"):
        netlist("pair", Params(4.0, 0.5, 4, "nokit"))


def test_native_pair_carries_its_markers():
    layout = new_layout()
    cell, subckt = diff_pair(layout, "pair", Params(2.0, 0.5, 2, "nfet_03v3_nvt"))
    assert all("sky130_fd_pr__nfet_03v3_nvt" in line for line in subckt.lines)
    gates = db.Region(cell.shapes(layout.layer(*tech.POLY))) & db.Region(cell.shapes(layout.layer(*tech.DIFF)))
    assert gates.count() == 8
    for layer in (tech.LVTN, tech.HVI, tech.HVNTM, tech.LVID):
        assert (gates - db.Region(cell.shapes(layout.layer(*layer)))).is_empty(), layer
    taps = db.Region(cell.shapes(layout.layer(*tech.TAP)))
    assert (taps - db.Region(cell.shapes(layout.layer(*tech.HVI)))).is_empty()
