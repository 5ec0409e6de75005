import klayout.db as db
import pytest

from brelay import tech
from brelay.build import write
from brelay.checks import guard_ring
from brelay.draw import new_layout
from brelay.primitives.cascode_mirror import Params, arrangement, cascode_mirror, netlist, ports

SIZES = [
    Params("pfet_01v8_lvt", 5.4, 0.5, (1,), 5.4, 0.5, 16),
    Params("nfet_01v8_lvt", 1.0, 0.5, (15, 15), 1.0, 0.5, 4),
    Params("nfet_01v8_lvt", 0.42, 0.35, (2,), 0.42, 0.35, 2),
    Params("pfet_01v8_lvt", 2.0, 1.0, (3, 1, 2), 3.0, 0.35, 4),
    Params("nfet_01v8_lvt", 1.08, 0.38, (16, 1, 2), 1.12, 0.48, 4, plain=(1, 2, 3)),
    Params("pfet_01v8_lvt", 2.0, 0.5, (2, 4), 2.0, 0.5, 2, plain=(1,)),
]
METALS = [
    (tech.LI, tech.MCON, tech.MET1),
    (tech.MET1, tech.VIA1, tech.MET2),
]


def escaped(text):
    return text.replace("(", r"\(").replace(")", r"\)").replace(".", r"\.")


@pytest.mark.parametrize("changes, text", [
    ({"ratio": (1.5,)}, "ratio = (1.5,): each entry must be a whole number from 1 to 32"),
    ({"ratio": (15, 7.5)}, "ratio = (15, 7.5): each entry must be a whole number"),
    ({"ratio": (0,)}, "ratio = (0,): each entry must be a whole number from 1 to 32"),
    ({"ratio": (33,)}, "ratio = (33,): each entry must be a whole number"),
    ({"ratio": 4}, "ratio = 4: must be a tuple of 1 to 4 whole numbers"),
    ({"ratio": (1, 1, 1, 1, 1)}, "must be a tuple of 1 to 4 whole numbers"),
    ({"l": 0.34}, "l = 0.34 um: allowed range is 0.35 to 20.2 um"),
    ({"cascode_l": 0.34}, "cascode_l = 0.34 um: allowed range is 0.35 to 20.2 um"),
    ({"w": 0.415}, "w = 0.415 um: allowed range is 0.42 to 1010 um"),
    ({"cascode_w": 1.002}, "cascode_w = 1.002 um: must lie on the 0.005 um grid"),
    ({"fingers": 3}, "fingers = 3: must be an even whole number from 2 to 16"),
    ({"fingers": 18}, "fingers = 18: must be an even whole number"),
    ({"fingers": 2, "ratio": (15, 15)},
     "fingers = 2: with ratio (15, 15), 3 devices have an odd number of finger pairs"),
    ({"model": "nfet_03v3_nvt"}, "model = 'nfet_03v3_nvt': allowed are nfet_01v8_lvt, pfet_01v8_lvt"),
    ({"model": "nokit"}, "model = 'nokit': allowed are"),
])
def test_bad_parameter_raises_and_writes_nothing(tmp_path, changes, text):
    params = Params(**{**SIZES[1].__dict__, **changes})
    with pytest.raises(ValueError, match=escaped(text)):
        write("bad", lambda layout, name: cascode_mirror(layout, name, params), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_netlist_of_small_mirror():
    assert netlist("mirror", Params("nfet_01v8_lvt", 1.0, 0.5, (2,), 2.0, 0.35, 2)).text() == (
        ".subckt mirror IN OUT1 VC RAIL\n"
        "XMIN_1 DIN IN RAIL RAIL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29\n"
        "XMIN_2 DIN IN RAIL RAIL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29\n"
        + "".join(f"XMOUT1_{i} DOUT1 IN RAIL RAIL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 "
                  f"ps=1.29\n" for i in range(1, 5))
        + "XMCIN_1 IN VC DIN RAIL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58\n"
        "XMCIN_2 IN VC DIN RAIL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58\n"
        + "".join(f"XMCOUT1_{i} OUT1 VC DOUT1 RAIL sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.435 pd=2.29 "
                  f"ps=3.435\n" for i in range(1, 5))
        + "XMD1 RAIL RAIL RAIL RAIL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29\n"
        "XMD2 RAIL RAIL RAIL RAIL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29\n"
        ".ends mirror\n"
    )


def test_plain_output_has_no_cascode():
    text = netlist("mirror", Params("nfet_01v8_lvt", 1.0, 0.5, (2, 2), 2.0, 0.35, 2, plain=(2,))).text()
    assert "".join(f"XMOUT2_{i} OUT2 IN RAIL RAIL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 "
                   f"ps=1.29\n" for i in range(1, 5)) in text
    assert "XMCOUT2" not in text and "DOUT2" not in text
    assert "XMCOUT1_2 OUT1 VC DOUT1 RAIL" in text
    assert ports(Params("nfet_01v8_lvt", 1.0, 0.5, (2, 2), 2.0, 0.35, 2, plain=(2,))) == ["IN", "OUT1", "OUT2", "VC", "RAIL"]


@pytest.mark.parametrize("plain", [(0,), (3,), (1, 1), [1], (1.0,), (True,)])
def test_bad_plain_output_raises(plain):
    with pytest.raises(ValueError, match="must be a tuple of distinct output numbers from 1 to 2"):
        netlist("mirror", Params("nfet_01v8_lvt", 1.0, 0.5, (2, 2), 2.0, 0.35, 2, plain=plain))


def test_plain_output_is_drawn_without_a_cascode():
    params = Params("nfet_01v8_lvt", 1.0, 0.5, (2, 2), 2.0, 0.35, 2, plain=(1,))
    found = extract(params)
    assert not any("OUT1" in device[1:3] for device in found if device[0] == "VC")
    drains = [device for device in found if device[0] == "IN" and "OUT1" in device[1:3]]
    assert len(drains) == 2 * params.fingers and all("RAIL" in device[1:3] for device in drains)


@pytest.mark.parametrize("changes, text", [
    ({"w": "1.0"}, "w = '1.0': must be a finite number"),
    ({"cascode_l": None}, "cascode_l = None: must be a finite number"),
    ({"l": float("nan")}, "l = nan: must be a finite number"),
    ({"fingers": 3, "plain": (1,)}, "fingers = 3: must be an even whole number from 2 to 16"),
    ({"w": 1015.0, "plain": (1,)}, "w = 1015 um: allowed range is 0.42 to 1010 um"),
])
def test_bad_plain_mirror_raises_naming_its_field(tmp_path, changes, text):
    params = Params(**{**Params("nfet_01v8_lvt", 1.0, 0.5, (2, 2), 2.0, 0.35, 2, plain=(2,)).__dict__, **changes})
    with pytest.raises(ValueError, match=escaped(text)):
        write("plain", lambda layout, name: cascode_mirror(layout, name, params), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_whole_units_are_one_line_a_finger():
    params = Params("nfet_01v8_lvt", 1.08, 0.38, (16, 1, 2), 1.12, 0.48, 4, plain=(1, 2, 3))
    lines = netlist("bias", params).lines
    for drain, units in (("OUT1", 16), ("OUT2", 1), ("OUT3", 2)):
        fingers = [line for line in lines if line.startswith(f"XM{drain}_")]
        assert len(fingers) == units * params.fingers
        assert all(" w=1.08 l=0.38 " in line and "mult" not in line for line in fingers)
    drawn = [device for device in extract(params) if device[0] == "IN"]
    assert len(drawn) == (1 + 16 + 1 + 2) * params.fingers
    assert all((width, length) == pytest.approx((params.w, params.l)) for _, _, _, width, length, _ in drawn)


def test_ports_name_every_output():
    assert ports(SIZES[3]) == ["IN", "OUT1", "OUT2", "OUT3", "VC", "RAIL"]


@pytest.mark.parametrize("counts", [(2, 2), (1, 2), (2, 30, 30), (3, 2, 4), (4, 1, 6, 2)])
def test_arrangement_is_a_palindrome_with_every_pair(counts):
    order = arrangement(list(counts))
    assert order == order[::-1]
    assert [order.count(device) for device in range(len(counts))] == list(counts)


# DRAWN DEVICES
def extract(params):
    """Every drawn transistor as (gate, source, drain, W, L, x), nets named by their labels."""
    layout = new_layout()
    cell, _ = cascode_mirror(layout, "mirror", params)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {layer: l2n.make_polygon_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}")
              for layer in (tech.DIFF, tech.POLY, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1, tech.MET2)}
    gate = layers[tech.DIFF] & layers[tech.POLY]
    source_drain = layers[tech.DIFF] - layers[tech.POLY]
    bulk = db.Region(cell.bbox())
    l2n.register(gate, "gate")
    l2n.register(source_drain, "sd")
    l2n.register(bulk, "bulk")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("MOS"),
                        {"SD": source_drain, "G": gate, "P": layers[tech.POLY], "W": bulk})

    for region in (source_drain, bulk, layers[tech.POLY], layers[tech.LI], layers[tech.MET1], layers[tech.MET2]):
        l2n.connect(region)
    for region in (source_drain, layers[tech.POLY], layers[tech.LI]):
        l2n.connect(layers[tech.LICON], region)
    for lower, cut, upper in METALS:
        l2n.connect(layers[cut], layers[lower])
        l2n.connect(layers[cut], layers[upper])
    for conductor in (tech.MET1, tech.MET2):
        text = l2n.make_text_layer(layout.layer(*tech.LABEL_OF[conductor]), f"text_{conductor[0]}")
        l2n.connect(layers[conductor], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name("mirror")
    found = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(name) for name in ("G", "S", "D")]
        found.append((*(net.expanded_name() for net in nets),
                      device.parameter("W"), device.parameter("L"), device.trans.disp.x))
    return found


@pytest.mark.parametrize("params", SIZES)
def test_ratio_from_drawn_gates(params):
    found = extract(params)
    names = ["IN"] + [f"OUT{k + 1}" for k in range(len(params.ratio))]

    # cascodes name the inner drain nets
    inner = {}
    cascodes = [device for device in found if device[0] == "VC"]
    for _, source, drain, width, length, _ in cascodes:
        outer, node = (source, drain) if source in names else (drain, source)
        assert outer in names and node not in names, (source, drain)
        assert inner.setdefault(node, outer) == outer
        assert (width, length) == pytest.approx((params.cascode_w, params.cascode_l))

    plain = {names[output] for output in params.plain}
    assert set(inner.values()) == set(names) - plain
    main = {name: 0.0 for name in names}
    for _, source, drain, width, length, _ in (device for device in found if device[0] == "IN"):
        node = drain if source == "RAIL" else source
        assert "RAIL" in (source, drain)
        main[node if node in plain else inner[node]] += width
        assert (width, length) == pytest.approx((params.w, params.l))
    assert len(found) == pytest.approx(len(cascodes) + sum(main.values()) / params.w + 2)
    for name, ratio in zip(names, (1,) + params.ratio):
        assert main[name] == pytest.approx(ratio * params.fingers * params.w)
        assert main[name] / main["IN"] == pytest.approx(ratio)


@pytest.mark.parametrize("params", SIZES)
def test_dummies_sit_at_both_ends_on_the_rail(params):
    found = sorted((device for device in found_main(params)), key=lambda device: device[5])
    assert [device[:3] for device in (found[0], found[-1])] == [("RAIL", "RAIL", "RAIL")] * 2
    assert all(device[0] == "IN" for device in found[1:-1])


def found_main(params):
    return [device for device in extract(params) if device[0] in ("IN", "RAIL")]


@pytest.mark.parametrize("params", SIZES)
def test_main_devices_share_one_centroid(params):
    found = [device for device in found_main(params) if device[0] == "IN"]
    centre = (min(device[5] for device in found) + max(device[5] for device in found)) / 2
    for node in {device[1] if device[2] == "RAIL" else device[2] for device in found}:
        xs = [device[5] for device in found if node in device[1:3]]
        assert sum(xs) / len(xs) == pytest.approx(centre, abs=tech.GRID / tech.DBU)


@pytest.mark.parametrize("params", SIZES)
def test_guard_ring_check_passes(tmp_path, params):
    write("mirror", lambda layout, name: cascode_mirror(layout, name, params), tmp_path)
    assert guard_ring.check(tmp_path / "gds" / "mirror.gds")[0] == []
