import copy
import statistics
import threading
import tomllib

import numpy as np
import pytest

from brelay.opamp import schematic
from brelay.sim import bench, models, offset, spice
from brelay.sim.models import ROOT
from brelay.sizing import batch, measure
from test_sizing_measure import judged as synthetic, reduced, small_signal, two_pole

START = tomllib.loads((ROOT / "sizing" / "start.toml").read_text())
HAND = tomllib.loads((ROOT / "sizing" / "hand.toml").read_text())
PARASITICS = tomllib.loads((ROOT / "sizing" / "study.toml").read_text())["parasitics"]
CORNERS = [models.corner(name) for name in ("tt", "ss", "ff")]


def sizing(variant, **changes):
    found = copy.deepcopy(HAND[variant] if variant in HAND else START[variant])
    for key, value in changes.items():
        if "." in key:
            part, name = key.split(".")
            found[part][name] = value
        else:
            found[key] = value
    return schematic.check(variant, found)


def one_point(tmp_path, variant, size, corner, temp):
    """The study's reduced sweep of one candidate at one point."""
    candidate = batch.Candidate(0, variant, size, schematic.devices(variant, size))
    process = batch.Process(tmp_path, batch.deck(models.corner(corner), [candidate], tmp_path, PARASITICS))
    try:
        table = batch.phase_sweeps(process, [candidate], [temp])[temp]
    finally:
        process.close()
    return candidate, table, measure.reduce(candidate.devices, table, "xdut0", batch.GRID)


def judged(tmp_path, variant, size):
    found = batch.evaluate([batch.Candidate(0, variant, size)], CORNERS, tmp_path, threading.Semaphore(3),
                           PARASITICS)[0]
    assert not isinstance(found, str), found
    return found


def margin_at(reduced, vcm):
    return measure.at(batch.GRID, reduced["saturation"], vcm)


# R1 AND R15, ON THE JUDGEMENT ITSELF
def test_r1_one_device_at_40_mv_is_rejected():
    found = synthetic(saturation=0.040)
    assert not found["feasible"] and found["constraints"]["saturation"] > 0


def test_r15_empty_window_is_rejected():
    points = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)]
    placed = {"vcm": 0.6, "low": None, "high": None, "needed": 0.11, "sigma_mv": 1.0, "best_slack": -0.02}
    found = measure.judge(placed, {p: reduced() for p in points},
                          {p: small_signal(two_pole(70, 260, 70)) for p in points}, 5000.0)
    assert not found["feasible"] and found["constraints"]["window"] > 0


# R13: C'S WELL FROM A REPLICA
def pair_spread(tmp_path, size, vcm=0.4):
    """VSG and |VTH| of a pair finger at ss, -40 C less those at ff, 125 C, in the follower at vcm."""
    tmp_path.mkdir()
    netlist = tmp_path / "c.spice"
    netlist.write_text(schematic.netlist("c", size))
    device = "@m.xdut.xpair.xm1_1.msky130_fd_pr__pfet_01v8_lvt"
    found = []
    for corner, temp in (("ss", -40), ("ff", 125)):
        deck = (f"pair of C\n{models.header(models.corner(corner), temp)}.include {netlist}\nVDD vdd 0 1.2\n"
                f"IBIAS vdd ibias 10u\nVINP inp 0 {vcm}\nXDUT inp out out ibias vdd 0 miller_opamp\nCLOAD out 0 1p\n"
                f".control\nop\nprint v(xdut.tail) {device}[vth]\n.endc\n.end\n")
        values = spice.values(spice.run(deck, tmp_path / f"{corner}{temp}", "op"))
        found.append((values["v(xdut.tail)"] - vcm, abs(values[f"{device}[vth]"])))
    return found[0][0] - found[1][0], found[0][1] - found[1][1]


def test_r13_well_from_a_replica_narrows_the_pair_spread(tmp_path):
    replica = sizing("c", well_kind="replica")
    tail = copy.deepcopy(replica)
    tail["well_kind"] = "tail"
    del tail["vw"]
    vsg_replica, vth_replica = pair_spread(tmp_path / "replica", replica)
    vsg_tail, vth_tail = pair_spread(tmp_path / "tail", tail)
    assert vth_replica < vth_tail - 0.1
    assert vsg_replica < vsg_tail - 0.05


# R22: BIAS MIRRORS OF WHOLE UNITS CARRY THEIR RATIO
def test_r22_tail_current_at_ss_minus_40_follows_its_ratio(tmp_path):
    size = sizing("a")
    candidate, table, reduced = one_point(tmp_path, "a", size, "ss", -40)
    tail = next(d for d in candidate.devices if d.instance == "bias" and d.nets[0] == "TAIL")
    current = measure.at(batch.GRID, np.abs(np.interp(batch.GRID, table["v(vsw)"],
                                                      table[f"@{tail.path('xdut0')}[id]"])), 0.9)
    assert current == pytest.approx(size["bias"]["tail"] * batch.IBIAS, rel=0.05)


# R24: D WITH A CASCODED TAIL AT VCM 0.35 V
def device_margin(candidate, table, instance, line, vcm):
    device = next(d for d in candidate.devices if (d.instance, d.line) == (instance, line))
    get = lambda quantity: np.abs(table[f"@{device.path('xdut0')}[{quantity}]"])  # noqa: E731
    return float(np.interp(vcm, table["v(vsw)"], get("vds") - get("vdsat")))


def test_r24_cascoded_tail_of_d_at_low_vcm_is_rejected(tmp_path):
    plain, plain_table, _ = one_point(tmp_path / "plain", "d", sizing("d"), "ss", -40)
    cascoded, table, _ = one_point(tmp_path / "cascoded", "d", sizing("d", tail_kind="cascode"), "ss", -40)
    # the tail's cascode, and the tail's one device when plain
    assert device_margin(cascoded, table, "bias", "XMCOUT1_1", 0.35) < measure.SATURATION_V
    assert device_margin(plain, plain_table, "bias", "XMOUT1_1", 0.35) > \
        device_margin(cascoded, table, "bias", "XMCOUT1_1", 0.35)


# R25: D WITH A LONG LOAD
def test_r25_d_with_a_20_2_load_is_rejected(tmp_path):
    found = judged(tmp_path, "d", sizing("d", **{"load.w": 20.0, "load.l": 2.0, "load.cascode_l": 2.0}))
    assert not found["feasible"]


# R26: LVT CASCODES ON A REPLICA TO VSS
def test_r26_lvt_cascodes_on_a_vss_referred_replica_are_rejected(tmp_path):
    size = sizing("d", vbn_ref="rail", **{"cascode.model": "nfet_01v8_lvt", "vbn.model": "nfet_01v8_lvt"})
    found = judged(tmp_path, "d", size)
    assert not found["feasible"]
    assert found["constraints"]["saturation"] > 0


# R32: A BLED MIRROR UNDER ITS FLOOR
def test_r32_bled_mirror_under_its_floor_at_low_vcm_is_rejected(tmp_path):
    # 7 of the 8 units of each half bled, as the review's candidate bled 91 to 96 percent
    size = sizing("d", **{"bleed.units": 7})
    _, _, reduced = one_point(tmp_path, "d", size, "ss", -40)
    vcm = size["vcm"]
    ratio = measure.at(batch.GRID, reduced["mirror"], vcm - measure.EDGE_V) / \
        measure.at(batch.GRID, reduced["floor"], vcm - measure.EDGE_V) * measure.MIRROR_FLOOR
    assert ratio < measure.MIRROR_FLOOR


# R27: THE NATIVE DEVICE'S COEFFICIENT
def test_r27_native_coefficient_at_w_10():
    assert offset.avt("nfet_03v3_nvt", 10.0) == pytest.approx(8.22, abs=0.01)


NATIVE = (10.0, 0.9, 100)  # w, l, count


@pytest.fixture(scope="module")
def native_monte_carlo(tmp_path_factory):
    """100 native devices, drain at 0.6 V, gate at 0.3 V: each one's current, gm and threshold."""
    w, l, count = NATIVE
    lines = ["native threshold mismatch", models.header(models.corner("tt"), 27, seed=7).rstrip(),
             "VD d 0 0.6", "VG g 0 0.3"]
    lines += [f"VM{k} d d{k} 0\nX{k} d{k} g 0 0 sky130_fd_pr__nfet_03v3_nvt w={w:g} l={l:g}" for k in range(count)]
    lines += [".control", "op"] + [f"print i(vm{k}) @m.x{k}.msky130_fd_pr__nfet_03v3_nvt[gm] "
                                   f"@m.x{k}.msky130_fd_pr__nfet_03v3_nvt[vth]" for k in range(count)]
    lines += [".endc", ".end", ""]
    found = spice.values(spice.run("\n".join(lines), tmp_path_factory.mktemp("native"), "native"))
    device = "@m.x{}.msky130_fd_pr__nfet_03v3_nvt[{}]"
    return ([found[f"i(vm{k})"] for k in range(count)], [found[device.format(k, "gm")] for k in range(count)],
            [found[device.format(k, "vth")] for k in range(count)])


@pytest.mark.xfail(reason="listed miss: the Monte Carlo reads 3.28 mV against 2.74 mV estimated (20 percent over); "
                          "the current mismatch holds more than the threshold, see doc/sizing.md", strict=False)
def test_r27_native_monte_carlo_with_the_drain_held(native_monte_carlo):
    # sigma of the threshold taken as sigma(I) / gm
    w, l, _ = NATIVE
    currents, gm, _ = native_monte_carlo
    sigma = statistics.stdev(currents) / statistics.mean(gm) * 1e3
    assert sigma == pytest.approx(offset.vth_sigma(w, l, "nfet_03v3_nvt"), rel=0.15)


def test_r27_native_threshold_monte_carlo_with_the_drain_held(native_monte_carlo):
    # the threshold read from each device; sigma(I)/gm above also holds the current factor's mismatch, which the
    # estimate leaves out
    w, l, _ = NATIVE
    sigma = statistics.stdev(native_monte_carlo[2]) * 1e3
    assert sigma == pytest.approx(offset.vth_sigma(w, l, "nfet_03v3_nvt"), rel=0.15)


# R33: THE OFFSET ESTIMATE OF A BLED CANDIDATE
def test_r33_offset_estimate_of_a_bled_candidate_against_monte_carlo(tmp_path):
    size = sizing("d", **{"bleed.units": 3})
    candidate, _, reduced = one_point(tmp_path / "sweep", "d", size, "tt", 27)
    vcm = size["vcm"]
    estimate = measure.offset_sigma(candidate.devices,
                                    {d: measure.at(batch.GRID, reduced["gm"][d], vcm) for d in candidate.devices},
                                    {d: measure.at(batch.GRID, reduced["gds"][d], vcm) for d in candidate.devices})
    netlist = tmp_path / "d.spice"
    netlist.write_text(schematic.netlist("d", size))
    offsets = [bench.run(ROOT / "benches" / "offset.sp", netlist, models.corner("tt"), tmp_path / f"s{seed}", 27,
                         seed=seed, vcm=vcm)["offset_mv"] for seed in range(1, 41)]
    assert statistics.stdev(offsets) == pytest.approx(estimate, rel=0.25)


# R36: UNITS AS INSTANCES OR MULT
def test_r36_units_are_instances_or_mult():
    size = sizing("a")
    units = size["bias"]["tail"] * size["bias"]["fingers"]
    plain = schematic.netlist("a", size)
    body = plain.split(".subckt miller_opamp_bias ")[1].split(".ends")[0]
    assert sum(1 for line in body.splitlines() if line.startswith("XMOUT1_")) == units
    merged = schematic.netlist("a", size, merge=True)
    body = merged.split(".subckt miller_opamp_bias ")[1].split(".ends")[0]
    line = next(line for line in body.splitlines() if line.startswith("XMOUT1_"))
    assert f"mult={units} m={units}" in line
