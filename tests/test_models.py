import os
import pathlib

import pytest

from brelay import build, tech
from brelay.cells import CELLS
from brelay.sim import models, spice

CASES = pathlib.Path(__file__).parent / "cases"
FIXTURES = pathlib.Path(__file__).parent / "fixtures" / "signoff_models"


def fixture_lines(name):
    text = (FIXTURES / f"{name}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return [line for line in text.splitlines() if not line.startswith("*")]


# MODEL LINES
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_model_lines_match_signoff_decks(name):
    assert models.model_lines(models.corner(name)) == fixture_lines(name)


def test_mismatch_lines_match_signoff_decks():
    assert models.model_lines(models.corner("ss"), mismatch=True) == fixture_lines("ss_mm")


def test_header_sets_seed_temperature_and_supply():
    text = models.header(models.corner("ff"), temp=-40, seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert text.endswith(".option seed=7\n.temp -40\n.param vdd=1.2\n")


def test_unknown_corner_fails():
    with pytest.raises(models.ModelError, match="corner 'nokit': the locked corners are tt, ss, ff"):
        models.corner("nokit")


def test_missing_passive_corner_fails():
    with pytest.raises(models.ModelError, match="the kit has no .*parameters_res_nokit"):
        models.model_lines(models.Corner("odd", "ss", 1.2, 27, "nokit", "nokit"))


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = ", "limits.toml: "),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "a corner has no temp"),
    ('kit = "nokit"\n', "no \\[\\[corner\\]\\]"),
])
def test_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(models.ModelError, match=message):
        models.corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(models.ModelError, match="absent.toml"):
        models.corners(tmp_path / "absent.toml")


def test_missing_model_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="no sky130.lib.spice"):
        models.model_lines(models.corner("tt"))
    (tmp_path / models.COMBINED).mkdir(parents=True)
    (tmp_path / models.COMBINED / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    with pytest.raises(OSError):
        models.bins("nfet_01v8_lvt")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(models.ModelError, match="PDK_ROOT is not set"):
        models.header(models.corner("tt"))


# BINS
@pytest.mark.parametrize("name", list(tech.MODELS))
def test_kit_bins_cover_the_allowed_sizes(name):
    allowed = tech.MODELS[name]
    found = models.bins(name)
    l_low = min(bin_[0] for bin_ in found)
    assert max(bin_[1] for bin_ in found) == allowed.l_max
    assert min(bin_[2] for bin_ in found) == allowed.w_min
    assert max(bin_[3] for bin_ in found) == allowed.w_max
    if allowed.l_min == tech.L_FLOOR_LVT and "lvt" in name:
        assert l_low <= allowed.l_min
    else:
        assert l_low == allowed.l_min
    assert models.covers(found, (allowed.l_min, allowed.l_max), (allowed.w_min, allowed.w_max))


def test_unknown_model_has_no_bins():
    with pytest.raises(models.ModelError, match="no subcircuit sky130_fd_pr__nokit"):
        models.bins("nokit")


@pytest.mark.parametrize("found", [
    [(0.5, 0.6, 1, 4), (0.6, 0.9, 1, 4), (0.5, 0.9, 4, 10)],
    [(0.5, 0.9, 4, 10), (0.6, 0.9, 1, 4), (0.5, 0.6, 1, 4)],
])
def test_covers_in_either_order(found):
    assert models.covers(found, (0.5, 0.9), (1, 10))
    assert not models.covers(found, (0.5, 0.95), (1, 10))
    assert not models.covers([bin_ for bin_ in found if bin_ != (0.5, 0.6, 1, 4)], (0.5, 0.9), (1, 10))


# NETLIST LOAD
def test_every_built_netlist_loads(tmp_path):
    assert build.main(["--out", str(tmp_path)]) == 0
    netlists = sorted((tmp_path / "netlist").glob("*.spice"))
    assert len(netlists) == len(CELLS)
    currents = spice.operating_point(netlists, models.corner("tt"), tmp_path / "op")
    assert sorted(currents) == sorted(CELLS)


def test_netlist_outside_every_bin_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="could not find a valid modelname"):
        spice.operating_point([CASES / "native_out_of_bin.spice"], models.corner("tt"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such file"):
        spice.operating_point([tmp_path / "absent.spice"], models.corner("tt"), tmp_path)


@pytest.mark.parametrize("content", [b"\x00\xff\xfe" * 40, b"* no subcircuit here\nR1 a b 1k\n"])
def test_garbled_netlist_fails(tmp_path, content):
    path = tmp_path / "garbled.spice"
    path.write_bytes(content)
    with pytest.raises(spice.SimulationError, match="garbled.spice"):
        spice.operating_point([path], models.corner("tt"), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run("empty\n.end\n", tmp_path)


def test_error_line_fails_a_run(tmp_path):
    with pytest.raises(spice.SimulationError, match="nokit_model"):
        spice.run("bad model\nM1 d g 0 0 nokit_model\nV1 d 0 1\nV2 g 0 1\n.op\n.end\n", tmp_path)


@pytest.mark.parametrize("text, found", [
    ("i(v1) = -2.5e-04\nx = 3\n", {"i(v1)": -2.5e-4, "x": 3.0}),
    ("x = 1\nx = 2\n", {"x": 2.0}),
    ("x = failed\nerror = 1\n", {"error": 1.0}),
])
def test_values(text, found):
    assert spice.values(text) == found
