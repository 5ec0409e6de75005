import re
import shutil

import klayout.db as db
import pytest

from brelay import tech
from brelay.build import write
from brelay.checks.dummies import Nets
from brelay.draw import new_layout
from brelay.primitives.mim_array import Params, capacitance, check, mim_array, netlist
from brelay.sim import models, spice

FEMTO = 1e-15
PLAIN = Params(7.0, 7.0, 2, 2)
RINGED = Params(5.0, 5.0, 2, 2, dummies=True)
ACTIVE_BOX = (0.0, 0.0, 11.2, 11.2)  # capm of RINGED's active units, 5 + 1.2 + 5 um a side
HIGH_FILE = "parameters_cap_high.spice"


# PARAMETERS
@pytest.mark.parametrize("params, text", [
    (Params(1.995, 5.0, 1, 1), "w = 1.995 um: allowed range is 2 to 30 um"),
    (Params(30.005, 5.0, 1, 1), "w = 30.005 um: allowed range is 2 to 30 um"),
    (Params(5.0, 1.995, 1, 1), "l = 1.995 um: allowed range is 2 to 30 um"),
    (Params(5.0, 30.005, 1, 1), "l = 30.005 um: allowed range is 2 to 30 um"),
    (Params(5.003, 5.0, 1, 1), "w = 5.003 um: must lie on the 0.005 um grid"),
    (Params(5.0, 5.0, 2.5, 1), "rows = 2.5: must be a whole number from 1 to 16"),
    (Params(5.0, 5.0, 2.0, 1), "rows = 2.0: must be a whole number from 1 to 16"),
    (Params(5.0, 5.0, 0, 1), "rows = 0: allowed range is 1 to 16"),
    (Params(5.0, 5.0, 17, 1), "rows = 17: allowed range is 1 to 16"),
    (Params(5.0, 5.0, 1, 0), "columns = 0: allowed range is 1 to 16"),
    (Params(5.0, 5.0, 1, 17), "columns = 17: allowed range is 1 to 16"),
    (Params(5.0, 5.0, 1, 1, 1), "dummies = 1: must be True or False"),
])
def test_bad_parameter_raises_and_writes_nothing(tmp_path, params, text):
    with pytest.raises(ValueError, match=re.escape(text)):
        write("bad", lambda layout, name: mim_array(layout, name, params), tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("params, text", [
    (Params(5.0, 5.0, 0, 1), "rows = 0: allowed range is 1 to 16"),
    (Params(5.0, 5.0, 1, 17), "columns = 17: allowed range is 1 to 16"),
])
def test_count_out_of_range_gives_the_whole_message(params, text):
    with pytest.raises(ValueError) as error:
        check(params)
    assert str(error.value) == text


@pytest.mark.parametrize("params", [Params(2.0, 30.0, 1, 16), Params(30.0, 2.0, 16, 1, dummies=True)])
def test_limits_draw(params):
    layout = new_layout()
    cell, _ = mim_array(layout, "edge", params)
    assert not cell.bbox().empty()


# NETLIST
def test_netlist_without_dummies():
    assert netlist("cc", Params(7.0, 6.5, 1, 2)).text() == (
        ".subckt cc TOP BOT\n"
        "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=6.5\n"
        "XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=6.5\n"
        ".ends cc\n"
    )


def test_netlist_with_dummies():
    lines = netlist("cc", Params(29.995, 2.0, 1, 2, dummies=True)).text().splitlines()
    assert lines[0] == ".subckt cc TOP BOT"
    assert lines[1:3] == [f"XC{n} TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.995 l=2" for n in (1, 2)]
    # a ring of 3 x 4 places around the 1 x 2 block
    assert lines[3:-1] == [f"XCD{n} BOT BOT sky130_fd_pr__cap_mim_m3_1 w=29.995 l=2" for n in range(1, 11)]
    assert lines[-1] == ".ends cc"


# CAPACITANCE
@pytest.mark.parametrize("params, corner, femtofarads", [
    (Params(5.0, 5.0, 1, 1), "high", 2.23 * (5 + 0.245) ** 2),
    (PLAIN, "typ", 4 * 2.0 * (7 + 0.15) ** 2),
    (Params(5.0, 5.0, 1, 1, dummies=True), "low", 1.78 * (5 + 0.055) ** 2),
])
def test_capacitance_by_hand(params, corner, femtofarads):
    assert capacitance(params, corner) == pytest.approx(femtofarads * FEMTO, rel=1e-3)


@pytest.mark.parametrize("corner, cap", [("tt", "typ"), ("ss", "high"), ("ff", "low")])
def test_capacitance_matches_the_kit_model(tmp_path, corner, cap):
    assert models.corner(corner).cap == cap
    params = Params(4.0, 6.5, 2, 3, dummies=True)
    deck = "\n".join([
        f"mim array at {corner}",
        models.header(models.corner(corner)).rstrip(),
        netlist("array", params).text().rstrip(),
        "Xarray top 0 array",
        "Vtop top 0 dc 0 ac 1",
        ".control", "ac lin 1 1meg 1meg", "let c = mag(i(vtop)) / (2 * pi * 1e6)", "print c", ".endc", ".end", ""])
    found = spice.values(spice.run(deck, tmp_path, "mim"))
    assert found["c"] == pytest.approx(capacitance(params, cap), rel=1e-6)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner = 'nokit': allowed are typ, high, low"):
        capacitance(PLAIN, "nokit")


def kit_copy(tmp_path, monkeypatch, edit=None):
    """A kit tree in tmp_path with the high capacitor parameters copied and edited, or left out if edit is None."""
    folder = tmp_path / models.COMBINED
    (folder / "continuous").mkdir(parents=True)
    shutil.copy(models.combined() / "sky130.lib.spice", folder)
    if edit is not None:
        text = (models.combined() / "continuous" / HIGH_FILE).read_text()
        edited = edit(text)
        assert edited != text
        (folder / "continuous" / HIGH_FILE).write_text(edited)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_parameter_file_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    with pytest.raises(models.ModelError, match=f"{HIGH_FILE}: No such file or directory, so no MiM capacitance"):
        capacitance(PLAIN, "high")


CA_SHIFT = "{2e-15+corner_factor*2.299999999999998e-16}"


@pytest.mark.parametrize("old, new, message", [
    (".param sw_cap_mim_dw", "* .param sw_cap_mim_dw", "sw_cap_mim_dw is set 0 times, not once"),
    (".param sw_cap_mim_dw", ".param sw_cap_mim_ca = 1e-15\n.param sw_cap_mim_dw", "sw_cap_mim_ca is set 2 times"),
    (CA_SHIFT, "{2e-15*corner_factor}", "sw_cap_mim_ca = .* is not of the form"),
    (CA_SHIFT, "{2e-1x5+corner_factor*2.299999999999998e-16}", "sw_cap_mim_ca = .* is not of the form"),
    (CA_SHIFT, "2e-15", "sw_cap_mim_ca = .* is not of the form"),
    ("AGAUSS(0,2.4e-08,1)", "AGAUSS(0,2.4e-08,1)*2", "sw_cap_mim_dw = .* is not of the form"),
    (CA_SHIFT, "{-2e-15+corner_factor*0.0}", "sw_cap_mim_ca = -2e-15 is not positive"),
])
def test_bad_parameter_line_fails(tmp_path, monkeypatch, old, new, message):
    kit_copy(tmp_path, monkeypatch, lambda text: text.replace(old, new, 1))
    with pytest.raises(models.ModelError, match=f"{HIGH_FILE}: {message}"):
        capacitance(PLAIN, "high")


# DRAWN ARRAY
def drawn(tmp_path, params):
    write("array", lambda layout, name: mim_array(layout, name, params), tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "array.gds"))
    return layout, layout.top_cell()


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def sizes(capm, dbu):
    return sorted((round(polygon.bbox().width() * dbu, 3), round(polygon.bbox().height() * dbu, 3))
                  for polygon in capm.each())


def test_drawn_units_and_vias(tmp_path):
    layout, cell = drawn(tmp_path, PLAIN)
    capm = region(layout, cell, tech.CAPM)
    via3 = region(layout, cell, tech.VIA3)
    assert sizes(capm, layout.dbu) == [(7.0, 7.0)] * 4
    # 17 cuts at 0.4 um pitch fill the 6.6 um inside the 0.2 um inset, 17 x 17 a unit
    assert via3.count() == 4 * 17 * 17
    assert (via3 - capm.sized(-round(0.14 / layout.dbu))).is_empty()
    assert region(layout, cell, tech.MET3).merged().count() == 1


def test_drawn_dummy_ring(tmp_path):
    layout, cell = drawn(tmp_path, RINGED)
    capm = region(layout, cell, tech.CAPM)
    via3 = region(layout, cell, tech.VIA3)
    assert sizes(capm, layout.dbu) == [(5.0, 5.0)] * 16
    # 12 x 12 cuts over each 5 um unit, and a row of 12 in each dummy's 5 um tab
    assert via3.inside(capm).count() == 16 * 12 * 12
    ties = via3.outside(capm)
    assert ties.count() == 12 * 12
    assert capm.separation_check(ties, round(0.14 / layout.dbu)).is_empty()


def labels(layout, cell):
    found = {}
    for conductor in (tech.MET3, tech.MET4):
        for shape in cell.shapes(layout.layer(*tech.LABEL_OF[conductor])).each():
            found[shape.text.string] = (conductor, db.Point(shape.text.x, shape.text.y))
    return found


def trace(layout, cell, cut=None):
    """Nets with the via3 over capm left out, as they land on the top plate and not on met3."""
    capm = region(layout, cell, tech.CAPM)
    via3 = cell.shapes(layout.layer(*tech.VIA3))
    ties = db.Region(via3).outside(capm)
    if cut is not None:
        ties = ties.not_interacting(db.Region(cut))
    via3.clear()
    via3.insert(ties)
    return Nets(layout, cell), capm


def plate_nets(layout, cell, cut=None):
    """Net of each dummy's and each active unit's met4, and those of the two labels."""
    nets, capm = trace(layout, cell, cut)
    named = {name: nets.at(conductor, point) for name, (conductor, point) in labels(layout, cell).items()}
    active = db.Box(*(round(value / layout.dbu) for value in ACTIVE_BOX))
    units = {"dummy": [], "active": []}
    for polygon in capm.each():
        centre = polygon.bbox().center()
        units["active" if active.contains(centre) else "dummy"].append(nets.at(tech.MET4, centre))
    return named, units


def test_dummies_are_tied_to_the_bottom_plate(tmp_path):
    named, units = plate_nets(*drawn(tmp_path, RINGED))
    assert None not in named.values() and named["TOP"] != named["BOT"]
    assert units["dummy"] == [named["BOT"]] * 12
    assert units["active"] == [named["TOP"]] * 4


def test_dummy_without_its_tie_is_found(tmp_path):
    layout, cell = drawn(tmp_path, RINGED)
    corner = db.Box(*(round(value / layout.dbu) for value in (-6.2, -7.0, -1.2, -6.2)))
    named, units = plate_nets(layout, cell, cut=corner)
    assert units["dummy"].count(named["BOT"]) == 11
