import math
import re

from . import models

# The kit varies only the threshold of these models between devices.
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
# nfet_03v3_nvt has no coefficient of its own: its subcircuit scales the native one by a factor in w
NATIVE = "nfet_01v8_nat"
NATIVE_FACTOR = re.compile(rf"\+\s*({models.NUMBER})\*swx_vth\*\(({models.NUMBER})\*({models.NUMBER})/w\+({models.NUMBER})\)")


def avt(model="nfet_01v8_lvt", w=None):
    """Threshold matching constant of one device, in mV um, from the kit's models_global.spice.

    nfet_03v3_nvt needs the finger width w in um, for its subcircuit's factor.
    """
    if model not in MODELS:
        raise models.ModelError(f"sw_mm_vth0_sky130_fd_pr__{model}: the offset estimate knows only {', '.join(MODELS)}")
    if model == "nfet_03v3_nvt":
        if w is None or not w > 0:
            raise ValueError(f"{model}: the offset estimate needs a positive finger width, got {w!r}")
        return _coefficient(NATIVE) * native_factor(w)
    return _coefficient(model)


def native_factor(w):
    """Factor of the nfet_03v3_nvt subcircuit on the native threshold sigma, at finger width w in um."""
    path = models.combined() / "continuous" / "models_fet.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise models.ModelError(f"{path}: {error.strerror}, so no native factor") from None
    body = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_03v3_nvt\s.*?^\.ends", text, re.M | re.S | re.I)
    match = body and NATIVE_FACTOR.search(body[0])
    if not match:
        raise models.ModelError(f"{path}: no factor of the form a*swx_vth*(b*c/w+d) in sky130_fd_pr__nfet_03v3_nvt")
    a, b, c, d = (float(value) for value in match.groups())
    return a * (b * c / w + d)


def _coefficient(model):
    parameter = f"sw_mm_vth0_sky130_fd_pr__{model}"
    path = models.combined() / "continuous" / "models_global.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise models.ModelError(f"{path}: {error.strerror}, so no {parameter}") from None
    found = re.findall(rf"^(?:\.param\s+|\+\s*){parameter}\s*=\s*([^;\n]*)", text, re.M)
    if len(found) != 1:
        raise models.ModelError(f"{path}: {parameter} is set {len(found)} times, not once")
    value = found[0].strip()
    if not re.fullmatch(models.NUMBER, value) or float(value) <= 0:
        raise models.ModelError(f"{path}: {parameter} = {value!r} is not a positive number")
    return float(value) * 1e3


def vth_sigma(w, l, model="nfet_01v8_lvt", finger=None):
    """Threshold sigma of one device of total width w and length l in um, in mV; finger is a native's finger width."""
    if not (w > 0 and l > 0):
        raise ValueError(f"w = {w:g} um, l = {l:g} um: both must be positive")
    coefficient = avt(model, finger or w) if model == "nfet_03v3_nvt" else avt(model)
    return coefficient / math.sqrt(w * l)


def pair_sigma(w, l, fingers=1, model="nfet_01v8_lvt"):
    """Input offset sigma of a differential pair in mV, with w per finger and fingers per device."""
    return math.sqrt(2) * vth_sigma(w * fingers, l, model, finger=w)
