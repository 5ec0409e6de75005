import pytest

from brelay.build import write
from brelay.checks import guard_ring
from brelay.opamp import schematic
from brelay.primitives import cascode_mirror, diff_pair, mim_array, mosfet

DRAWERS = {
    mosfet.netlist: mosfet.mosfet,
    diff_pair.netlist: diff_pair.diff_pair,
    cascode_mirror.netlist: cascode_mirror.cascode_mirror,
    mim_array.netlist: mim_array.mim_array,
}


def instances(variant):
    return schematic.plan(variant, schematic.load()[variant])


@pytest.mark.parametrize("variant", ["a", "b", "d"])
def test_every_part_of_the_variant_is_drawn(tmp_path, variant):
    for instance, writer, params, _ in instances(variant):
        name = f"{variant}_{instance}"
        cell, subckt = write_cell(tmp_path, name, DRAWERS[writer], params)
        assert subckt.text() == writer(name, params).text(), instance
        if writer is not mim_array.netlist:
            findings = guard_ring.check(tmp_path / "gds" / f"{name}.gds")[0]
            assert findings == [], (instance, findings)


def write_cell(folder, name, draw, params):
    found = {}

    def maker(layout, cell_name):
        found["drawn"] = draw(layout, cell_name, params)
        return found["drawn"]

    write(name, maker, folder)
    return found["drawn"]


def test_the_pmos_pair_of_c_is_not_drawn_yet(tmp_path):
    pair = next(params for instance, _, params, _ in instances("c") if instance == "pair")
    with pytest.raises(ValueError, match="a PMOS pair in its own well is in the netlist only"):
        write("c_pair", lambda layout, name: diff_pair.diff_pair(layout, name, pair), tmp_path)
    assert list(tmp_path.iterdir()) == []
