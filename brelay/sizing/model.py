import math
from dataclasses import dataclass, replace

import numpy as np

from ..opamp import schematic
from ..primitives import mim_array, row
from ..sim import models
from . import area, measure, tables

POINTS = tuple((corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125))
UNIT = 10e-6  # IBIAS
CLOAD = 1e-12
FREQUENCY = np.logspace(0, 10, 1001)  # the loop bench's grid, dec 100 from 1 Hz to 10 GHz
EDGES = (-measure.EDGE_V, 0.0, measure.EDGE_V)
ITERATIONS = 6  # passes of the chain
NEWTON = 80  # steps at most
STEP_V = 0.1  # largest change of a node a step
GMIN = 1e-12
SETTLED_V = 1e-7
SETTLED_A = 1e-10
RAIL_BAND = 0.3  # V a node may stray past a rail while Newton settles
VDS_FLOOR = 0.01  # V, under which the chain reads no VGS from a density
CUTOFF_V = 0.3  # V under the tables' least VGS that a device may sit, off
RAILS = ("VDD", "VSS")
CAPACITANCES = ("cgg", "cgs", "cgd", "cdg", "cdd", "cds", "cbg", "cbd", "cbs")


class ModelError(ValueError):
    pass


# CIRCUIT
@dataclass
class Device:
    name: str  # instance.line, as schematic.devices names it
    model: str
    nets: tuple  # d, g, s, b
    w: np.ndarray  # per finger, um
    l: np.ndarray
    m: np.ndarray  # parallel fingers
    row_kind: str = "plain"  # how its primitive draws it, for the junctions

    @property
    def instance(self):
        return self.name.split(".")[0]

    @property
    def polarity(self):
        return "p" if self.model.startswith("pfet") else "n"


def structure(variant, sizing):
    """What must be alike for candidates to share one vectorised circuit."""
    return (variant, sizing["compensation"], sizing["load_kind"], sizing["sink_kind"],
            sizing.get("well_kind", "tail") if schematic.FAMILY[variant] == "p" else None,
            sizing["bleed"]["units"] > 0, sizing["pair"]["model"], sizing["cascode"]["model"], sizing["vbn"]["model"])


def fields(variant, sizings):
    """{part.name: array over candidates} of sizings that share one structure."""
    keys = {structure(variant, sizing) for sizing in sizings}
    if len(keys) != 1:
        raise ModelError(f"{len(keys)} structures in one batch; group candidates by model.structure first")
    found = {}
    for part, names in schematic.fields(variant, sizings[0]).items():
        for name in names:
            if name == "model":
                continue
            found[f"{part}.{name}"] = np.array([float(sizing[part][name]) for sizing in sizings])
    found["vcm"] = np.array([float(sizing["vcm"]) for sizing in sizings])
    return found


def circuit(variant, sizing, f):
    """Every transistor of the op-amp as schematic.devices writes it, with w, l and m as arrays over candidates.

    sizing is one candidate of the batch, for its choices; f holds the batch's sizes (fields()).
    """
    n = schematic.FAMILY[variant] == "n"
    nmos, pmos, native = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
    top, bottom = ("VDD", "VSS") if n else ("VSS", "VDD")
    near, far = (pmos, nmos) if n else (nmos, pmos)
    compensation = sizing["compensation"]
    found = []

    def add(name, model, nets, part, units=1, w=None, l=None, fingers=None, row_kind="plain"):
        found.append(Device(name, model, tuple(nets), f[w or f"{part}.w"], f[l or f"{part}.l"],
                            (f[fingers] if fingers else f[f"{part}.fingers"]) * units, row_kind))

    def mirror(instance, part, model, rail, gate, vc, outputs):
        """outputs: (drain net, units, plain) of each output."""
        add(f"{instance}.XMIN_1", model, (f"{instance}.DIN", gate, rail, rail), part, row_kind="mirror")
        for k, (drain, units, plain) in enumerate(outputs, 1):
            inner = drain if plain else f"{instance}.DOUT{k}"
            add(f"{instance}.XMOUT{k}_1", model, (inner, gate, rail, rail), part, units, row_kind="mirror")
        add(f"{instance}.XMCIN_1", model, (gate, vc, f"{instance}.DIN", rail), part,
            w=f"{part}.cascode_w", l=f"{part}.cascode_l")
        for k, (drain, units, plain) in enumerate(outputs, 1):
            if not plain:
                add(f"{instance}.XMCOUT{k}_1", model, (drain, vc, f"{instance}.DOUT{k}", rail), part, units,
                    w=f"{part}.cascode_w", l=f"{part}.cascode_l")

    # SIGNAL PATH
    well = "VW" if sizing.get("well_kind") == "replica" else "TAIL"
    pair_bulk = bottom if n else well
    add("pair.XM1_1", sizing["pair"]["model"], ("D1", "INP", "TAIL", pair_bulk), "pair", row_kind="pair")
    add("pair.XM2_1", sizing["pair"]["model"], ("D2", "INN", "TAIL", pair_bulk), "pair", row_kind="pair")
    add("mc1.XM1", sizing["cascode"]["model"], ("X", "VBN", "D1", bottom), "cascode")
    add("mc2.XM1", sizing["cascode"]["model"], ("M", "VBN", "D2", bottom), "cascode")
    add("m6.XM1", near, ("OUT", "X", top, top), "second")
    if sizing["load_kind"] == "cascode":
        mirror("load", "load", near, top, "M", "VCP", [("X", 1, False)])
    else:
        add("m3.XM1", near, ("M", "M", top, top), "load")
        add("m4.XM1", near, ("X", "M", top, top), "load")
    add("vbn.XM1", sizing["vbn"]["model"], ("VBN", "VBN", "TAIL", bottom), "vbn")
    sink_plain = sizing["sink_kind"] == "plain"
    nulling_replica = compensation == "nulling_replica"
    bleed = sizing["bleed"]["units"] > 0

    # BIAS
    if n:
        outputs = [("TAIL", f["bias.tail"], True), ("VBP", 1, True)]
        if "replica" in sizing:
            outputs.append(("VCP" if sizing["load_kind"] == "cascode" else "XR",
                            f["replica.units"] + (1 if nulling_replica else 0), True))
        mirror("bias", "bias", nmos, "VSS", "IBIAS", "VCN", outputs)
        add("pref.XM1", pmos, ("VBP", "VBP", "VDD", "VDD"), "source")
        add("svcn.XM1", pmos, ("VCN", "VBP", "VDD", "VDD"), "source")
        add("vcn.XM1", nmos, ("VCN", "VCN", "VSS", "VSS"), "vcn")
        add("svbn.XM1", pmos, ("VBN", "VBP", "VDD", "VDD"), "source", f["vbn.feed"])
        mirror("sink", "sink", nmos, "VSS", "NS", "VCN", [("OUT", f["sink.ratio"], sink_plain)])
        add("sns.XM1", pmos, ("NS", "VBP", "VDD", "VDD"), "source", f["sink.feed"])
        if bleed:
            add("bleed1.XM1", pmos, ("X", "VBP", "VDD", "VDD"), "source", f["bleed.units"])
            add("bleed2.XM1", pmos, ("M", "VBP", "VDD", "VDD"), "source", f["bleed.units"])
    else:
        outputs = [("VBP", 1, True), ("VBN", f["vbn.feed"], True), ("NS", f["sink.feed"], True), ("VCS", 1, True)]
        mirror("bias", "bias", nmos, "VSS", "IBIAS", "VCN", outputs)
        add("pref.XM1", pmos, ("VBP", "VBP", "VDD", "VDD"), "source")
        add("tail.XM1", pmos, ("TAIL", "VBP", "VDD", "VDD"), "source", f["bias.tail"])
        add("svcn.XM1", pmos, ("VCN", "VBP", "VDD", "VDD"), "source")
        add("vcn.XM1", nmos, ("VCN", "VCN", "VSS", "VSS"), "vcn")
        mirror("sink", "sink", pmos, "VDD", "NS", "VCS", [("OUT", f["sink.ratio"], sink_plain)])
        add("vcs.XM1", pmos, ("VCS", "VCS", "VDD", "VDD"), "vcs")
        if well == "VW":
            add("vw.XM1", pmos, ("VW", "VW", "VDD", "VDD"), "vw")
            add("svw.XM1", nmos, ("VW", "IBIAS", "VSS", "VSS"), "bias", f["vw.feed"])
        if bleed:
            add("bleed1.XM1", nmos, ("X", "IBIAS", "VSS", "VSS"), "bias", f["bleed.units"])
            add("bleed2.XM1", nmos, ("M", "IBIAS", "VSS", "VSS"), "bias", f["bleed.units"])

    # REPLICA OF M6 AND NULLING
    if "replica" in sizing:
        add("m6r.XM1", near, ("XR", "XR", top, top), "second", fingers="replica.fingers")
    if sizing["load_kind"] == "cascode":
        if n:
            add("vcp.XM1", near, ("VCP", "VCP", "XR", "XR"), "vcp")
        else:
            add("vcp.XM1", near, ("VCP", "VCP", "XR", "VSS"), "vcp")
            add("svr.XM1", pmos, ("VCP", "VBP", "VDD", "VDD"), "source", f["replica.units"])
    if nulling_replica:
        add("mz.XM1", native, ("Y", "VZ", "X", "VSS"), "nulling")
        add("svz.XM1", pmos, ("VZ", "VBP", "VDD", "VDD"), "source")
        add("mzr.XM1", native, ("VZ", "VZ", "XR", "VSS"), "nulling_replica")
    elif compensation == "nulling_vdd":
        add("mz.XM1", native, ("Y", "VDD", "X", "VSS"), "nulling")
    return found


# OPERATING POINT
class Point:
    """The tables of one corner point and the lookups of the op-amp's devices on them."""

    def __init__(self, corner, temp, folder=None):
        self.corner = models.corner(corner)
        self.temp = temp
        self.vdd = self.corner.vdd
        self.folder = folder
        self._tables = {}

    def table(self, model):
        if model not in self._tables:
            kwargs = {} if self.folder is None else {"folder": self.folder}
            self._tables[model] = tables.load(model, self.corner.name, self.temp, **kwargs)
        return self._tables[model]

    def by_current(self, device, current, vds, vsb):
        width = device.w * device.m
        return _scaled(self.table(device.model).by_density(
            _column(device.l, current), _column(device.w, current), current / _column(width, current),
            vds, vsb), _column(width, current))

    def by_vgs(self, device, vgs, vds, vsb):
        width = device.w * device.m
        return _scaled(self.table(device.model).by_vgs(
            _column(device.l, vgs), _column(device.w, vgs), vgs, vds, vsb), _column(width, vgs))


def _column(values, like):
    """An array over candidates against one of shape (candidates, VCM points)."""
    values = np.asarray(values, dtype=float)
    like = np.asarray(like)
    return values.reshape(values.shape + (1,) * (like.ndim - values.ndim)) if like.ndim > values.ndim else values


def _scaled(found, width):
    scaled = dict(found)
    for key in ("gm", "gds", "gmbs") + CAPACITANCES:
        if key in found:
            scaled[key] = found[key] * width
    scaled["id"] = found["density"] * width
    return scaled


class Bias:
    """Node voltages and device currents of one structure at one point, over candidates and VCM points."""

    def __init__(self, variant, sizing, devices, point, vcm):
        self.variant = variant
        self.sizing = sizing
        self.devices = {device.name: device for device in devices}
        self.point = point
        self.vcm = np.asarray(vcm, dtype=float)
        self.v = {}  # node voltages
        self.current = {}  # drain current magnitudes
        self.bad = np.zeros(self.vcm.shape, dtype=bool)
        self.reasons = np.full(self.vcm.shape, "", dtype=object)

    def clear(self):
        """Only the last pass of the solve counts, since the first ones start from guesses."""
        self.bad[...] = False
        self.reasons[...] = ""

    def flag(self, where, reason):
        where = np.broadcast_to(where, self.bad.shape)
        new = where & ~self.bad
        self.reasons[new] = reason
        self.bad |= where

    # LOOKUPS WITH RANGE GUARDS
    def _guard(self, name, vds, vsb, conducting=True):
        """VDS and VSB inside the tables; a candidate outside them is marked and computed at a legal stand-in.

        A device that carries current must have some VDS, since a density has no VGS at VDS = 0.
        """
        vds, vsb = np.broadcast_arrays(np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float))
        vds, vsb = np.broadcast_to(vds, self.bad.shape).copy(), np.broadcast_to(vsb, self.bad.shape).copy()
        low = vsb < 0
        self.flag(low, f"{name}: source-bulk junction forward-biased")
        out = ((vds < VDS_FLOOR) if conducting else (vds < 0)) | (vds > tables.VMAX) | (vsb > tables.VMAX)
        out |= ~np.isfinite(vds) | ~np.isfinite(vsb)
        self.flag(out, f"{name}: VDS or VSB outside the tables")
        vds[out | ~np.isfinite(vds)] = 0.6
        vsb[low | out | ~np.isfinite(vsb)] = 0.0
        return vds, vsb

    def vgs(self, name, current, vds, vsb):
        device = self.devices[name]
        vds, vsb = self._guard(name, vds, vsb)
        current = np.broadcast_to(np.asarray(current, dtype=float), self.bad.shape).copy()
        density = current / _column(device.w * device.m, current)
        low, high = self.point.table(device.model).density_range(_column(device.l, current),
                                                                  _column(device.w, current), vds, vsb)
        out = ~(density >= low) | ~(density <= high)
        self.flag(out, f"{name}: current density outside the table")
        current[out] = (np.sqrt(low * high) * _column(device.w * device.m, current) * np.ones_like(current))[out]
        found = self.point.by_current(device, current, vds, vsb)
        return found["vgs"]

    def drain(self, name, vgs, vds, vsb):
        device = self.devices[name]
        vds, vsb = self._guard(name, vds, vsb, conducting=False)
        vgs = np.broadcast_to(np.asarray(vgs, dtype=float), self.bad.shape).copy()
        low, high = self.point.table(device.model).vgs_range()
        out = ~(vgs >= low) | ~(vgs <= high)
        self.flag(out, f"{name}: VGS outside the table")
        vgs[out] = (low + high) / 2
        return self.point.by_vgs(device, vgs, vds, vsb)["id"]

    # SOLVE
    def solve(self, settle=True):
        """The chain, then Newton unless settle is False (the chain alone is right where every device is in
        saturation, which is where the window's edges lie)."""
        if schematic.FAMILY[self.variant] == "n":
            self._solve_n()
        else:
            self._solve_p()
        if not settle:
            return self
        self.clear()
        return self.settle()

    def _start(self, guess):
        """The rails, the inputs and OUT at VCM, and a first guess of every other node."""
        full = lambda value: np.full(self.vcm.shape, float(value))
        self.v.update(VDD=full(self.point.vdd), VSS=full(0), INP=self.vcm, INN=self.vcm, OUT=self.vcm)
        for node, value in guess.items():
            self.v[node] = np.broadcast_to(np.asarray(value, dtype=float), self.vcm.shape).copy()

    def _reference(self, output):
        """One pass over IBIAS, VBP (the PMOS reference fed by one bias output), VCN and the bias input's inner
        drain. Returns the reference's VSG, which every PMOS unit source shares."""
        v, i, vdd = self.v, self.current, self.point.vdd
        i["bias.XMIN_1"] = i["bias.XMCIN_1"] = np.full(self.vcm.shape, UNIT)
        v["IBIAS"] = self.vgs("bias.XMIN_1", UNIT, v["bias.DIN"], 0)
        i[output] = i["pref.XM1"] = self.drain(output, v["IBIAS"], v["VBP"], 0)
        vsg = self.vgs("pref.XM1", i["pref.XM1"], vdd - v["VBP"], 0)
        v["VBP"] = vdd - vsg
        i["svcn.XM1"] = i["vcn.XM1"] = self.drain("svcn.XM1", vsg, vdd - v["VCN"], 0)
        v["VCN"] = self.vgs("vcn.XM1", i["vcn.XM1"], v["VCN"], 0)
        v["bias.DIN"] = v["VCN"] - self.vgs("bias.XMCIN_1", UNIT, v["IBIAS"] - v["bias.DIN"], v["bias.DIN"])
        return vsg

    def _solve_n(self):
        s, vdd, vcm = self.sizing, self.point.vdd, self.vcm
        shape = vcm.shape
        v = self.v
        guess = {"bias.DIN": 0.2, "IBIAS": 0.45, "VCN": 0.7, "VBP": vdd - 0.5, "NS": 0.45, "sink.DIN": 0.2,
                 "sink.DOUT1": 0.2, "X": vdd - 0.45, "TAIL": vcm - 0.45, "VBN": vcm, "D1": vcm - 0.2,
                 "D2": vcm - 0.2, "M": vdd - 0.5, "XR": vdd - 0.45, "VCP": vdd - 0.9, "VZ": vdd - 0.2,
                 "load.DIN": vdd - 0.25, "load.DOUT1": vdd - 0.25}
        self._start(guess)
        i = self.current
        replica = "replica" in s
        nulling_replica = s["compensation"] == "nulling_replica"
        cascode_load = s["load_kind"] == "cascode"

        for _ in range(ITERATIONS):
            self.clear()

            vsg_ref = self._reference("bias.XMOUT2_1")

            def source(name, node):
                i[name] = self.drain(name, vsg_ref, vdd - v[node], 0)
                return i[name]

            # SINK AND SECOND STAGE
            feed = source("sns.XM1", "NS")
            i["sink.XMIN_1"] = i["sink.XMCIN_1"] = feed
            v["NS"] = self.vgs("sink.XMIN_1", feed, v["sink.DIN"], 0)
            v["sink.DIN"] = v["VCN"] - self.vgs("sink.XMCIN_1", feed, v["NS"] - v["sink.DIN"], v["sink.DIN"])
            if s["sink_kind"] == "cascode":
                i["sink.XMOUT1_1"] = self.drain("sink.XMOUT1_1", v["NS"], v["sink.DOUT1"], 0)
                i["sink.XMCOUT1_1"] = i["sink.XMOUT1_1"]
                v["sink.DOUT1"] = v["VCN"] - self.vgs("sink.XMCOUT1_1", i["sink.XMOUT1_1"],
                                                       v["OUT"] - v["sink.DOUT1"], v["sink.DOUT1"])
            else:
                i["sink.XMOUT1_1"] = self.drain("sink.XMOUT1_1", v["NS"], v["OUT"], 0)
            i["m6.XM1"] = i["sink.XMOUT1_1"]
            v["X"] = vdd - self.vgs("m6.XM1", i["m6.XM1"], vdd - v["OUT"], 0)

            # TAIL, PAIR AND CASCODES
            # the VBN diode returns its feed through the tail
            i["vbn.XM1"] = source("svbn.XM1", "VBN")
            i["bias.XMOUT1_1"] = self.drain("bias.XMOUT1_1", v["IBIAS"], v["TAIL"], 0)
            half = (i["bias.XMOUT1_1"] - i["vbn.XM1"]) / 2
            i["pair.XM1_1"] = i["pair.XM2_1"] = i["mc1.XM1"] = i["mc2.XM1"] = half
            v["TAIL"] = vcm - self.vgs("pair.XM1_1", half, v["D1"] - v["TAIL"], v["TAIL"])
            v["VBN"] = v["TAIL"] + self.vgs("vbn.XM1", i["vbn.XM1"], v["VBN"] - v["TAIL"], v["TAIL"])
            for drain, node in (("X", "D1"), ("M", "D2")):
                name = "mc1.XM1" if node == "D1" else "mc2.XM1"
                v[node] = v["VBN"] - self.vgs(name, half, v[drain] - v[node], v[node])

            # LOAD
            bled = {"X": 0.0, "M": 0.0}
            if s["bleed"]["units"] > 0:
                bled = {"X": source("bleed1.XM1", "X"), "M": source("bleed2.XM1", "M")}
            load = half - bled["M"]
            if cascode_load:
                i["load.XMIN_1"] = i["load.XMCIN_1"] = load
                v["M"] = vdd - self.vgs("load.XMIN_1", load, vdd - v["load.DIN"], 0)
                i["load.XMOUT1_1"] = i["load.XMCOUT1_1"] = half - bled["X"]
            else:
                i["m3.XM1"] = load
                v["M"] = vdd - self.vgs("m3.XM1", load, vdd - v["M"], 0)
                i["m4.XM1"] = half - bled["X"]

            # REPLICA OF M6
            if replica:
                out3 = self.drain("bias.XMOUT3_1", v["IBIAS"], v["VCP" if cascode_load else "XR"], 0)
                i["bias.XMOUT3_1"] = out3
                into = source("svz.XM1", "VZ") if nulling_replica else 0.0
                i["m6r.XM1"] = out3 - into
                v["XR"] = vdd - self.vgs("m6r.XM1", i["m6r.XM1"], vdd - v["XR"], 0)
                if cascode_load:
                    i["vcp.XM1"] = out3
                    v["VCP"] = v["XR"] - self.vgs("vcp.XM1", out3, v["XR"] - v["VCP"], 0)
                if nulling_replica:
                    i["mzr.XM1"] = into
                    v["VZ"] = v["XR"] + self.vgs("mzr.XM1", into, v["VZ"] - v["XR"], v["XR"])
            if cascode_load:
                for side, inner, cascode in (("M", "load.DIN", "load.XMCIN_1"), ("X", "load.DOUT1", "load.XMCOUT1_1")):
                    v[inner] = v["VCP"] + self.vgs(cascode, i[cascode], v[inner] - v[side], vdd - v[inner])
        if s["compensation"] == "nulling_vdd":
            v["VZ"] = np.full(shape, vdd)
        v["Y"] = v["X"]
        for device in self.devices.values():
            i.setdefault(device.name, np.zeros(shape))

    def _solve_p(self):
        s, vdd, vcm = self.sizing, self.point.vdd, self.vcm
        shape = vcm.shape
        v = self.v
        guess = {"bias.DIN": 0.2, "IBIAS": 0.6, "VCN": 0.8, "VBP": vdd - 0.6, "NS": vdd - 0.6,
                 "sink.DIN": vdd - 0.2, "sink.DOUT1": vdd - 0.2, "VCS": vdd - 0.8, "X": 0.45, "TAIL": vcm + 0.5,
                 "VBN": vcm, "D1": vcm + 0.2, "D2": vcm + 0.2, "M": 0.5, "XR": 0.45, "VCP": 0.9,
                 "VW": vdd - 0.5, "load.DIN": 0.25, "load.DOUT1": 0.25}
        self._start(guess)
        i = self.current
        cascode_load = s["load_kind"] == "cascode"
        well = s.get("well_kind") == "replica"

        for _ in range(ITERATIONS):
            self.clear()

            vsg_ref = self._reference("bias.XMOUT1_1")

            def sink(name, node):
                i[name] = self.drain(name, v["IBIAS"], v[node], 0)
                return i[name]

            def source(name, node):
                i[name] = self.drain(name, vsg_ref, vdd - v[node], 0)
                return i[name]

            # SOURCE MIRROR AND SECOND STAGE
            i["vcs.XM1"] = sink("bias.XMOUT4_1", "VCS")
            v["VCS"] = vdd - self.vgs("vcs.XM1", i["vcs.XM1"], vdd - v["VCS"], 0)
            feed = sink("bias.XMOUT3_1", "NS")
            i["sink.XMIN_1"] = i["sink.XMCIN_1"] = feed
            v["NS"] = vdd - self.vgs("sink.XMIN_1", feed, vdd - v["sink.DIN"], 0)
            v["sink.DIN"] = v["VCS"] + self.vgs("sink.XMCIN_1", feed, v["sink.DIN"] - v["NS"], vdd - v["sink.DIN"])
            if s["sink_kind"] == "cascode":
                i["sink.XMOUT1_1"] = self.drain("sink.XMOUT1_1", vdd - v["NS"], vdd - v["sink.DOUT1"], 0)
                i["sink.XMCOUT1_1"] = i["sink.XMOUT1_1"]
                v["sink.DOUT1"] = v["VCS"] + self.vgs("sink.XMCOUT1_1", i["sink.XMOUT1_1"],
                                                       v["sink.DOUT1"] - v["OUT"], vdd - v["sink.DOUT1"])
            else:
                i["sink.XMOUT1_1"] = self.drain("sink.XMOUT1_1", vdd - v["NS"], vdd - v["OUT"], 0)
            i["m6.XM1"] = i["sink.XMOUT1_1"]
            v["X"] = self.vgs("m6.XM1", i["m6.XM1"], v["OUT"], 0)

            # WELL, TAIL, PAIR AND CASCODES
            if well:
                i["vw.XM1"] = sink("svw.XM1", "VW")
                v["VW"] = vdd - self.vgs("vw.XM1", i["vw.XM1"], vdd - v["VW"], 0)
            i["tail.XM1"] = source("tail.XM1", "TAIL")
            i["vbn.XM1"] = sink("bias.XMOUT2_1", "VBN")
            half = (i["tail.XM1"] - i["vbn.XM1"]) / 2
            i["pair.XM1_1"] = i["pair.XM2_1"] = i["mc1.XM1"] = i["mc2.XM1"] = half
            bulk = v["VW"] if well else v["TAIL"]
            v["TAIL"] = vcm + self.vgs("pair.XM1_1", half, v["TAIL"] - v["D1"], bulk - v["TAIL"])
            v["VBN"] = v["TAIL"] - self.vgs("vbn.XM1", i["vbn.XM1"], v["TAIL"] - v["VBN"], vdd - v["TAIL"])
            for drain, node, name in (("X", "D1", "mc1.XM1"), ("M", "D2", "mc2.XM1")):
                v[node] = v["VBN"] + self.vgs(name, half, v[node] - v[drain], vdd - v[node])

            # LOAD
            bled = {"X": 0.0, "M": 0.0}
            if s["bleed"]["units"] > 0:
                bled = {"X": sink("bleed1.XM1", "X"), "M": sink("bleed2.XM1", "M")}
            load = half - bled["M"]
            if cascode_load:
                i["load.XMIN_1"] = i["load.XMCIN_1"] = load
                v["M"] = self.vgs("load.XMIN_1", load, v["load.DIN"], 0)
                i["load.XMOUT1_1"] = i["load.XMCOUT1_1"] = half - bled["X"]
                i["svr.XM1"] = i["vcp.XM1"] = i["m6r.XM1"] = source("svr.XM1", "VCP")
                v["XR"] = self.vgs("m6r.XM1", i["m6r.XM1"], v["XR"], 0)
                v["VCP"] = v["XR"] + self.vgs("vcp.XM1", i["vcp.XM1"], v["VCP"] - v["XR"], v["XR"])
                for side, inner, cascode in (("M", "load.DIN", "load.XMCIN_1"), ("X", "load.DOUT1", "load.XMCOUT1_1")):
                    v[inner] = v["VCP"] - self.vgs(cascode, i[cascode], v[side] - v[inner], v[inner])
            else:
                i["m3.XM1"] = load
                v["M"] = self.vgs("m3.XM1", load, v["M"], 0)
                i["m4.XM1"] = half - bled["X"]
        v["Y"] = v["X"]
        for device in self.devices.values():
            i.setdefault(device.name, np.zeros(shape))

    # NEWTON ON THE TABLES
    def settle(self):
        """Kirchhoff's current law at every node on the tables' currents, from the chain's voltages.

        The chain assumes every device in saturation; Newton steps then settle the ones that are not, as ngspice
        would, with the follower's INN on OUT and a gmin on every node so that a node on MZ alone is not floating.
        Each node moves by at most STEP_V a step. The tables' kinks (VDS = 0, their edges) can trap a point in a
        cycle of two states, so in the second half of the steps a step that raised the residual halves the next
        ones. A candidate and VCM point leaves once it has settled.
        """
        names = [net for net in self.v if net not in RAILS + ("INP", "INN")]
        index = {net: k for k, net in enumerate(names)}
        shape = self.bad.shape
        size = len(names)
        flat = lambda value: np.broadcast_to(np.asarray(value, dtype=float), shape).reshape(-1)
        x = np.stack([flat(self.v[net]) for net in names], axis=-1)
        vcm = flat(self.vcm)
        zeros = np.zeros(shape)
        devices = [replace(device, w=flat(_column(device.w, zeros)), l=flat(_column(device.l, zeros)),
                           m=flat(_column(device.m, zeros)))
                   for device in self.devices.values()]

        def assemble(rows, here):
            fixed = {"VDD": np.full(len(rows), self.point.vdd), "VSS": np.zeros(len(rows)), "INP": vcm[rows]}
            voltage = lambda net: fixed[net] if net in fixed else here[:, index["OUT" if net == "INN" else net]]
            residual = GMIN * here
            jacobian = np.zeros((len(rows), size, size))
            jacobian[:, range(size), range(size)] = GMIN
            if "IBIAS" in index:
                residual[:, index["IBIAS"]] -= UNIT
            for device in devices:
                part = replace(device, w=device.w[rows], l=device.l[rows], m=device.m[rows])
                current, slopes = self._branch(part, [voltage(net) for net in device.nets])
                d, g, s, b = ["OUT" if net == "INN" else net for net in device.nets]
                for node, sign in ((d, 1), (s, -1)):
                    if node not in index:
                        continue
                    residual[:, index[node]] += sign * current
                    for terminal, slope in zip((d, g, s, b), slopes):
                        if terminal in index:
                            jacobian[:, index[node], index[terminal]] += sign * slope
            return residual, jacobian

        settled = np.zeros(len(x), dtype=bool)
        active = np.arange(len(x))
        damping = np.ones(len(x))
        last = np.full(len(x), np.inf)
        for step_count in range(NEWTON):
            residual, jacobian = assemble(active, x[active])
            with np.errstate(all="ignore"):
                step = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
            size_now = np.abs(residual).max(axis=-1)
            if step_count >= NEWTON // 2:
                worse = size_now > last[active]
                damping[active] = np.where(worse, np.maximum(damping[active] / 2, 1 / 256),
                                           np.minimum(damping[active] * 1.2, 1))
            last[active] = size_now
            step = np.clip(np.where(np.isfinite(step), step, 0.0), -STEP_V, STEP_V) * damping[active, None]
            x[active] = np.clip(x[active] + step, -RAIL_BAND, self.point.vdd + RAIL_BAND)
            done = (np.abs(step).max(axis=-1) < SETTLED_V) & (size_now < SETTLED_A)
            settled[active[done]] = True
            active = active[~done]
            if not len(active):
                break
        for net, k in index.items():
            self.v[net] = x[:, k].reshape(shape)
        self.v["INN"] = self.v["OUT"]
        used = {net for device in self.devices.values() for net in device.nets}
        self.v = {net: value for net, value in self.v.items() if net in used}
        self.flag(~settled.reshape(shape), "the operating point did not settle")
        for device in self.devices.values():
            self.current[device.name] = np.abs(self._branch(device, [self.v[net] for net in device.nets])[0])
        return self

    def _branch(self, device, volts):
        """Drain-to-source current and its slopes to d, g, s and b, with drain and source swapped where VDS < 0."""
        d, g, s, b = np.broadcast_arrays(*volts)
        sign = 1 if device.polarity == "n" else -1
        swapped = sign * (d - s) < 0
        source, drain = np.where(swapped, d, s), np.where(swapped, s, d)
        vgs, vds, vsb = sign * (g - source), sign * (drain - source), sign * (source - b)
        # Past the tables the current is continued from their edge (exponentially below the least VGS, linearly
        # elsewhere), so that Newton keeps a slope; settled voltages are checked against the tables in operating().
        low, high = self.point.table(device.model).vgs_range()
        edge = np.clip(vgs, low, high), np.clip(vds, 0, tables.VMAX), np.clip(vsb, 0, tables.VMAX)
        op = self.point.by_vgs(device, *edge)
        gm, gds, gmbs = op["gm"], op["gds"], op["gmbs"]
        below = np.minimum(vgs - edge[0], 0)
        slope = np.clip(gm / np.maximum(op["id"], 1e-30), 0, 1 / (0.6 * 0.0259))  # at most subthreshold's
        factor = np.exp(below * slope)
        current = (op["id"] + gm * np.maximum(vgs - edge[0], 0) + gds * (vds - edge[1])
                   - gmbs * (vsb - edge[2])) * factor
        gm, gds, gmbs = gm * factor, gds * factor, gmbs * factor
        flow = np.where(swapped, -1.0, 1.0) * sign  # drain-to-source in the netlist's own terminals
        current = flow * current
        # slopes of the current from the device's own drain to its own source, then to the netlist's terminals
        to_drain, to_gate, to_bulk = gds, gm, gmbs
        to_source = -(gm + gds + gmbs)
        slope_d = np.where(swapped, to_source, to_drain)
        slope_s = np.where(swapped, to_drain, to_source)
        scale = np.where(swapped, -1.0, 1.0)
        return current, (scale * slope_d, scale * to_gate, scale * slope_s, scale * to_bulk)

    # DEVICE OPERATING POINTS
    def terminals(self, device):
        """VGS, VDS and VSB in the device's own sense."""
        d, g, s, b = (self.v[net] for net in device.nets)
        sign = 1 if device.polarity == "n" else -1
        return sign * (g - s), sign * (d - s), sign * (s - b)

    def operating(self):
        """{device: lookup with id, vgs, vds and vsb} at the settled voltages."""
        found = {}
        for name, device in self.devices.items():
            vgs, vds, vsb = self.terminals(device)
            # a device with its drain under its source (MZ by a few nV) is read the other way round
            swapped = vds < 0
            vgs, vsb = np.where(swapped, vgs - vds, vgs), np.where(swapped, vsb + vds, vsb)
            vds = np.abs(vds)
            vds, vsb = self._guard(name, vds, vsb, conducting=False)
            vdb = vds + vsb
            past = vdb > tables.VMAX
            self.flag(past, f"{name}: drain-bulk junction past the tables")
            gate = np.broadcast_to(vgs, self.bad.shape).copy()
            low, high = self.point.table(device.model).vgs_range()
            out = ~(gate >= low - CUTOFF_V) | ~(gate <= high)
            self.flag(out, f"{name}: VGS outside the table")
            gate[out] = (low + high) / 2
            op = self.point.by_vgs(device, np.maximum(gate, low), vds, vsb)
            # a device just under the least VGS is off: its current and conductances fall as in subthreshold
            # from the table's edge, and its capacitances stay at the edge's
            slope = np.clip(op["gm"] / np.maximum(op["id"], 1e-30), 0, 1 / (0.6 * 0.0259))
            factor = np.exp(np.minimum(gate - low, 0) * slope)
            for key in ("id", "density", "gm", "gds", "gmbs"):
                op[key] = op[key] * factor
            op.update(vgs=gate, vds=vds, vsb=vsb, vdb=np.where(past, tables.VMAX, vdb))
            found[name] = op
        return found


# SMALL SIGNAL
def junctions(point, device, op):
    """Drain-bulk and source-bulk junction capacitance of all fingers, from the drawn geometry."""
    table = point.table(device.model)
    geometry = row.diffusion(device.model, device.w, device.m, device.row_kind)
    d, g, s, b = device.nets
    vdb = op["vdb"]
    drain = table.junction(_column(device.w, vdb), _column(geometry["ad"], vdb), _column(geometry["pd"], vdb),
                           np.maximum(vdb, 0))
    source = table.junction(_column(device.w, vdb), _column(geometry["as"], vdb), _column(geometry["ps"], vdb),
                            np.maximum(op["vsb"], 0))
    count = _column(device.m, vdb)
    return drain * count, source * count


def charges(op):
    """The device's 4 by 4 capacitance matrix in d, g, s, b, signed as a nodal matrix (row: the terminal's
    charging current, column: the voltage), from the tables' rows of g, d and b; the s row and the b column follow
    from charge conservation. BSIM's drain row is not the transpose of its gate column (cdg is not cgd)."""
    gg, gd, gs = op["cgg"], op["cgd"], op["cgs"]
    dg, dd, ds = op["cdg"], op["cdd"], op["cds"]
    bg, bd, bs = op["cbg"], op["cbd"], op["cbs"]
    gb = gg - gd - gs
    db = dd - dg - ds
    sg = gg - dg - bg
    sd = dd - gd - bd
    ss = gs + ds + bs
    sb = ss - sg - sd
    bb = gb + db + sb
    return ((dd, -dg, -ds, -db),
            (-gd, gg, -gs, -gb),
            (-sd, -sg, ss, -sb),
            (-bd, -bg, -bs, bb))


def nodes(devices, capacitors):
    found = []
    for nets in [device.nets for device in devices] + [nets for nets, _ in capacitors]:
        for net in nets:
            if net not in RAILS + ("INP",) and net not in found:
                found.append(net)
    return found


def loop_gain(devices, ops, capacitors, shape, frequency=FREQUENCY):
    """Loop gain of the follower by Tian's double injection in the wire from OUT to INN, as the loop bench
    measures it, over candidates and VCM points; INP and the rails are AC ground.

    ops hold each device's gm, gds, gmbs, its capacitances with overlap and its junctions (cdb, csb);
    capacitors are ((a, b), farads) with farads an array over candidates.
    """
    names = nodes(devices, capacitors)
    index = {net: k for k, net in enumerate(names)}
    size = len(names) + 1  # and the probe's branch current
    G = np.zeros(shape + (size, size))
    C = np.zeros(shape + (size, size))

    def stamp(matrix, a, b, value, control=None):
        """value from a to b, driven by control's voltage (a two-terminal element when control is None)."""
        value = np.broadcast_to(value, shape)
        p, q = control or (a, b)
        for row, sign_row in ((a, 1), (b, -1)):
            for column, sign_column in ((p, 1), (q, -1)):
                if row in index and column in index:
                    matrix[..., index[row], index[column]] += sign_row * sign_column * value

    for device in devices:
        op = ops[device.name]
        d, g, s, b = device.nets
        stamp(G, d, s, op["gm"], (g, s))
        stamp(G, d, s, op["gds"], (d, s))
        stamp(G, d, s, op["gmbs"], (b, s))
        terminals = (d, g, s, b)
        for row, entries in zip(terminals, charges(op)):
            for column, value in zip(terminals, entries):
                if row in index and column in index:
                    C[..., index[row], index[column]] += np.broadcast_to(value, shape)
        stamp(C, d, b, op["cdb"])
        stamp(C, s, b, op["csb"])
    for (a, b), value in capacitors:
        stamp(C, a, b, _column(value, np.zeros(shape)))

    # PROBE: a voltage source from INN to OUT, and a current into INN
    inn, out, branch = index["INN"], index["OUT"], size - 1
    G[..., inn, branch] += 1
    G[..., out, branch] -= 1
    G[..., branch, inn] += 1
    G[..., branch, out] -= 1
    rhs = np.zeros(shape + (size, 2))
    rhs[..., branch, 0] = 1
    rhs[..., inn, 1] = 1

    found = np.empty(shape + (len(frequency),), dtype=complex)
    for k, hertz in enumerate(frequency):
        with np.errstate(all="ignore"):
            solution = np.linalg.solve(G + 2j * math.pi * hertz * C, rhs)
            v1, i1 = solution[..., inn, 0], solution[..., branch, 0]
            v2, i2 = solution[..., inn, 1], solution[..., branch, 1]
            found[..., k] = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    return found


# FIGURES
@dataclass
class Result:
    """Figures of one candidate at the nine points, in the study's terms."""
    points: dict
    worst: dict
    window: tuple  # (low, high) of the common input window, None when it is empty
    vcm: float
    feasible: bool
    unjudged: list  # points the model could not judge, with the reason
    failed: list  # constraints not held


def capacitors(variant, sizing, f, point, parasitics):
    """((a, b), farads) of CC, the load, the parasitic set and the input gate the loop sees on OUT."""
    cc = np.array([mim_array.capacitance(mim_array.Params(w, l, int(rows), int(columns)), point.corner.cap)
                   for w, l, rows, columns in zip(f["cc.w"], f["cc.l"], f["cc.rows"], f["cc.columns"])])
    plate = "Y" if sizing["compensation"].startswith("nulling") else "D1"
    found = [((plate, "OUT"), cc), (("OUT", "VSS"), np.full_like(cc, CLOAD))]
    found += [((net, "VSS"), np.full_like(cc, value)) for net, value in (parasitics or {}).items()]
    return found


WINDOW = np.round(np.arange(0.1, 1.1 + 1e-9, 0.025), 6)  # VCM grid of the input window, edges interpolated


def mirror_name(devices):
    return "load.XMIN_1" if any(device.name == "load.XMIN_1" for device in devices) else "m3.XM1"


def slack(bias, devices):
    """Least of the saturation and mirror-floor slack over the VCM points, as measure.reduce defines it."""
    ops = bias.operating()
    margins = np.min([ops[device.name]["vds"] - ops[device.name]["vdsat"] for device in devices
                      if device.instance not in measure.NULLING], axis=0)
    half = (bias.current["pair.XM1_1"] + bias.current["pair.XM2_1"]) / 2
    floor = measure.MIRROR_FLOOR * half
    mirror = bias.current[mirror_name(devices)]
    found = np.minimum(margins - measure.SATURATION_V,
                       measure.SATURATION_V * (mirror / np.maximum(floor, 1e-12) - 1))
    return np.where(bias.bad, -1.0, found)


def placed(variant, sizings, devices, sizing, folder, points):
    """(low, high) of each candidate's common input window, None where it is empty, and the VCM it places."""
    count = len(sizings)
    grid = np.broadcast_to(WINDOW, (count, len(WINDOW)))
    least = np.full((count, len(WINDOW)), np.inf)
    for corner, temp in points:
        bias = Bias(variant, sizing, devices, Point(corner, temp, folder), grid).solve(settle=False)
        least = np.minimum(least, slack(bias, devices))
    windows, centres = [], []
    for k in range(count):
        found = measure.window(WINDOW, least[k])
        windows.append(found)
        centre = (found[0] + found[1]) / 2 if found else float(WINDOW[int(np.argmax(least[k]))])
        centres.append(min(max(centre, WINDOW[0] + measure.EDGE_V), WINDOW[-1] - measure.EDGE_V))
    return windows, np.array(centres)


def evaluate(variant, sizings, parasitics=None, folder=None, points=POINTS, frequency=FREQUENCY, vcm=None):
    """The hand model's Result of each candidate of one structure.

    VCM is placed at the centre of the common input window, as the study places it; vcm, an array over
    candidates, overrides that (to judge at the VCM another evaluator placed).
    """
    f = fields(variant, sizings)
    devices = circuit(variant, sizings[0], f)
    judged = [device for device in devices if device.instance not in measure.NULLING]
    windows, centre = placed(variant, sizings, devices, sizings[0], folder, points)
    if vcm is not None:
        centre = np.asarray(vcm, dtype=float)
    grid = centre[:, None] + np.array(EDGES)[None, :]
    count = len(sizings)
    figures = [dict() for _ in range(count)]
    reasons = [[] for _ in range(count)]
    mirror = mirror_name(devices)
    for corner, temp in points:
        point = Point(corner, temp, folder)
        bias = Bias(variant, sizings[0], devices, point, grid).solve()
        ops = bias.operating()
        margins = np.array([ops[device.name]["vds"] - ops[device.name]["vdsat"] for device in judged])
        half = (bias.current["pair.XM1_1"] + bias.current["pair.XM2_1"]) / 2
        ratio = bias.current[mirror] / half
        # every branch ends in an NMOS on VSS, the bias diode's IBIAS included
        supply = sum(bias.current[device.name] for device in devices
                     if device.polarity == "n" and device.nets[2] == "VSS")
        centre_ops = {}
        for device in devices:
            op = {key: value[:, 1:2] for key, value in ops[device.name].items()}
            op["cdb"], op["csb"] = junctions(point, device, op)
            centre_ops[device.name] = op
        loop = loop_gain(devices, centre_ops, capacitors(variant, sizings[0], f, point, parasitics),
                         (count, 1), frequency)[:, 0, :]
        for k in range(count):
            try:
                found = measure.loop_figures(frequency, loop[k])
            except measure.Infeasible as error:
                found = {"dc_gain_db": float(20 * np.log10(max(abs(loop[k][0]), 1e-6))), "ugf_mhz": 0.0,
                         "phase_margin_deg": -180.0, "crossings": 0, "error": str(error)}
            least = margins[:, k, :].min(axis=1)
            found.update(
                idd_ma=float(supply[k, 1]) * 1e3, saturation_v=float(least.min()),
                binding=judged[int(least.argmin())].name, mirror_ratio=float(ratio[k].min()),
                nodes={net: float(value[k, 1]) for net, value in bias.v.items()},
                margins={device.name: tuple(float(x) for x in margins[j, k]) for j, device in enumerate(judged)},
                gm={device.name: float(ops[device.name]["gm"][k, 1]) for device in devices},
                gds={device.name: float(ops[device.name]["gds"][k, 1]) for device in devices},
                judged=tuple(bool(value) for value in ~bias.bad[k]))
            figures[k][(corner, temp)] = found
            if bias.bad[k].any():
                reasons[k].append(f"{corner}, {temp:g} C: {next(r for r in bias.reasons[k] if r)}")
    return [judge(variant, sizings[k], figures[k], reasons[k], windows[k], float(centre[k])) for k in range(count)]


def judge(variant, sizing, points, reasons, window, vcm):
    """Worst figures and constraints of one candidate from its figures at each point."""
    def worst(key, least=True):
        pick = min if least else max
        point = pick(points, key=lambda p: points[p][key])
        return points[point][key], point

    sigma = 0.0
    listed = schematic.devices(variant, sizing)
    for figures in points.values():
        try:
            gm = {device: figures["gm"][f"{device.instance}.{device.line}"] for device in listed}
            gds = {device: figures["gds"][f"{device.instance}.{device.line}"] for device in listed}
            sigma = max(sigma, measure.offset_sigma(listed, gm, gds))
        except (KeyError, measure.Infeasible) as error:
            reasons.append(f"offset: {error}")
    estimate = sum(area.area(params) for _, _, params, _ in schematic.plan(variant, sizing))
    found = {key: worst(key, least) for key, least in (("dc_gain_db", True), ("ugf_mhz", True),
                                                       ("phase_margin_deg", True), ("idd_ma", False),
                                                       ("saturation_v", True), ("mirror_ratio", True))}
    hot = points.get(("ff", 125))
    needed = measure.STEP_V + 3 * sigma * 1e-3
    broken = {
        "supply_current": found["idd_ma"][0] > measure.IDD_MA,
        "saturation": found["saturation_v"][0] < measure.SATURATION_V,
        "mirror_floor": found["mirror_ratio"][0] < measure.MIRROR_FLOOR,
        "gain_ff_125": hot is None or hot["dc_gain_db"] < measure.GAIN_FF_HOT_DB,
        "ugf_margin": found["ugf_mhz"][0] < measure.UGF_MHZ + measure.UGF_MARGIN_MHZ,
        "pm_margin": found["phase_margin_deg"][0] < measure.PM_DEG + measure.PM_MARGIN_DEG,
        "area": estimate > measure.AREA_UM2,
        "window": window is None or window[1] - window[0] < needed,
    }
    unjudged = reasons + [f"{point[0]}, {point[1]:g} C: {figures['error']}" for point, figures in points.items()
                          if "error" in figures]
    failed = [name for name, value in broken.items() if value]
    worst_found = dict(found, offset_sigma_mv=(sigma, None), area_um2=(estimate, None))
    return Result(points, worst_found, window, vcm, not (failed or unjudged), unjudged, failed)
