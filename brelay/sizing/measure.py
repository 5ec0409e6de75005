import math

import numpy as np

from ..sim import offset

# LIMITS OF THE SPECIFICATION AND THE STUDY'S CONSTRAINTS
GAIN_DB = 60.0
UGF_MHZ = 200.0
PM_DEG = 55.0
IDD_MA = 1.5
OFFSET_MV = 3.0
AREA_UM2 = 20000.0
GAIN_FF_HOT_DB = 63.0  # finding R3
UGF_MARGIN_MHZ = 12.0  # finding R34
PM_MARGIN_DEG = 1.0
SATURATION_V = 0.05  # findings R1 and R5
MIRROR_FLOOR = 0.25  # of the half-tail current, finding R32
STEP_V = 0.1  # the step bench's span; the window holds it plus three offset sigmas (R15)
EDGE_V = 0.05  # VCM plus and minus this, finding R32
STRETCH_HZ = 1e6  # noise and PSRR, recorded only
NULLING = ("mz", "mzr")  # triode by design, so out of the saturation rule
FLOOR = -2.0  # least objective, so a dead candidate does not swamp the sampler's scale


class Infeasible(Exception):
    """A candidate that cannot be judged: no unity crossing, a missing or garbled figure, a failed run."""


# LOOP
def loop_figures(frequency, loop):
    """DC gain in dB, UGF in MHz and the least phase margin over every unity crossing, as the loop bench reads them."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or loop.shape != frequency.shape:
        raise Infeasible("loop gain: no frequency sweep")
    if not (np.all(np.isfinite(loop)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise Infeasible("loop gain: a value is not finite or the frequencies do not rise")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise Infeasible("loop gain: a zero magnitude")
    # unwrapped from the first point, as cph is
    phase = np.degrees(np.unwrap(np.angle(loop)))
    decibels = 20 * np.log10(magnitude)
    crossings = []
    for k in range(1, len(frequency)):
        if (magnitude[k - 1] >= 1) != (magnitude[k] >= 1):
            part = decibels[k - 1] / (decibels[k - 1] - decibels[k])
            at = math.exp(math.log(frequency[k - 1]) + part * (math.log(frequency[k]) - math.log(frequency[k - 1])))
            crossings.append((at, 180 + phase[k - 1] + part * (phase[k] - phase[k - 1])))
    if not crossings:
        raise Infeasible("loop gain: no unity crossing")
    return {"dc_gain_db": float(decibels[0]), "ugf_mhz": crossings[0][0] / 1e6,
            "phase_margin_deg": float(min(margin for _, margin in crossings)), "crossings": len(crossings)}


# NOISE AND PSRR
def stretch(frequency, loop, supply_gain, output_noise):
    """Input noise in nV/rtHz and PSRR in dB at 1 MHz, or None where a figure is not finite.

    The output noise is referred to the input by the follower's gain T/(1+T), T read off the loop gain. The noise
    bench refers it to INP, whose gain differs from that by the op-amp's common-mode gain, 1.3 percent on C's
    recorded best and under 0.1 percent on the others at tt, 27 C.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    found = {"noise_nv_rthz": None, "psrr_db": None}
    if len(frequency) >= 2 and loop.shape == frequency.shape and frequency[0] <= STRETCH_HZ <= frequency[-1]:
        where = np.log(STRETCH_HZ)
        gain = complex(np.interp(where, np.log(frequency), loop.real), np.interp(where, np.log(frequency), loop.imag))
        with np.errstate(divide="ignore", invalid="ignore"):
            noise = output_noise / abs(gain / (1 + gain)) * 1e9
        if np.isfinite(noise):
            found["noise_nv_rthz"] = float(noise)
    if np.isfinite(supply_gain) and abs(supply_gain) > 0:
        found["psrr_db"] = float(-20 * np.log10(abs(supply_gain)))
    return found


# WINDOW
def window(vcm, slack):
    """(low, high) of the widest run of VCM where slack >= 0, edges interpolated; None if there is none."""
    vcm = np.asarray(vcm, dtype=float)
    slack = np.asarray(slack, dtype=float)
    if vcm.ndim != 1 or vcm.shape != slack.shape or len(vcm) < 2 or not np.all(np.diff(vcm) > 0):
        raise Infeasible("window: no rising VCM sweep")
    if not np.all(np.isfinite(slack)):
        raise Infeasible("window: a slack is not finite")
    ok = slack >= 0
    best = None
    k = 0
    while k < len(vcm):
        if not ok[k]:
            k += 1
            continue
        start = k
        while k + 1 < len(vcm) and ok[k + 1]:
            k += 1
        low = vcm[start] if start == 0 else _edge(vcm, slack, start - 1, start)
        high = vcm[k] if k == len(vcm) - 1 else _edge(vcm, slack, k, k + 1)
        if best is None or high - low > best[1] - best[0]:
            best = (float(low), float(high))
        k += 1
    return best


def _edge(vcm, slack, a, b):
    return vcm[a] + (vcm[b] - vcm[a]) * slack[a] / (slack[a] - slack[b])


def at(vcm, values, point):
    """values at VCM = point, linearly between sweep points; outside the sweep is an error."""
    vcm = np.asarray(vcm, dtype=float)
    if not vcm[0] - 1e-9 <= point <= vcm[-1] + 1e-9:
        raise Infeasible(f"VCM {point:.3f} V lies outside the sweep from {vcm[0]:.3f} to {vcm[-1]:.3f} V")
    return float(np.interp(point, vcm, values))


# OFFSET ESTIMATE
def offset_sigma(devices, gm, gds):
    """Input offset sigma in mV from each device's own threshold coefficient (findings R18, R27, R33, R36).

    devices are the op-amp's (opamp.devices), gm and gds {device: siemens} at the point. Each matched pair of
    devices adds sqrt(2) times its threshold sigma, referred to the input by its gain to the pair's drain current:
    gm/gm1 for the pair, the load and the bleed sources, gds/gm1 of the device under it for a cascode. The bias
    units that set the tail and the bleeds move both sides alike, so they reach the input only at second order
    and are not counted.
    """
    by_name = {(device.instance, device.line): device for device in devices}
    pair = by_name.get(("pair", "XM1_1"))
    if pair is None:
        raise Infeasible("offset: no pair device")
    gm1 = gm[pair]
    if not gm1 > 0:
        raise Infeasible("offset: the pair has no gm")
    terms = []

    def add(device, gain):
        sigma = offset.vth_sigma(device.w * device.m, device.l, device.model, finger=device.w)
        terms.append((gain * sigma) ** 2)

    add(pair, 1.0)
    for key, device in by_name.items():
        instance, line = key
        if instance in ("load", "m3") and line in ("XMIN_1", "XM1"):
            add(device, gm[device] / gm1)
        elif instance == "load" and line == "XMCIN_1":
            main = by_name[("load", "XMIN_1")]
            add(device, gds[main] / gm1)
        elif instance == "bleed2":
            add(device, gm[device] / gm1)
        elif instance == "mc2":
            add(device, gds[pair] / gm1)
    return math.sqrt(2 * sum(terms))


# JUDGEMENT
def normalised(value, limit, least=True):
    """Margin of a figure over its limit as a fraction of the limit; negative when the row fails."""
    return (value - limit) / limit if least else (limit - value) / limit


def reduce(devices, table, dut, grid):
    """One candidate's sweep at one point on the VCM grid: least saturation margin and its device, load mirror
    current and its floor, supply current, and each device's gm and gds."""
    swept = np.asarray(table.get("v(vsw)", []), dtype=float)
    if swept.ndim != 1 or len(swept) < 2 or not np.all(np.diff(swept) > 0):
        raise Infeasible("sweep: no rising VCM ramp")
    if swept[0] > grid[0] + 1e-6 or swept[-1] < grid[-1] - 1e-6:
        raise Infeasible(f"sweep: the ramp from {swept[0]:.3f} to {swept[-1]:.3f} V does not span the grid")

    def get(device, quantity):
        key = f"@{device.path(dut)}[{quantity}]"
        if key not in table:
            raise Infeasible(f"sweep: no {key}")
        return np.abs(np.interp(grid, swept, np.asarray(table[key], dtype=float)))

    vcm = np.asarray(grid, dtype=float)
    judged = [device for device in devices if device.instance not in NULLING]
    margins = np.array([get(device, "vds") - get(device, "vdsat") for device in judged])
    by_name = {(device.instance, device.line): device for device in devices}
    mirror = by_name.get(("load", "XMIN_1")) or by_name.get(("m3", "XM1"))
    if mirror is None or ("pair", "XM2_1") not in by_name:
        raise Infeasible("sweep: no load mirror or pair device")
    half = (get(by_name[("pair", "XM1_1")], "id") + get(by_name[("pair", "XM2_1")], "id")) / 2
    floor = MIRROR_FLOOR * half
    current = get(mirror, "id")
    supply = f"i({dut.replace('xdut', 'vdd')})"
    if supply not in table:
        raise Infeasible(f"sweep: no {supply}")
    found = {
        "vcm": vcm,
        "saturation": margins.min(axis=0),
        "binding": [judged[k].instance + "." + judged[k].line for k in margins.argmin(axis=0)],
        "mirror": current,
        "floor": floor,
        "idd_ma": -np.interp(grid, swept, np.asarray(table[supply], dtype=float)) * 1e3,
        "gm": {device: get(device, "gm") for device in devices},
        "gds": {device: get(device, "gds") for device in devices},
    }
    if not all(np.all(np.isfinite(value)) for key, value in found.items() if key in ("vcm", "saturation", "mirror", "idd_ma")):
        raise Infeasible("sweep: a value is not finite")
    found["slack"] = np.minimum(found["saturation"] - SATURATION_V, SATURATION_V * (current / np.maximum(floor, 1e-12) - 1))
    return found


def place(reduced, devices):
    """The common window over every point, VCM at its centre, and the width it must have (finding R15).

    reduced is {point: reduce(...)}, all on one sweep. An empty window puts VCM where the least slack is largest.
    Returns {"vcm", "low", "high", "needed", "sigma_mv"}, low and high None for an empty window.
    """
    points = list(reduced.values())
    vcm = points[0]["vcm"]
    for point in points[1:]:
        if point["vcm"].shape != vcm.shape or not np.allclose(point["vcm"], vcm, atol=1e-6):
            raise Infeasible("window: the points were not swept alike")
    slack = np.min([point["slack"] for point in points], axis=0)
    found = window(vcm, slack)
    centre = (found[0] + found[1]) / 2 if found else float(vcm[int(np.argmax(slack))])
    centre = min(max(centre, vcm[0] + EDGE_V), vcm[-1] - EDGE_V)  # so VCM plus and minus the edge is swept
    sigma = max(offset_sigma(devices, {d: at(vcm, point["gm"][d], centre) for d in devices},
                             {d: at(vcm, point["gds"][d], centre) for d in devices}) for point in points)
    return {"vcm": round(float(centre), 4), "low": found and found[0], "high": found and found[1],
            "needed": STEP_V + 3 * sigma * 1e-3, "sigma_mv": sigma, "best_slack": float(slack.max())}


def judge(placed, reduced, small, area_um2):
    """Figures at every point, the worst of each, the objective and the constraints of one candidate.

    reduced and small are {point: ...}, a point being (corner, temp). Constraints are fractions, feasible at <= 0.
    """
    vcm = placed["vcm"]
    points = {}
    for point, sweep in reduced.items():
        if point not in small:
            raise Infeasible(f"no small-signal run at {point}")
        try:
            figures = loop_figures(small[point]["frequency"], small[point]["loop"])
        except Infeasible as error:
            # judged as failing every loop row here, so the sampler still learns from the other figures
            figures = {"dc_gain_db": float(20 * np.log10(max(abs(small[point]["loop"][0]), 1e-6))), "ugf_mhz": 0.0,
                       "phase_margin_deg": -180.0, "crossings": 0, "error": str(error)}
        if "supply_gain" not in small[point] or "output_noise" not in small[point]:
            raise Infeasible(f"no noise or PSRR run at {point}")
        found = stretch(small[point]["frequency"], small[point]["loop"], small[point]["supply_gain"],
                        small[point]["output_noise"])
        missing = [key for key, value in found.items() if value is None]
        if missing and "error" not in figures:
            figures["error"] = f"{missing[0]}: not a finite figure"
        figures.update(found)
        grid = sweep["vcm"]
        edges = [vcm - EDGE_V, vcm, vcm + EDGE_V]
        figures.update(
            idd_ma=at(grid, sweep["idd_ma"], vcm),
            saturation_v=min(at(grid, sweep["saturation"], v) for v in edges),
            mirror_ratio=min(at(grid, sweep["mirror"], v) / at(grid, sweep["floor"], v) * MIRROR_FLOOR for v in edges),
            binding=sweep["binding"][int(np.argmin(np.abs(grid - vcm)))])
        points[point] = figures

    def worst(key, least=True):
        pick = min if least else max
        judged = [p for p in points if points[p][key] is not None]
        if not judged:
            return None, None
        point = pick(judged, key=lambda p: points[p][key])
        return points[point][key], point

    gain, gain_at = worst("dc_gain_db")
    ugf, ugf_at = worst("ugf_mhz")
    pm, pm_at = worst("phase_margin_deg")
    idd, idd_at = worst("idd_ma", least=False)
    saturation, saturation_at = worst("saturation_v")
    mirror, mirror_at = worst("mirror_ratio")
    noise, noise_at = worst("noise_nv_rthz", least=False)
    psrr, psrr_at = worst("psrr_db")
    hot = points.get(("ff", 125))
    if hot is None:
        raise Infeasible("no figure at ff, 125 C")
    sigma = placed["sigma_mv"]
    width = placed["high"] - placed["low"] if placed["low"] is not None else 2 * placed["best_slack"]
    rows = {
        "dc_gain": normalised(gain, GAIN_DB),
        "unity_gain_frequency": normalised(ugf, UGF_MHZ),
        "phase_margin": normalised(pm, PM_DEG),
        "supply_current": normalised(idd, IDD_MA, least=False),
        "offset_sigma": normalised(sigma, OFFSET_MV, least=False),
        "area": normalised(area_um2, AREA_UM2, least=False),
    }
    unjudged = [f"{point[0]}, {point[1]:g} C: {figures['error']}" for point, figures in points.items()
                 if "error" in figures]
    constraints = {
        "judged": float(len(unjudged)),
        "supply_current": (idd - IDD_MA) / IDD_MA,
        "saturation": (SATURATION_V - saturation) / SATURATION_V,
        "gain_ff_125": (GAIN_FF_HOT_DB - hot["dc_gain_db"]) / GAIN_FF_HOT_DB,
        "area": (area_um2 - AREA_UM2) / AREA_UM2,
        "ugf_margin": (UGF_MHZ + UGF_MARGIN_MHZ - ugf) / UGF_MHZ,
        "pm_margin": (PM_DEG + PM_MARGIN_DEG - pm) / PM_DEG,
        "mirror_floor": (MIRROR_FLOOR - mirror) / MIRROR_FLOOR,
        "window": (placed["needed"] - width) / placed["needed"],
    }
    return {
        "points": points, "vcm": vcm, "window": (placed["low"], placed["high"]), "window_needed": placed["needed"],
        "offset_sigma_mv": sigma, "area_um2": area_um2,
        "worst": {"dc_gain_db": (gain, gain_at), "ugf_mhz": (ugf, ugf_at), "phase_margin_deg": (pm, pm_at),
                  "idd_ma": (idd, idd_at), "saturation_v": (saturation, saturation_at),
                  "mirror_ratio": (mirror, mirror_at), "noise_nv_rthz": (noise, noise_at), "psrr_db": (psrr, psrr_at)},
        "rows": rows, "objective": max(min(rows.values()), FLOOR), "constraints": constraints,
        "feasible": all(value <= 0 for value in constraints.values()), "unjudged": unjudged,
    }
