import re

import pytest

import loop_models
from brelay.sim import bench, models, spice
from brelay.sim.models import ROOT

LOOP = ROOT / "benches" / "loop.sp"
MARGIN_ROW = 55


def run_loop(tmp_path, subckt, name):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(subckt)
    log = spice.run(bench.deck(LOOP, netlist, models.corner("tt"), 27), tmp_path / name, "loop")
    return spice.values(log), log


def crossings(log):
    return [(float(f), float(m)) for f, m in re.findall(
        rf"unity crossing \d+ at ({models.NUMBER}) Hz with ({models.NUMBER}) degrees", log)]


@pytest.mark.parametrize("name", sorted(loop_models.MODELS))
def test_loop_deck_matches_hand_figures(tmp_path, name):
    gain, poles = loop_models.MODELS[name]
    dc, ugf, margin = loop_models.by_hand(gain, poles)
    figures, log = run_loop(tmp_path, loop_models.subckt(gain, poles), name)
    assert figures["dc_gain_db"] == pytest.approx(dc, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(ugf, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1)
    assert len(crossings(log)) == 1


def test_negative_margin_fails_the_row(tmp_path):
    figures, _ = run_loop(tmp_path, loop_models.subckt(*loop_models.MODELS["three_pole"]), "three_pole")
    assert figures["phase_margin_deg"] < 0


def test_margin_just_past_the_row_fails_and_just_inside_passes(tmp_path):
    edge, _ = run_loop(tmp_path, loop_models.subckt(*loop_models.MODELS["edge"]), "edge")
    inside, _ = run_loop(tmp_path, loop_models.subckt(*loop_models.MODELS["inside"]), "inside")
    assert edge["phase_margin_deg"] < MARGIN_ROW < inside["phase_margin_deg"]


def test_least_margin_over_every_crossing(tmp_path):
    figures, log = run_loop(tmp_path, loop_models.recrossing(), "recrossing")
    found = crossings(log)
    assert len(found) == 3
    assert found[0][0] == pytest.approx(loop_models.RECROSSING_FIRST[0], rel=0.02)
    assert found[0][1] == pytest.approx(loop_models.RECROSSING_FIRST[1], abs=1)
    assert figures["ugf_mhz"] == pytest.approx(loop_models.RECROSSING_FIRST[0] / 1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(loop_models.RECROSSING_LEAST, abs=1)


def test_no_crossing_prints_no_figure(tmp_path):
    figures, log = run_loop(tmp_path, loop_models.subckt(0.5, (1e6,)), "below_unity")
    assert "no unity crossing" in log
    assert "ugf_mhz" not in figures and "phase_margin_deg" not in figures


def test_run_deck_holds_the_committed_deck(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(loop_models.subckt(*loop_models.MODELS["two_pole"]))
    title, _, body = LOOP.read_text().partition("\n")
    text = bench.deck(LOOP, netlist, models.corner("tt"), 27)
    assert text.startswith(title + "\n") and text.endswith(body)
