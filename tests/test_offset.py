import shutil
import statistics

import pytest

from brelay.primitives import diff_pair
from brelay.sim import models, offset, spice

SAMPLES = 40
SEED = 11
PAIR = diff_pair.Params(w=5.0, l=0.5, fingers=4)
GAIN = 1e7  # V/A, for a loop gain near 1e4 at the 0.84 mS of one device
PARAMETER = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"


def monte_carlo_deck(params, samples, seed):
    lines = [f"diff pair offset, {samples} mismatch samples", models.header(models.corner("tt"), 27, seed).rstrip()]
    lines.append(diff_pair.netlist("pair", params).text().rstrip())
    lines += ["Vdrain drain 0 {vdd}", "Vcm cm 0 0.9"]

    # COPIES
    for sample in range(1, samples + 1):
        lines += [
            f"Xpair{sample} d1_{sample} d2_{sample} g1_{sample} cm s_{sample} 0 pair",
            f"Vmeter1_{sample} drain d1_{sample} 0",
            f"Vmeter2_{sample} drain d2_{sample} 0",
            f"Itail{sample} s_{sample} 0 100u",
            f"Bbalance{sample} g1_{sample} 0 V = 0.9 + {GAIN:g} * (i(Vmeter2_{sample}) - i(Vmeter1_{sample}))",
        ]

    # OFFSETS
    lines += [".control", "op"]
    for sample in range(1, samples + 1):
        lines += [f"let offset{sample} = v(g1_{sample}) - v(cm)", f"print offset{sample}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offsets(text, samples):
    found = spice.values(text)
    missing = [sample for sample in range(1, samples + 1) if f"offset{sample}" not in found]
    assert not missing, f"no offset printed for samples {missing}"
    return [found[f"offset{sample}"] * 1e3 for sample in range(1, samples + 1)]


# MONTE CARLO
def test_monte_carlo_offset_matches_estimate(tmp_path):
    found = offsets(spice.run(monte_carlo_deck(PAIR, SAMPLES, SEED), tmp_path, "offset"), SAMPLES)
    sigma = statistics.stdev(found)
    estimate = offset.pair_sigma(PAIR.w, PAIR.l, PAIR.fingers)
    figures = (f"Monte Carlo sigma {sigma:.3f} mV, estimate {estimate:.3f} mV, "
               f"mean {statistics.mean(found):.3f} mV, {SAMPLES} samples, seed {SEED}")
    assert len(set(found)) == SAMPLES, f"copies share a mismatch sample: {figures}"
    assert sigma == pytest.approx(estimate, rel=0.25), figures


# HAND CHECKS
@pytest.mark.parametrize("w, l, fingers, model, sigma", [
    (5.0, 5.0, 1, "pfet_01v8_lvt", 3.080),
    (5.0, 0.5, 4, "nfet_01v8_lvt", 2.440),
])
def test_pair_sigma_by_hand(w, l, fingers, model, sigma):
    assert offset.pair_sigma(w, l, fingers, model) == pytest.approx(sigma, abs=0.005)


def test_vth_sigma_by_hand():
    assert offset.vth_sigma(20.0, 0.5) == pytest.approx(5.456 / 10 ** 0.5, abs=0.002)
    assert offset.vth_sigma(25.0, 1.0, "pfet_01v8_lvt") == pytest.approx(2.178, abs=0.002)


# FAILURES
def test_unknown_model_fails():
    with pytest.raises(models.ModelError, match="sw_mm_vth0_sky130_fd_pr__nokit: the offset estimate knows only"):
        offset.pair_sigma(5.0, 0.5, 4, "nokit")


@pytest.mark.parametrize("w, l", [(0.0, 0.5), (5.0, 0.0), (-5.0, 0.5)])
def test_size_not_positive_fails(w, l):
    with pytest.raises(ValueError, match="both must be positive"):
        offset.vth_sigma(w, l)


def kit_copy(tmp_path, monkeypatch, edit=None):
    """A kit tree in tmp_path with models_global.spice copied and edited, or left out if edit is None."""
    folder = tmp_path / models.COMBINED
    (folder / "continuous").mkdir(parents=True)
    shutil.copy(models.combined() / "sky130.lib.spice", folder)
    if edit is not None:
        text = (models.combined() / "continuous" / "models_global.spice").read_text()
        edited = edit(text)
        assert edited != text
        (folder / "continuous" / "models_global.spice").write_text(edited)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_missing_models_global_fails(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch)
    with pytest.raises(models.ModelError, match=f"models_global.spice: .*no {PARAMETER}"):
        offset.pair_sigma(5.0, 0.5, 4)


@pytest.mark.parametrize("old, new, message", [
    (f"+ {PARAMETER} = 5.456e-03 ;  Nmos LowVt VT\n", "", "is set 0 times"),
    ("5.456e-03 ;  Nmos LowVt", "5.456e-0x3 ;  Nmos LowVt", "'5.456e-0x3' is not a positive number"),
    ("5.456e-03 ;  Nmos LowVt", "{5.456e-03*2} ;  Nmos LowVt", "'{5.456e-03\\*2}' is not a positive number"),
    ("5.456e-03 ;  Nmos LowVt", "0 ;  Nmos LowVt", "'0' is not a positive number"),
    ("5.456e-03 ;  Nmos LowVt", ";  Nmos LowVt", "'' is not a positive number"),
    (f"+ {PARAMETER} = 5.456e-03", f"+ {PARAMETER} = 5.456e-03\n+ {PARAMETER} = 6e-03", "is set 2 times"),
])
def test_bad_coefficient_line_fails(tmp_path, monkeypatch, old, new, message):
    kit_copy(tmp_path, monkeypatch, lambda text: text.replace(old, new))
    with pytest.raises(models.ModelError, match=f"models_global.spice: {PARAMETER}.* {message}"):
        offset.pair_sigma(5.0, 0.5, 4)
    assert offset.pair_sigma(5.0, 5.0, 1, "pfet_01v8_lvt") == pytest.approx(3.080, abs=0.005)
