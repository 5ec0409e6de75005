import math
import pathlib
import shutil

import pytest

from brelay.build import write
from brelay.cells import CELLS
from brelay.sim import characterise, spice

MODEL = pathlib.Path(__file__).parent / "cases" / "mirror_model.spice"

# stand-ins of mirror_model.spice: V(IN) from the rail, e, rout, vk, cascode vgs, leak to the other output
STAND_INS = {
    ("cascode_mirror_n", "OUT1"): (0.5, 0.02, 2e6, 0.05, 0.6, 5e6),
    ("cascode_mirror_n", "OUT2"): (0.5, -0.03, 0.5e6, 0.03, 0.6, 5e6),
    ("cascode_mirror_p", "OUT1"): (0.45, -0.015, 0.8e6, 0.04, 0.65, math.inf),
}


def hand_figures(cell, output):
    vin, e, rout, vk, vgs, leak = STAND_INS[cell, output]
    setup = characterise.CELLS[cell]
    ideal = setup.ratio[setup.outputs().index(output)] * setup.current
    level = ideal * (1 + e)
    knee = setup.vc - vgs
    conductance = 1 / rout + 1 / leak

    def current(distance):
        return level * (1 - math.exp(-(distance - knee) / vk)) + (distance - vin) * conductance

    # HEADROOM BY BISECTION
    matched = current(vin)
    low, high = 0.0, vin
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if current(middle) < 0.99 * matched else (low, middle)

    slope = level * math.exp(-(vin - knee) / vk) / vk + conductance
    return {"ratio_error_pct": 100 * (matched / ideal - 1), "rout_ohm": 1 / slope, "rout_ac_ohm": 1 / slope,
            "headroom_v": (low + high) / 2, "vin_v": vin, "vout_matched_v": vin}


# the deck walks to the rail in 10 mV steps and interpolates the headroom
TOLERANCE = {"ratio_error_pct": dict(abs=1e-3), "rout_ohm": dict(rel=1e-3), "rout_ac_ohm": dict(rel=1e-4),
             "headroom_v": dict(abs=1e-3), "vin_v": dict(abs=1e-6), "vout_matched_v": dict(abs=1e-6)}


# FIGURES
@pytest.mark.parametrize("cell, output", list(STAND_INS))
def test_figures_match_the_hand_figures(tmp_path, cell, output):
    found = characterise.mirror(MODEL, cell, output, tmp_path)
    hand = hand_figures(cell, output)
    print(f"{cell} {output}: " + ", ".join(f"{name} {found[name]:.6g} (hand {hand[name]:.6g})" for name in hand))
    for name, value in hand.items():
        assert found[name] == pytest.approx(value, **TOLERANCE[name]), name


def test_stand_in_outputs_differ():
    one, two = hand_figures("cascode_mirror_n", "OUT1"), hand_figures("cascode_mirror_n", "OUT2")
    assert abs(one["ratio_error_pct"] - two["ratio_error_pct"]) > 1
    assert abs(one["rout_ohm"] / two["rout_ohm"] - 1) > 0.1
    assert abs(one["headroom_v"] - two["headroom_v"]) > 0.01


def test_command_line_runs_every_output(tmp_path, capsys):
    for cell in characterise.CELLS:
        shutil.copy(MODEL, tmp_path / f"{cell}.spice")
    code = characterise.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "runs")])
    rows = [line.strip("| ").split(" | ") for line in capsys.readouterr().out.splitlines()
            if line.startswith("| cascode_mirror")]
    assert code == 0
    assert [row[:3] for row in rows] == [["cascode_mirror_n", "OUT1", "1:15"], ["cascode_mirror_n", "OUT2", "1:15"],
                                         ["cascode_mirror_p", "OUT1", "1:1"]]
    for row in rows:
        hand = hand_figures(row[0], row[1])
        expected = (hand["ratio_error_pct"], hand["rout_ohm"] / 1e6, hand["rout_ac_ohm"] / 1e6, hand["headroom_v"],
                    hand["vin_v"])
        assert [float(value) for value in row[3:]] == pytest.approx(expected, abs=1.5e-3), row


# FAILURES
def test_missing_netlist_fails_the_command_line(tmp_path, capsys):
    shutil.copy(MODEL, tmp_path / "cascode_mirror_n.spice")
    code = characterise.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "runs")])
    assert code != 0
    assert "cascode_mirror_p OUT1: " in capsys.readouterr().err


def renamed(tmp_path, old, new):
    text = MODEL.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("netlist, cell, output, message", [
    (lambda folder: folder / "absent.spice", "cascode_mirror_n", "OUT1", "absent.spice: no such file"),
    (lambda folder: renamed(folder, "cascode_mirror_p", "nokit_mirror"), "cascode_mirror_p", "OUT1",
     "no subcircuit cascode_mirror_p"),
    (lambda folder: renamed(folder, "cascode_mirror_n IN OUT1 OUT2", "cascode_mirror_n IN OUT2 OUT1"),
     "cascode_mirror_n", "OUT1", "has ports IN OUT2 OUT1 VC RAIL, expected IN OUT1 OUT2 VC RAIL"),
    (lambda folder: MODEL, "cascode_mirror_p", "OUT2", "the cell's outputs are OUT1"),
    (lambda folder: MODEL, "nokit_mirror", "OUT1", "nokit_mirror: not a mirror cell"),
])
def test_bad_netlist_or_cell_fails(tmp_path, netlist, cell, output, message):
    with pytest.raises(spice.SimulationError, match=message):
        characterise.mirror(netlist(tmp_path), cell, output, tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("old, new, message", [
    ("print headroom_v\n", "", "no headroom_v printed"),
    ("print rout_ohm\n", "echo rout_ohm = 1.2.3\n", "rout_ohm = '1.2.3' is not a number"),
    ("print rout_ac_ohm\n", "echo rout_ac_ohm = nan\n", "rout_ac_ohm = nan is not finite"),
    ("print vin_v\n", "echo vin_v = 1e999\n", "vin_v = 1e999 is not finite"),
    ("0.99*$iout_at_match", "2*$iout_at_match", "measure  headroom_found .* out of interval"),
])
def test_garbled_deck_output_fails(tmp_path, old, new, message):
    text = characterise.DECK.read_text()
    assert old in text
    deck = tmp_path / "garbled.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(spice.SimulationError, match=message):
        characterise.mirror(MODEL, "cascode_mirror_n", "OUT1", tmp_path / "run", deck=deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="absent.sp"):
        characterise.mirror(MODEL, "cascode_mirror_n", "OUT1", tmp_path, deck=tmp_path / "absent.sp")


# HAND CHECK ON A REAL CELL
def test_rout_of_the_load_matches_its_operating_point(tmp_path):
    """rout against ro_c + ro_m + (gm_c + gmbs_c) ro_c ro_m from the devices of the load's schematic netlist."""
    write("cascode_mirror_p", CELLS["cascode_mirror_p"], tmp_path)
    netlist = tmp_path / "netlist" / "cascode_mirror_p.spice"
    found = characterise.mirror(netlist, "cascode_mirror_p", "OUT1", tmp_path / "run")

    device = "@m.xdut.xcell.x{}_1.msky130_fd_pr__pfet_01v8_lvt[{}]"
    probes = {"gm": ("mcout1", "gm"), "gmbs": ("mcout1", "gmbs"), "gds_cascode": ("mcout1", "gds"),
              "gds_main": ("mout1", "gds")}
    deck = characterise.DECK.read_text().split(".control")[0]
    deck += ".control\nop\n" + "".join(f"let {name} = {device.format(*probe)}\nprint {name}\n"
                                         for name, probe in probes.items()) + ".endc\n.end\n"
    small = spice.values(spice.run(deck, tmp_path / "run", "operating_point"))
    fingers = netlist.read_text().count("\nXMCOUT1_")
    ro_cascode, ro_main = 1 / (fingers * small["gds_cascode"]), 1 / (fingers * small["gds_main"])
    hand = ro_cascode + ro_main + fingers * (small["gm"] + small["gmbs"]) * ro_cascode * ro_main
    assert found["rout_ohm"] == pytest.approx(hand, rel=0.05)
    assert found["rout_ac_ohm"] == pytest.approx(hand, rel=0.05)
