import math
import re

from . import models

# The kit varies only the threshold of these models between devices.
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")


def avt(model="nfet_01v8_lvt"):
    """Threshold matching constant of one device, in mV um, from the kit's models_global.spice."""
    parameter = f"sw_mm_vth0_sky130_fd_pr__{model}"
    if model not in MODELS:
        raise models.ModelError(f"{parameter}: the offset estimate knows only {', '.join(MODELS)}")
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


def vth_sigma(w, l, model="nfet_01v8_lvt"):
    """Threshold sigma of one device of total width w and length l in um, in mV."""
    if not (w > 0 and l > 0):
        raise ValueError(f"w = {w:g} um, l = {l:g} um: both must be positive")
    return avt(model) / math.sqrt(w * l)


def pair_sigma(w, l, fingers=1, model="nfet_01v8_lvt"):
    """Input offset sigma of a differential pair in mV, with w per finger and fingers per device."""
    return math.sqrt(2) * vth_sigma(w * fingers, l, model)
