import math

import numpy as np
import pytest

from brelay.opamp import schematic
from brelay.primitives import row
from brelay.sizing import measure, model

POINTS = model.POINTS


# TWO-POLE LOOP
def chain(gm, gds, cap):
    """Three common-source stages from INN to OUT; the middle one has no capacitance, so two poles remain."""
    nets = [("N1", "INN", "VSS", "VSS"), ("X", "N1", "VSS", "VSS"), ("OUT", "X", "VSS", "VSS")]
    devices, ops = [], {}
    for k, (nets_k, gm_k, gds_k) in enumerate(zip(nets, gm, gds)):
        device = model.Device(f"m{k}.XM1", "nfet_01v8_lvt", nets_k, np.ones(1), np.ones(1), np.ones(1))
        devices.append(device)
        zero = np.zeros((1, 1))
        ops[device.name] = dict({"gm": np.full((1, 1), gm_k), "gds": np.full((1, 1), gds_k), "gmbs": zero,
                                 "cdb": zero, "csb": zero}, **{key: zero for key in model.CAPACITANCES})
    capacitors = [((net, "VSS"), np.array([value])) for net, value in cap.items()]
    return devices, ops, capacitors


def by_hand(gain, p1, p2):
    """UGF in Hz and phase margin in degrees of gain / ((1 + s/p1) (1 + s/p2)), poles in Hz."""
    f = p1 * gain
    for _ in range(200):
        f = gain / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) * f
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


GM, GDS = (1.0, 1e-3, 4e-3), (1.0, 1e-5, 2e-5)  # N1 is a unity inverter with no pole
CAP = {"X": 100e-12, "OUT": 2e-15}


def test_two_pole_loop_against_hand_figures():
    devices, ops, capacitors = chain(GM, GDS, CAP)
    loop = model.loop_gain(devices, ops, capacitors, (1, 1))[0, 0]
    found = measure.loop_figures(model.FREQUENCY, loop)

    gain = math.prod(gm / gds for gm, gds in zip(GM, GDS))
    p1, p2 = sorted((GDS[1] / (2 * math.pi * CAP["X"]), GDS[2] / (2 * math.pi * CAP["OUT"])))
    ugf, margin = by_hand(gain, p1, p2)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_gain_is_positive_at_dc():
    devices, ops, capacitors = chain(GM, GDS, CAP)
    loop = model.loop_gain(devices, ops, capacitors, (1, 1))[0, 0]
    assert loop[0].real > 0 and abs(loop[0].imag) < 1e-3 * abs(loop[0])


# JUDGEMENT
def figures(**changes):
    """Nine points that hold every constraint, with changes {point: {figure: value}}."""
    found = {}
    for point in POINTS:
        found[point] = {"dc_gain_db": 70.0, "ugf_mhz": 230.0, "phase_margin_deg": 60.0, "idd_ma": 1.2,
                        "saturation_v": 0.12, "mirror_ratio": 0.5, "gm": {}, "gds": {}}
    for point, values in changes.items():
        found[point].update(values)
    return found


@pytest.fixture
def recorded():
    return "b", schematic.load()["b"]


def judged(recorded, points, window=(0.5, 0.8)):
    variant, sizing = recorded
    devices = schematic.devices(variant, sizing)
    for figures_at in points.values():
        figures_at["gm"] = {f"{d.instance}.{d.line}": 1e-3 for d in devices}
        figures_at["gds"] = {f"{d.instance}.{d.line}": 1e-6 for d in devices}
    return model.judge(variant, sizing, points, [], window, 0.65)


def test_holding_candidate_is_feasible(recorded):
    found = judged(recorded, figures())
    assert found.feasible, found.failed


@pytest.mark.parametrize("order", [(("ss", -40), ("ff", 125)), (("ff", 125), ("ss", -40))])
def test_worst_of_nine_points_in_both_orders(recorded, order):
    low, lower = order
    points = figures()
    points[low]["ugf_mhz"] = 220.0
    points[lower]["ugf_mhz"] = 215.0
    points[low]["idd_ma"] = 1.3
    points[lower]["idd_ma"] = 1.4
    found = judged(recorded, points)
    assert found.worst["ugf_mhz"] == (215.0, lower)
    assert found.worst["idd_ma"] == (1.4, lower)


def test_device_a_millivolt_under_its_margin_is_infeasible(recorded):
    points = figures()
    points[("tt", 27)]["saturation_v"] = measure.SATURATION_V - 1e-3
    found = judged(recorded, points)
    assert not found.feasible and found.failed == ["saturation"]


def test_a_millivolt_over_its_margin_holds(recorded):
    points = figures()
    points[("tt", 27)]["saturation_v"] = measure.SATURATION_V + 1e-3
    assert judged(recorded, points).feasible


def test_empty_window_is_infeasible(recorded):
    found = judged(recorded, figures(), window=None)
    assert not found.feasible and found.failed == ["window"]


def test_unjudged_point_is_infeasible(recorded):
    points = figures()
    points[("ff", -40)]["error"] = "loop gain: no unity crossing"
    found = judged(recorded, points)
    assert not found.feasible and found.unjudged == ["ff, -40 C: loop gain: no unity crossing"]


def test_structures_must_match_in_a_batch(recorded):
    variant, sizing = recorded
    other = dict(sizing, sink_kind="plain")
    with pytest.raises(model.ModelError, match="structures"):
        model.fields(variant, [sizing, other])


@pytest.mark.parametrize("variant", schematic.VARIANTS)
def test_circuit_matches_the_netlist_writer(variant):
    sizing = schematic.load()[variant]
    ours = {device.name: device for device in model.circuit(variant, sizing, model.fields(variant, [sizing]))}
    theirs = {f"{device.instance}.{device.line}": device for device in schematic.devices(variant, sizing)}
    assert set(ours) == set(theirs)
    for name, device in theirs.items():
        assert (ours[name].model, ours[name].nets) == (device.model, device.nets)
        assert (ours[name].w[0], ours[name].l[0], ours[name].m[0]) == pytest.approx((device.w, device.l, device.m))
        geometry = row.diffusion(device.model, ours[name].w, ours[name].m, ours[name].row_kind)
        assert tuple(geometry[key][0] for key in row.KEYS) == pytest.approx(device.junctions, rel=1e-9), name


def test_charge_matrix_conserves_charge():
    rng = np.random.default_rng(3)
    op = {key: rng.uniform(1e-15, 5e-15) for key in model.CAPACITANCES}
    rows = np.array(model.charges(op), dtype=float)
    assert np.allclose(rows.sum(axis=1), 0, atol=1e-27)
    assert np.allclose(rows.sum(axis=0), 0, atol=1e-27)


def test_reciprocal_charges_give_a_symmetric_matrix():
    op = dict(cgg=6.0, cgs=3.0, cgd=1.0, cdg=1.0, cdd=2.5, cds=1.0, cbg=2.0, cbd=0.5, cbs=0.7)
    rows = np.array(model.charges(op), dtype=float)
    assert np.allclose(rows, rows.T)


# AGAINST SIGNOFF'S BENCHES
def signoff_sim(bench, variant):
    import re
    import subprocess
    from brelay.sim.models import ROOT
    done = subprocess.run(["signoff", "sim", "signoff/miller_opamp.toml", bench, "--schematic", "--corner", "tt",
                           "-D", f"variant={variant}"], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^(\w+) tt cload=1e-12 temp=27: (.*)$", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    return {key: float(value) for key, value in (pair.split("=") for pair in found[2].split(", "))}


@pytest.fixture(scope="module")
def recorded_b(tt_tables):
    sizing = schematic.load()["b"]
    found = model.evaluate("b", [sizing], folder=tt_tables, points=[("tt", 27)],
                           vcm=np.array([sizing["vcm"]]))[0]
    return found.points[("tt", 27)]


def test_model_against_the_loop_bench(recorded_b):
    # no parasitic set, as the bench has none
    bench = signoff_sim("loop", "b")
    assert recorded_b["dc_gain_db"] == pytest.approx(bench["dc_gain_db"], abs=3)
    assert recorded_b["ugf_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.2)
    assert recorded_b["phase_margin_deg"] == pytest.approx(bench["phase_margin_deg"], abs=8)


def test_model_against_the_supply_bench(recorded_b):
    assert recorded_b["idd_ma"] == pytest.approx(signoff_sim("supply", "b")["idd_ma"], rel=0.05)
