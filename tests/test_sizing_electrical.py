import copy

import pytest

from brelay.opamp import schematic
from brelay.sim import models, spice
from brelay.sizing import electrical, model


def candidate_of(variant, folder):
    """The recorded best of a topology in electrical variables, widths and finger counts taken out."""
    sizing = schematic.load()[variant]
    found = electrical.electrical(variant, sizing, folder)
    for part, value in found.items():
        if isinstance(value, dict) and part not in ("cc", "replica", "bleed"):
            for key in ("w", "cascode_w", "fingers"):
                value.pop(key, None)
    return found


@pytest.fixture(scope="module")
def drawn(tt_tables):
    candidate = candidate_of("b", tt_tables)
    return candidate, electrical.sizing_of("b", candidate, electrical.entries("b"), tt_tables)


def test_density_that_needs_a_finger_under_the_least_width_is_rejected(tt_tables):
    candidate = candidate_of("b", tt_tables)
    candidate["pair"]["density"] *= 40  # 2 fingers then fall under the pair's 1 um
    with pytest.raises(electrical.Undrawable, match=r"pair\.w: .* under the least of 1 um"):
        electrical.sizing_of("b", candidate, electrical.entries("b"), tt_tables)


def test_width_past_the_finger_rules_is_rejected(tt_tables):
    candidate = candidate_of("b", tt_tables)
    candidate["pair"]["density"] /= 40  # more than 32 fingers of 10 um
    with pytest.raises(electrical.Undrawable, match=r"pair\.w: .* needs more than 32 fingers"):
        electrical.sizing_of("b", candidate, electrical.entries("b"), tt_tables)


def test_load_left_without_current_is_rejected(tt_tables):
    candidate = candidate_of("d", tt_tables)
    candidate["bleed"]["units"] = 40
    with pytest.raises(electrical.Undrawable, match="load: carries"):
        electrical.sizing_of("d", candidate, electrical.entries("d"), tt_tables)


def test_length_off_the_search_is_rejected(tt_tables):
    candidate = candidate_of("b", tt_tables)
    candidate["second"]["l"] = 0.3
    with pytest.raises(electrical.Undrawable, match=r"second\.l = 0\.3 um"):
        electrical.sizing_of("b", candidate, electrical.entries("b"), tt_tables)


def test_drawn_sizing_is_written_by_the_netlist_writer(drawn):
    _, sizing = drawn
    assert schematic.check("b", copy.deepcopy(sizing))
    assert ".subckt miller_opamp " in schematic.netlist("b", sizing)


def test_drawn_devices_give_back_their_density_in_ngspice(drawn, tt_tables, tmp_path):
    candidate, sizing = drawn
    f = model.fields("b", [sizing])
    devices = model.circuit("b", sizing, f)
    bias = model.Bias("b", sizing, devices, model.Point("tt", 27, tt_tables), f["vcm"][:, None]).solve()
    assert not bias.bad.any()

    # an operating point of the follower on the written netlist
    (tmp_path / "dut.spice").write_text(schematic.netlist("b", sizing, merge=True))
    listed = schematic.devices("b", sizing)
    prints = [f"print @{device.path('xdut')}[id]" for device in listed]
    deck = "\n".join([
        "operating point of the drawn candidate", models.header(models.corner("tt")).rstrip(),
        ".include dut.spice", "VDD vdd 0 1.2", "IB vdd ib 10u", f"VINP inp 0 {sizing['vcm']:g}",
        "XDUT inp out out ib vdd 0 miller_opamp", ".control", "op", *prints, ".endc", ".end", ""])
    found = spice.values(spice.run(deck, tmp_path))
    for device in listed:
        name = f"{device.instance}.{device.line}"
        ngspice = abs(found[f"@{device.path('xdut')}[id]"]) / (device.w * device.m)
        ours = float(bias.current[name][0, 0]) / (device.w * device.m)
        assert ours == pytest.approx(ngspice, rel=0.05), name
    # the sized parts' densities are the candidate's
    for part, name in electrical.first({f"{d.instance}.{d.line}" for d in listed}).items():
        if "density" in candidate.get(part, {}):
            device = next(d for d in listed if f"{d.instance}.{d.line}" == name)
            ngspice = abs(found[f"@{device.path('xdut')}[id]"]) / (device.w * device.m)
            assert ngspice == pytest.approx(candidate[part]["density"], rel=0.05), part


def test_rz_gm6_of_the_drawn_nulling_device(drawn, tt_tables):
    candidate, sizing = drawn
    f = model.fields("b", [sizing])
    devices = model.circuit("b", sizing, f)
    bias = model.Bias("b", sizing, devices, model.Point("tt", 27, tt_tables), f["vcm"][:, None]).solve()
    ops = bias.operating()
    ratio = float(ops["m6.XM1"]["gm"][0, 0] / ops["mz.XM1"]["gds"][0, 0])
    # whole fingers on the 5 nm grid move it a little
    assert ratio == pytest.approx(candidate["nulling"]["rz_gm6"], rel=0.1)
