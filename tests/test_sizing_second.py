import re
import subprocess
import tomllib

import numpy as np
import pytest

from brelay.opamp import schematic
from brelay.sim import models, spice
from brelay.sim.models import ROOT
from brelay.sizing import batch, measure

LINE = re.compile(r"^(\w+) tt cload=1e-12 temp=27: (.*)$", re.M)


def signoff_sim(bench, variant):
    done = subprocess.run(["signoff", "sim", "signoff/miller_opamp.toml", bench, "--schematic", "--corner", "tt",
                           "-D", f"variant={variant}"], cwd=ROOT, capture_output=True, text=True)
    found = LINE.search(done.stdout)
    assert found, done.stdout + done.stderr
    return {key: float(value) for key, value in (pair.split("=") for pair in found[2].split(", "))}


def figures_of(variant, folder):
    """A variant's sizing through the study's own sweep and loop at tt, 27 C, at its VCM, with no parasitic set."""
    size = schematic.load()[variant]
    candidate = batch.Candidate(0, variant, size, schematic.devices(variant, size))
    process = batch.Process(folder, batch.deck(models.corner("tt"), [candidate], folder))
    try:
        table = batch.phase_sweeps(process, [candidate], [27])[27]
        small = batch.phase_small_signal(process, [candidate], 27, {0: size["vcm"]})[0]
    finally:
        process.close()
    reduced = measure.reduce(candidate.devices, table, "xdut0", batch.GRID)
    figures = measure.loop_figures(small["frequency"], small["loop"])
    figures["idd_ma"] = measure.at(batch.GRID, reduced["idd_ma"], size["vcm"])
    figures.update(measure.stretch(small["frequency"], small["loop"], small["supply_gain"], small["output_noise"]))
    return figures


@pytest.fixture(scope="module")
def study_figures(tmp_path_factory):
    variant = schematic.chosen()
    return variant, figures_of(variant, tmp_path_factory.mktemp("study"))


def test_loop_figures_against_the_loop_bench(study_figures):
    variant, figures = study_figures
    bench = signoff_sim("loop", variant)
    assert figures["dc_gain_db"] == pytest.approx(bench["dc_gain_db"], abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(bench["phase_margin_deg"], abs=1.0)


def test_supply_current_against_the_supply_bench(study_figures):
    variant, figures = study_figures
    assert figures["idd_ma"] == pytest.approx(signoff_sim("supply", variant)["idd_ma"], rel=0.01)


def test_noise_and_psrr_against_their_benches(study_figures):
    # the study refers the output noise by T/(1+T), the bench by the gain from INP
    variant, figures = study_figures
    assert figures["noise_nv_rthz"] == pytest.approx(signoff_sim("noise", variant)["noise_nv_rthz"], rel=0.02)
    assert figures["psrr_db"] == pytest.approx(signoff_sim("psrr", variant)["psrr_db"], abs=0.2)


@pytest.mark.xfail(reason="listed miss: D's best reads 9.9 percent under the noise bench at tt, 27 C; its pair is in "
                          "triode and its common-mode gain, which T/(1+T) leaves out, is not small", strict=False)
def test_noise_of_d_against_its_bench(tmp_path):
    figures = figures_of("d", tmp_path)
    assert figures["noise_nv_rthz"] == pytest.approx(signoff_sim("noise", "d")["noise_nv_rthz"], rel=0.02)


def test_saturation_margin_and_mirror_current_against_an_operating_point(tmp_path):
    # the sweep's reading at 0.9 V against an operating point of the plain follower, every finger printed
    size = tomllib.loads((ROOT / "sizing" / "hand.toml").read_text())["a"]
    candidate = batch.Candidate(0, "a", size, schematic.devices("a", size))
    process = batch.Process(tmp_path / "sweep", batch.deck(models.corner("tt"), [candidate], tmp_path / "sweep"))
    try:
        table = batch.phase_sweeps(process, [candidate], [27])[27]
    finally:
        process.close()
    reduced = measure.reduce(candidate.devices, table, "xdut0", batch.GRID)

    netlist = tmp_path / "a.spice"
    netlist.write_text(schematic.netlist("a", size))
    paths = [device.path("xdut") for device in candidate.devices]
    deck = (f"follower\n{models.header(models.corner('tt'), 27)}.include {netlist}\nVDD vdd 0 1.2\n"
            "IBIAS vdd ibias 10u\nVINP inp 0 0.9\nXDUT inp out out ibias vdd 0 miller_opamp\nCLOAD out 0 1p\n"
            ".control\nop\n" + "\n".join(f"print @{path}[vds] @{path}[vdsat] @{path}[id]" for path in paths)
            + "\n.endc\n.end\n")
    values = spice.values(spice.run(deck, tmp_path / "op", "op"))
    margins = [abs(values[f"@{path}[vds]"]) - abs(values[f"@{path}[vdsat]"]) for path in paths]
    assert measure.at(batch.GRID, reduced["saturation"], 0.9) == pytest.approx(min(margins), abs=0.005)
    # the load's input side has one finger a line here, and the sweep reads all of them merged
    load = next(device for device in candidate.devices if (device.instance, device.line) == ("load", "XMIN_1"))
    finger = abs(values[f"@{load.path('xdut')}[id]"])
    assert measure.at(batch.GRID, reduced["mirror"], 0.9) == pytest.approx(finger * load.m, rel=0.01)
