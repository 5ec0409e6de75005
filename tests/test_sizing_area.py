import klayout.db as db
import pytest

from brelay.primitives import cascode_mirror, diff_pair, mim_array, mosfet
from brelay.sizing import area

DRAWN = [
    (mosfet.mosfet, mosfet.Params("nfet_01v8_lvt", 4.0, 0.5, 16)),
    (mosfet.mosfet, mosfet.Params("pfet_01v8_lvt", 8.0, 0.35, 40)),
    (mosfet.mosfet, mosfet.Params("nfet_03v3_nvt", 1.0, 0.5, 1)),
    (diff_pair.diff_pair, diff_pair.Params(8.0, 0.5, 16)),
    (diff_pair.diff_pair, diff_pair.Params(2.0, 1.0, 2)),
    (cascode_mirror.cascode_mirror, cascode_mirror.Params("nfet_01v8_lvt", 2.0, 1.0, (8,), 2.0, 0.5, 4)),
    (cascode_mirror.cascode_mirror, cascode_mirror.Params("pfet_01v8_lvt", 3.0, 0.5, (1,), 3.0, 0.5, 8)),
    (mim_array.mim_array, mim_array.Params(10.0, 10.0, 3, 4)),
]


@pytest.mark.parametrize("generator, params", DRAWN)
def test_estimate_within_10_percent_of_the_drawn_cell(generator, params):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = generator(layout, "estimate", params)
    box = cell.dbbox()
    assert area.area(params) == pytest.approx(box.width() * box.height(), rel=0.10)


def test_unknown_primitive_fails():
    with pytest.raises(TypeError, match="no area estimate"):
        area.box(object())
