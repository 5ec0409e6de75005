import klayout.db as db
import pytest

from brelay import tech
from brelay.build import write
from brelay.checks.dummies import METALS, Nets
from brelay.primitives import cascode_mirror, diff_pair, mosfet, row

MOSFETS = [
    mosfet.Params("nfet_01v8_lvt", 4.0, 0.5, 4),
    mosfet.Params("nfet_01v8_lvt", 4.0, 0.5, 3),
    mosfet.Params("nfet_01v8_lvt", 0.42, 0.35, 1),
    mosfet.Params("pfet_01v8_lvt", 5.0, 0.35, 6),
    mosfet.Params("pfet_01v8_lvt", 2.5, 1.0, 5),
    mosfet.Params("nfet_03v3_nvt", 4.0, 0.6, 4),
    mosfet.Params("nfet_03v3_nvt", 2.5, 0.5, 3),
]
# Fingers per device are even; a row holds half of them, odd at 2 and 6 and even at 4 and 8.
PAIRS = [
    diff_pair.Params(5.0, 0.5, 4),
    diff_pair.Params(2.0, 1.0, 2),
    diff_pair.Params(1.0, 0.5, 6),
    diff_pair.Params(4.0, 0.6, 8, "nfet_03v3_nvt"),
    diff_pair.Params(2.0, 0.5, 2, "nfet_03v3_nvt"),
    diff_pair.Params(8.6, 0.505, 6, "nfet_03v3_nvt"),
]
# Finger pairs a device: even and odd, outputs cascoded, plain and mixed
MIRRORS = [
    cascode_mirror.Params("nfet_01v8_lvt", 1.0, 0.5, (15, 15), 1.0, 0.5, 4),
    cascode_mirror.Params("pfet_01v8_lvt", 5.4, 0.5, (1,), 5.4, 0.5, 16),
    cascode_mirror.Params("nfet_01v8_lvt", 1.08, 0.38, (16, 1, 2), 1.12, 0.48, 4, plain=(1, 2, 3)),
    cascode_mirror.Params("pfet_01v8_lvt", 2.0, 0.5, (2, 4), 2.0, 0.5, 2, plain=(1,)),
    cascode_mirror.Params("nfet_01v8_lvt", 5.175, 0.58, (5,), 5.755, 0.485, 8, plain=(1,)),
]
CELLS = ([(mosfet.mosfet, params) for params in MOSFETS] + [(diff_pair.diff_pair, params) for params in PAIRS]
         + [(cascode_mirror.cascode_mirror, params) for params in MIRRORS])


# DRAWN AGAINST WRITTEN
def drawn(path):
    """Drain and source diffusion of each net of a written GDS, {net: [area um2, perimeter um]}.

    Each piece of diffusion outside the gates is traced to its net. A net without a label is named by its
    cluster number, for matching by value.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    nets = Nets(layout, top)
    names = {}
    for layer in METALS:
        index = layout.find_layer(*tech.LABEL_OF[layer])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            names[nets.at(layer, db.Point(shape.text.x, shape.text.y))] = shape.text_string
    found = {}
    for piece in nets.regions[tech.DIFF].merged().each():
        cluster = nets.at(tech.DIFF, piece.bbox().center())
        assert cluster is not None, piece
        total = found.setdefault(names.get(cluster, cluster), [0.0, 0.0])
        total[0] += piece.area() * layout.dbu ** 2
        total[1] += piece.perimeter() * layout.dbu
    return found


def written(subckt):
    """The same sums from the finger lines' ad, as, pd and ps."""
    found = {}
    for line in subckt.lines:
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            total = found.setdefault(net, [0.0, 0.0])
            total[0] += float(values[area])
            total[1] += float(values[perimeter])
    return found


def compare(drawn_nets, written_nets, ports):
    """Labelled nets by name, the unlabelled ones (the mirror's inner nodes) as sorted values."""
    labelled = {net for net in drawn_nets if isinstance(net, str)}
    assert labelled == set(written_nets) & set(ports)
    for net in labelled:
        assert drawn_nets[net] == pytest.approx(written_nets[net], rel=1e-6, abs=1e-6), net
    inner = sorted(value for net, value in drawn_nets.items() if not isinstance(net, str))
    expected = sorted(value for net, value in written_nets.items() if net not in ports)
    assert len(inner) == len(expected)
    for found, value in zip(inner, expected):
        assert found == pytest.approx(value, rel=1e-6, abs=1e-6)


@pytest.mark.parametrize("draw, params", CELLS, ids=lambda value: getattr(value, "__name__", None) or
                         f"{value.model}-{value.fingers}-{getattr(value, 'ratio', '')}{getattr(value, 'plain', '')}")
def test_written_diffusion_equals_the_drawn(tmp_path, draw, params):
    write("dut", lambda layout, name: draw(layout, name, params), tmp_path)
    subckt = draw(db.Layout(), "dut", params)[1]
    compare(drawn(tmp_path / "gds" / "dut.gds"), written(subckt), subckt.ports)


def test_a_wrong_column_is_seen(tmp_path):
    params = diff_pair.Params(2.0, 1.0, 2)
    write("dut", lambda layout, name: diff_pair.diff_pair(layout, name, params), tmp_path)
    subckt = diff_pair.netlist("dut", params)
    swapped = [line.replace("ad=0.58 as=0.29 pd=4.58 ps=2.29", "ad=0.29 as=0.58 pd=2.29 ps=4.58")
               for line in subckt.lines]
    assert swapped != subckt.lines
    subckt.lines = swapped
    with pytest.raises(AssertionError):
        compare(drawn(tmp_path / "gds" / "dut.gds"), written(subckt), subckt.ports)


# VECTORISED FORM AGAINST THE ROWS
def test_plain_form_equals_the_row():
    for model in tech.MODELS:
        for fingers in range(1, 12):
            params = mosfet.Params(model, 2.5, 0.5, fingers)
            shares = row.junctions([mosfet.row(params)], {"M": fingers})["M"]
            assert row.diffusion(model, 2.5, fingers) == pytest.approx(shares), (model, fingers)


@pytest.mark.parametrize("model", diff_pair.DRAWN)
def test_pair_form_equals_the_rows(model):
    for fingers in range(2, 34, 2):
        plan = diff_pair.Plan.of(diff_pair.Params(3.0, 0.5, fingers, model))
        shares = row.junctions(plan.rows(), {"M1": fingers, "M2": fingers})
        assert shares["M1"] == pytest.approx(shares["M2"])
        assert row.diffusion(model, 3.0, fingers, "pair") == pytest.approx(shares["M1"]), fingers


def test_mirror_form_equals_the_main_row():
    for ratio, fingers in (((1,), 16), ((15, 15), 4), ((16, 1, 2), 4), ((2, 4), 2), ((5,), 8), ((3, 2), 4)):
        params = cascode_mirror.Params("nfet_01v8_lvt", 1.5, 0.5, ratio, 1.5, 0.5, fingers)
        main, cascodes = cascode_mirror.rows(params)
        counts = {drain: units * fingers for drain, units in zip(cascode_mirror.names(params),
                                                                 cascode_mirror.units(params))}
        shares = row.junctions([main], counts)
        for drain, count in counts.items():
            assert row.diffusion(params.model, 1.5, count, "mirror") == pytest.approx(shares[drain]), (ratio, drain)
            assert row.diffusion(params.model, 1.5, count) == pytest.approx(
                row.junctions([cascodes[drain]], {drain: count})[drain]), (ratio, drain)


def test_arrays_match_scalars():
    found = row.diffusion("nfet_01v8_lvt", [1.0, 2.5, 4.0], [2, 4, 30], "pair")
    for i, (w, fingers) in enumerate(((1.0, 2), (2.5, 4), (4.0, 30))):
        alone = row.diffusion("nfet_01v8_lvt", w, fingers, "pair")
        assert {key: found[key][i] for key in row.KEYS} == pytest.approx(alone)


# BAD INPUT
@pytest.mark.parametrize("kwargs, text", [
    (dict(kind="nokind"), "kind = 'nokind': allowed are plain, pair, mirror"),
    (dict(kind="pair", fingers=3), "fingers = 3: a pair device has an even number of fingers"),
    (dict(kind="mirror", fingers=[2, 5]), "fingers = 5: a mirror device has an even number of fingers"),
])
def test_bad_form_input_names_its_field(kwargs, text):
    arguments = dict(model="nfet_01v8_lvt", w=2.0, fingers=4) | kwargs
    with pytest.raises(ValueError, match=text):
        row.diffusion(**arguments)


def test_a_device_in_no_row_fails():
    with pytest.raises(ValueError, match="devices M2: not drawn in any row"):
        row.junctions([row.Row(tech.LV, 2.0, 0.5, ("M1", "M1"))], {"M1": 2, "M2": 2})


def test_first_column_must_be_source_or_drain():
    with pytest.raises(ValueError, match="first = 'G'"):
        row.Row(tech.LV, 2.0, 0.5, ("M",), first="G")
