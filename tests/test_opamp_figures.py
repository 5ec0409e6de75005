import math

import pytest

from brelay.opamp import schematic
from brelay.sim import bench, models, nulling, spice
from brelay.sim.models import ROOT

BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3  # channel noise factor in saturation, long-channel value
FOLLOWER = """VDD vdd 0 {{vdd}}
IBIAS vdd ibias 10u
VINP inp 0 dc {vcm:g} ac 1
CLOAD out 0 {{cload}}
"""


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    variant = schematic.chosen()
    sizing = schematic.load()[variant]
    path = tmp_path_factory.mktemp("netlist") / f"miller_opamp_{variant}.spice"
    path.write_text(schematic.netlist(variant, sizing))
    return variant, sizing, path


def own_deck(title, netlist, body, control, vcm=None):
    corner = models.corner("tt")
    vcm = schematic.load()[schematic.chosen()]["vcm"] if vcm is None else vcm
    return (f"{title}\n{models.header(corner, 27)}.param cload=1e-12\n.include {netlist}\n"
            f"{FOLLOWER.format(vcm=vcm)}{body}\n.control\n{control}\n.endc\n.end\n")


# SUPPLY CURRENT
def test_supply_current_is_the_sum_of_branch_currents(tmp_path, chosen):
    variant, sizing, netlist = chosen
    figures = bench.run(BENCHES / "supply.sp", netlist, models.corner("tt"), tmp_path / "bench", 27)

    # each primitive's VDD pin through an ammeter of its own
    lines, meters = [], []
    for instance, subckt, nets in schematic.parts(variant, sizing):
        nets = [{"INP": "inp", "INN": "out", "OUT": "out", "VSS": "0", "IBIAS": "ibias"}.get(net, f"n_{net}")
                for net in nets]
        if "n_VDD" in nets:
            nets = [f"vdd_{instance}" if net == "n_VDD" else net for net in nets]
            lines.append(f"Vmeter_{instance} vdd vdd_{instance} 0")
            meters.append(f"i(vmeter_{instance})")
        lines.append(f"X{instance} {' '.join(nets)} {subckt.name}")
    prints = "\n".join(f"print {meter}" for meter in meters)
    log = spice.run(own_deck("branch currents", netlist, "\n".join(lines), f"op\n{prints}"), tmp_path / "own", "branches")
    found = spice.values(log)
    assert meters and all(meter in found for meter in meters)
    branches = 10e-6 + sum(found[meter] for meter in meters)
    assert figures["idd_ma"] == pytest.approx(branches * 1e3, rel=0.002)


# NOISE
def gm_sums(log, prefixes):
    table = nulling.table(log)
    return [sum(values["gm"] for name, values in table.items() if name.startswith(prefix)) for prefix in prefixes]


@pytest.fixture(scope="module")
def noise_and_gm(tmp_path_factory, chosen):
    """The noise bench's figure and the summed gm of pair, load and one bleed source, at tt and 27 C."""
    _, sizing, netlist = chosen
    folder = tmp_path_factory.mktemp("noise")
    figures = bench.run(BENCHES / "noise.sp", netlist, models.corner("tt"), folder / "bench", 27)
    log = spice.run(own_deck("gm of pair, load and bleed", netlist,
                             "XDUT inp out out ibias vdd 0 miller_opamp", "op\nshow m : gm gds"), folder / "own", "gm")
    load = "xdut.xload.xmin_" if sizing["load_kind"] == "cascode" else "xdut.xm3."
    return figures["noise_nv_rthz"], gm_sums(log, ("xdut.xpair.xm1_", load, "xdut.xbleed1."))


# D, with five bleed units a side, read 1.81 times this floor while it was the chosen variant (see the next case)
def test_noise_lies_above_the_thermal_floor_of_pair_and_load(noise_and_gm):
    noise, (gm1, gm3, _) = noise_and_gm
    assert gm1 > 0 and gm3 > 0

    # both halves of the pair and of the load, each device 4 k T gamma gm, referred to the input by gm1
    floor = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * GAMMA / gm1 * (1 + gm3 / gm1)) * 1e9
    # Flicker noise and the models' excess channel noise lie on top of the floor, 1.46 times it at the first sizing.
    assert 1.0 <= noise / floor <= 1.8


def test_noise_lies_above_the_thermal_floor_of_pair_load_and_bleed(noise_and_gm, chosen):
    noise, (gm1, gm3, bleed) = noise_and_gm
    assert gm1 > 0 and gm3 > 0 and (bleed > 0) == (chosen[1]["bleed"]["units"] > 0)

    # as above, with each bleed source's 4 k T gamma gm on its first-stage node
    floor = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * GAMMA / gm1 * (1 + (gm3 + bleed) / gm1)) * 1e9
    assert 1.0 <= noise / floor <= 1.8


# NULLING FIGURE
def test_rz_gm6_of_the_post_script_against_device_runs(tmp_path):
    sizing = schematic.load()["b"]
    netlist = tmp_path / "miller_opamp_b.spice"
    netlist.write_text(schematic.netlist("b", sizing))
    corner = models.corner("tt")
    log = spice.run(bench.deck(BENCHES / "loop.sp", netlist, corner, 27, vcm=sizing["vcm"]), tmp_path / "loop", "loop")
    figure = nulling.rz_gm6(log, netlist.read_text())

    # operating point of the follower, then M6 and MZ alone at it, each moved by 1 mV about it
    nodes = ("xdut.x", "xdut.vz", "out")
    found = spice.values(spice.run(own_deck("nodes", netlist, "XDUT inp out out ibias vdd 0 miller_opamp",
                                            "op\n" + "\n".join(f"print v({node})" for node in nodes), sizing["vcm"]),
                                   tmp_path / "nodes", "nodes"))
    x, vz, out = (found[f"v({node})"] for node in nodes)
    devices = f"""Vsupply vdd 0 1.2
Xup out_up g_up vdd vdd miller_opamp_m6
Xdown out_down g_down vdd vdd miller_opamp_m6
Vup g_up 0 {x + 0.5e-3:.9g}
Vdown g_down 0 {x - 0.5e-3:.9g}
Vout_up out_up 0 {out:.9g}
Vout_down out_down 0 {out:.9g}
Xzplus y_plus z_gate x_node 0 miller_opamp_mz
Xzminus y_minus z_gate x_node 0 miller_opamp_mz
Vzgate z_gate 0 {vz:.9g}
Vx x_node 0 {x:.9g}
Vyplus y_plus 0 {x + 0.5e-3:.9g}
Vyminus y_minus 0 {x - 0.5e-3:.9g}
"""
    corner_lines = models.header(corner, 27)
    deck = (f"devices alone\n{corner_lines}.include {netlist}\n{devices}"
            ".control\nop\nlet gm6 = (i(vout_down) - i(vout_up))/1m\nlet gz = (i(vyminus) - i(vyplus))/1m\n"
            "print gm6 gz\n.endc\n.end\n")
    values = spice.values(spice.run(deck, tmp_path / "devices", "devices"))
    assert values["gm6"] > 0 and values["gz"] > 0
    assert figure == pytest.approx(values["gm6"] / values["gz"], rel=0.05)
