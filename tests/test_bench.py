import pytest

from brelay.opamp import schematic
from brelay.sim import bench, models, spice
from brelay.sim.models import ROOT

SUPPLY = ROOT / "benches" / "supply.sp"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "stand_in.spice"
    path.write_text(".subckt miller_opamp inp inn out ibias vdd vss\nrbias ibias vss 10k\nrload vdd vss 1k\n"
                    "eout out vss inp vss 1\n.ends miller_opamp\n")
    return path


def test_supply_of_a_stand_in(tmp_path, netlist):
    figures = bench.run(SUPPLY, netlist, models.corner("tt"), tmp_path / "run", 27)
    assert figures["idd_ma"] == pytest.approx(1.2 + 0.01, rel=1e-3)


def test_missing_deck_or_netlist_fails(tmp_path, netlist):
    with pytest.raises(spice.SimulationError, match="none.sp"):
        bench.deck(tmp_path / "none.sp", netlist, models.corner("tt"), 27)
    with pytest.raises(spice.SimulationError, match="none.spice: no such file"):
        bench.deck(SUPPLY, tmp_path / "none.spice", models.corner("tt"), 27)


def test_deck_that_prints_nothing_fails(tmp_path, netlist, monkeypatch, capsys):
    deck = tmp_path / "silent.sp"
    deck.write_text("silent\nVDD vdd 0 {vdd}\nXDUT 0 0 out 0 vdd 0 miller_opamp\n.control\nop\n.endc\n.end\n")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "miller_opamp_a.spice").write_text(netlist.read_text())
    monkeypatch.chdir(tmp_path)
    assert bench.main([str(deck), "--variant", "a"]) == 1
    assert "printed no figure" in capsys.readouterr().err


def test_garbled_deck_fails(tmp_path, netlist):
    deck = tmp_path / "garbled.sp"
    deck.write_text("garbled\nXDUT a b miller_opamp\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        bench.run(deck, netlist, models.corner("tt"), tmp_path / "run", 27)


def test_vcm_shift_reaches_the_deck(tmp_path, netlist, monkeypatch, capsys):
    # the stand-in follows its input, so the output reads VCM
    deck = tmp_path / "vcm.sp"
    deck.write_text("vcm\nVINP inp 0 {vcm}\nVDD vdd 0 {vdd}\nXDUT inp out out 0 vdd 0 miller_opamp\n"
                    ".control\nop\nlet v = v(out)\necho out_v = $&v\n.endc\n.end\n")
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "miller_opamp_a.spice").write_text(netlist.read_text())
    monkeypatch.chdir(tmp_path)
    vcm = schematic.load()["a"]["vcm"]
    for shift in (-0.05, 0.05):
        assert bench.main([str(deck), "--variant", "a", "--vcm-shift", str(shift)]) == 0
        assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(vcm + shift, abs=1e-6)
