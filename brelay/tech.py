import math
import numbers
from dataclasses import dataclass

DBU = 0.001
GRID = 0.005

# GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVNTM = (125, 20)
HVI = (75, 20)
LVID = (81, 60)
BOUNDARY = (235, 4)

LABEL_OF = {LI: LI_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL, MET4: MET4_LABEL}


# RULES (um)
@dataclass(frozen=True)
class Rules:
    diff_width: float = 0.15
    diff_space: float = 0.27
    tap_width: float = 0.29  # wider than the rule, so licon sits 0.06 in on both sides
    diff_tap_space: float = 0.34
    poly_width: float = 0.15
    poly_space: float = 0.21
    poly_endcap: float = 0.13
    poly_diff_space: float = 0.075
    licon: float = 0.17
    licon_space: float = 0.17
    licon_diff_enclosure: float = 0.06
    licon_poly_enclosure: float = 0.08
    licon_gate_space: float = 0.06
    poly_licon_diff_space: float = 0.235  # p diffusion; n needs 0.19
    npc_enclosure: float = 0.1
    npc_gate_space: float = 0.09
    li_width: float = 0.17
    li_space: float = 0.17
    li_licon_end: float = 0.08
    mcon: float = 0.17
    mcon_space: float = 0.19
    met1_mcon_enclosure: float = 0.03
    met1_mcon_end: float = 0.06
    met1_width: float = 0.14
    met1_space: float = 0.14
    implant_enclosure: float = 0.125
    nwell_enclosure: float = 0.18
    lvtn_enclosure: float = 0.18
    lvid_enclosure: float = 0.1
    hvi_enclosure: float = 0.185
    hvntm_enclosure: float = 0.185


LV = Rules()
# thick-oxide diffusion under HVI
MV = Rules(diff_width=0.29, diff_space=0.3, diff_tap_space=0.38)

# MET1 TO MET2
VIA = 0.15  # via1
VIA_PAD = (0.26, 0.32)  # met1 landing of a via1
BUS = 0.3  # met2 bus width

# Longest uncontacted stretch along a ring side, in um. A longer one adds series resistance to the
# substrate or well tie. The ring primitive's own rows leave at most 0.66 um, at a corner.
RING_CONTACT_GAP_MAX = 1.0


# DEVICES
@dataclass(frozen=True)
class Model:
    name: str
    polarity: str  # "n" or "p"
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    markers: tuple  # layers that Magic's GDS rules need to see this device

    @property
    def spice(self):
        return "sky130_fd_pr__" + self.name

    @property
    def thick(self):
        return HVI in self.markers

    @property
    def rules(self):
        return MV if self.thick else LV


# The kit allows lvt down to L = 0.15 um (n) and 0.35 um (p); this project never goes under 0.35 um.
L_FLOOR_LVT = 0.35

MODELS = {
    "nfet_01v8_lvt": Model("nfet_01v8_lvt", "n", 0.42, 1010.0, L_FLOOR_LVT, 20.2, (LVTN,)),
    "pfet_01v8_lvt": Model("pfet_01v8_lvt", "p", 0.42, 1010.0, L_FLOOR_LVT, 20.2, (LVTN,)),
    "nfet_03v3_nvt": Model("nfet_03v3_nvt", "n", 0.42, 101.0, 0.5, 0.908, (LVTN, HVI, LVID, HVNTM)),
}


def model(name):
    if name not in MODELS:
        raise ValueError(f"model = {name!r}: allowed are {', '.join(MODELS)}")
    return MODELS[name]


def check_range(name, value, low, high, unit="um"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: must be a finite number")
    if unit == "um":
        # Drawn sizes sit on the grid, so an off-grid limit (the native's bin edge at 0.908 um) rounds inward.
        low = round(math.ceil(round(low / GRID, 6)) * GRID, 6)
        high = round(math.floor(round(high / GRID, 6)) * GRID, 6)
    if not low <= value <= high:
        shown = f" {unit}" if unit else ""
        raise ValueError(f"{name} = {value:g}{shown}: allowed range is {low:g} to {high:g}{shown}")


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9
