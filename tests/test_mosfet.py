import klayout.db as db
import pytest

from brelay import tech
from brelay.build import write
from brelay.draw import new_layout
from brelay.primitives.guard_ring import guard_ring
from brelay.primitives.mosfet import Params, check, mosfet, netlist


@pytest.mark.parametrize("params, text", [
    (Params("nfet_01v8_lvt", 0.415, 0.5), "w = 0.415 um: allowed range is 0.42 to 1010 um"),
    (Params("pfet_01v8_lvt", 0.415, 0.5), "w = 0.415 um: allowed range is 0.42 to 1010 um"),
    (Params("nfet_01v8_lvt", 1.0, 0.34), "l = 0.34 um: allowed range is 0.35 to 20.2 um"),
    (Params("pfet_01v8_lvt", 1.0, 0.34), "l = 0.34 um: allowed range is 0.35 to 20.2 um"),
    (Params("nfet_03v3_nvt", 1.0, 0.91), "l = 0.91 um: allowed range is 0.5 to 0.905 um"),
    (Params("nfet_03v3_nvt", 1.0, 0.495), "l = 0.495 um: allowed range is 0.5 to 0.905 um"),
    (Params("nfet_01v8_lvt", 1.0, 0.5, 0), "fingers = 0: allowed range is 1 to 64"),
    (Params("nfet_01v8_lvt", 1.0, 0.5, 2.0), "fingers = 2.0: must be a whole number"),
    (Params("nfet_01v8_lvt", 1.003, 0.5), "w = 1.003 um: must lie on the 0.005 um grid"),
    (Params("nokit", 1.0, 0.5), "model = 'nokit': allowed are"),
])
def test_bad_parameter_raises_and_writes_nothing(tmp_path, params, text):
    with pytest.raises(ValueError, match=text.replace("(", r"\(").replace(".", r"\.")):
        write("bad", lambda layout, name: mosfet(layout, name, params), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_native_length_past_the_grid_names_the_longest_on_grid():
    with pytest.raises(ValueError) as error:
        check(Params("nfet_03v3_nvt", 4.0, 0.91, 2))
    assert str(error.value) == "l = 0.91 um: allowed range is 0.5 to 0.905 um"
    assert tech.model("nfet_03v3_nvt").l_max == 0.908  # the kit's bin edge, which the sizing reads


def test_native_longest_on_grid_passes():
    check(Params("nfet_03v3_nvt", 4.0, 0.905, 2))


@pytest.mark.parametrize("params", [
    Params("nfet_01v8_lvt", 0.42, 0.35),
    Params("pfet_01v8_lvt", 0.42, 0.35),
    Params("nfet_03v3_nvt", 0.42, 0.5),
    Params("nfet_03v3_nvt", 0.42, 0.905),
])
def test_edge_of_each_bin_draws(params):
    layout = new_layout()
    cell, _ = mosfet(layout, "edge", params)
    assert not cell.bbox().empty()


def test_netlist_of_known_device():
    text = netlist("m6", Params("pfet_01v8_lvt", 5.0, 0.35, 2)).text()
    assert text == (
        ".subckt m6 D G S B\n"
        "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58\n"
        "XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58\n"
        ".ends m6\n"
    )


@pytest.mark.parametrize("w, l, text", [(1009.995, 20.195, "w=1009.995 l=20.195"), (0.425, 0.355, "w=0.425 l=0.355")])
def test_netlist_keeps_every_grid_digit(w, l, text):
    assert f" {text} ad=" in netlist("m", Params("nfet_01v8_lvt", w, l, 1)).lines[0]


def test_drawn_gates_match_parameters():
    layout = new_layout()
    params = Params("nfet_03v3_nvt", 2.5, 0.6, 3)
    cell, _ = mosfet(layout, "gates", params)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF)))
    gates = sorted((poly & diff).each(), key=lambda polygon: polygon.bbox().left)
    assert len(gates) == 3
    for gate in gates:
        assert gate.bbox().width() * layout.dbu == pytest.approx(0.6)
        assert gate.bbox().height() * layout.dbu == pytest.approx(2.5)


def test_native_device_carries_its_markers():
    layout = new_layout()
    cell, _ = mosfet(layout, "native", Params("nfet_03v3_nvt", 1.0, 0.6, 2))
    for layer in (tech.LVTN, tech.LVID, tech.HVI, tech.HVNTM):
        assert not db.Region(cell.begin_shapes_rec(layout.layer(*layer))).is_empty(), layer


@pytest.mark.parametrize("kind, inner, text", [
    ("x", (0, 0, 2, 2), "kind = 'x'"),
    ("p", (0, 0, 2.002, 2), "inner x1 = 2.002 um: must lie on the 0.005 um grid"),
    ("n", (0, 0, 0.995, 2), "inner width = 0.995 um: allowed range is 1 to 500 um"),
])
def test_bad_ring_raises(kind, inner, text):
    with pytest.raises(ValueError, match=text.replace(".", r"\.")):
        guard_ring(new_layout(), "ring", kind, inner)


def test_ring_of_least_size_off_the_origin_draws():
    layout = new_layout()
    cell, _ = guard_ring(layout, "ring", "p", (0.005, 0.005, 1.005, 1.005))
    assert not cell.bbox().empty()


def test_ring_is_labelled_with_its_net():
    layout = new_layout()
    cell, subckt = guard_ring(layout, "ring", "n", (0.0, 0.0, 3.0, 3.0), "VDD")
    labels = [shape.text.string for shape in cell.shapes(layout.layer(*tech.MET1_LABEL)).each()]
    assert labels == ["VDD"]
    assert subckt.ports == ["VDD"]
