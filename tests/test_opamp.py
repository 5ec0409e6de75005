import importlib.util
import re
import tomllib

import pytest

from brelay.opamp import schematic
from brelay.sim import models, spice
from brelay.sim.models import ROOT

KIT_MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt",
              "sky130_fd_pr__cap_mim_m3_1"}


START = ROOT / "sizing" / "start.toml"
HAND = ROOT / "sizing" / "hand.toml"


@pytest.fixture(scope="module")
def sizings():
    """A sizing of every topology: the hand sizings of A and B and the start points of C and D."""
    found = {}
    for path in (HAND, START):
        table = tomllib.loads(path.read_text())
        found.update({variant: schematic.check(variant, table[variant], path) for variant in table})
    assert set(found) == set(schematic.VARIANTS)
    return found


def flat(text):
    """Every kit device of the op-amp as (instance, device, nets, model), the subcircuits expanded one level."""
    bodies = {match[1]: (match[2].split(), match[3]) for match in
              re.finditer(r"^\.subckt (\S+) (.*?)\n(.*?)^\.ends", text, re.M | re.S)}
    ports, top = bodies["miller_opamp"]
    devices = []
    for line in top.splitlines():
        words = line.split()
        instance, nets, cell = words[0], words[1:-1], words[-1]
        inner_ports, body = bodies[cell]
        mapping = dict(zip(inner_ports, nets))
        for device in body.splitlines():
            parts = device.split()
            at = next(index for index, word in enumerate(parts) if word.startswith("sky130_fd_pr__"))
            nets_in = [mapping.get(net, f"{instance}.{net}") for net in parts[1:at]]
            devices.append((instance, parts[0], nets_in, parts[at]))
    return ports, devices


@pytest.mark.parametrize("variant", schematic.VARIANTS)
def test_ports_and_only_kit_devices(sizings, variant):
    text = schematic.netlist(variant, sizings[variant])
    ports, devices = flat(text)
    assert ports == list(schematic.PORTS)
    assert {model for *_, model in devices} <= KIT_MODELS
    for line in text.splitlines():
        assert line[:1].upper() in ("X", ".", "*"), f"not a subcircuit call: {line}"


@pytest.mark.parametrize("variant", schematic.VARIANTS)
def test_every_cascode_gate_comes_from_a_diode(sizings, variant):
    sizing = sizings[variant]
    _, devices = flat(schematic.netlist(variant, sizing))
    diodes = {nets[0] for *_, nets, model in devices if "fet" in model and nets[0] == nets[1]}
    gates = {"VCN", "VBN"} | ({"VCP"} if sizing["load_kind"] == "cascode" else set())
    gates |= {"VZ"} if sizing["compensation"] == "nulling_replica" else set()
    gates |= {"VCS"} if schematic.FAMILY[variant] == "p" else set()
    assert gates <= diodes
    assert not gates & set(schematic.PORTS)


def test_nulling_device_and_its_replica_follow_the_compensation(sizings):
    instances = {variant: {instance for instance, *_ in schematic.parts(variant, sizings[variant])}
                 for variant in ("a", "b")}
    assert instances["b"] - instances["a"] == {"mz", "mzr", "svz"}
    vdd = dict(sizings["d"], compensation="nulling_vdd", nulling={"w": 2.0, "l": 0.5, "fingers": 2})
    mz = dict((instance, nets) for instance, _, nets in schematic.parts("d", vdd))["mz"]
    assert mz == ["Y", "VDD", "X", "VSS"]


@pytest.mark.parametrize("variant, node", [("a", "D1"), ("b", "Y"), ("c", "D1"), ("d", "D1")])
def test_compensation_capacitor_nodes(sizings, variant, node):
    nets = dict((instance, nets) for instance, _, nets in schematic.parts(variant, sizings[variant]))["cc"]
    assert nets == [node, "OUT"]


def test_bias_units_are_separate_instances(sizings):
    sizing = sizings["a"]
    _, devices = flat(schematic.netlist("a", sizing))
    tail = [device for instance, device, nets, _ in devices if instance == "Xbias" and nets[0] == "TAIL"]
    assert len(tail) == sizing["bias"]["tail"] * sizing["bias"]["fingers"]
    sink = [device for instance, device, nets, _ in devices if instance == "Xsink" and device.startswith("XMOUT1_")]
    assert len(sink) == sizing["sink"]["ratio"] * sizing["sink"]["fingers"]


def test_tail_and_bias_outputs_are_plain_unless_asked(sizings):
    def cascoded(sizing):
        _, devices = flat(schematic.netlist("d", sizing))
        return {nets[0] for instance, device, nets, _ in devices if instance == "Xbias" and device.startswith("XMC")}

    assert cascoded(sizings["d"]) == {"IBIAS"}
    assert cascoded(dict(sizings["d"], tail_kind="cascode")) == {"IBIAS", "TAIL"}


@pytest.mark.parametrize("well", ["tail", "replica"])
def test_pmos_pair_sits_in_its_own_well(sizings, well):
    sizing = dict(sizings["c"], well_kind=well)
    net = {"tail": "TAIL", "replica": "VW"}[well]
    pair = dict((instance, nets) for instance, _, nets in schematic.parts("c", sizing))["pair"]
    assert pair[4:] == ["TAIL", net]
    _, devices = flat(schematic.netlist("c", sizing))
    dummies = [nets for instance, device, nets, _ in devices if instance == "Xpair" and device.startswith("XMD")]
    assert dummies and all(nets == [net] * 4 for nets in dummies)
    if well == "replica":
        # a PMOS diode from VDD, fed by NMOS units of the bias
        on_well = {(instance, tuple(nets), model) for instance, _, nets, model in devices
                   if nets[0] == "VW" and instance != "Xpair"}
        assert on_well == {("Xvw", ("VW", "VW", "VDD", "VDD"), "sky130_fd_pr__pfet_01v8_lvt"),
                           ("Xsvw", ("VW", "IBIAS", "VSS", "VSS"), "sky130_fd_pr__nfet_01v8_lvt")}
        feed = sum(1 for instance, *_ in devices if instance == "Xsvw")
        assert feed == sizing["vw"]["feed"] * sizing["bias"]["fingers"]


@pytest.mark.parametrize("variant, well, message", [
    ("c", "bulk", "c.well_kind = 'bulk': must be one of tail, replica"),
    ("a", "tail", "a.well_kind: an NMOS pair has no well of its own"),
])
def test_bad_well_fails(sizings, variant, well, message):
    with pytest.raises(schematic.SizingError, match=re.escape(message)):
        schematic.check(variant, dict(sizings[variant], well_kind=well))


@pytest.mark.parametrize("variant", schematic.VARIANTS)
def test_netlist_loads(tmp_path, sizings, variant):
    path = tmp_path / f"miller_opamp_{variant}.spice"
    path.write_text(schematic.netlist(variant, sizings[variant]))
    currents = spice.operating_point([path], models.corner("tt"), tmp_path / "op")
    assert "miller_opamp" in currents


# SIZING FILE
def test_write_gives_every_variant_and_its_parameters(tmp_path):
    written = schematic.write(tmp_path)
    names = [path.name for path in written]
    for variant in schematic.load():
        assert f"miller_opamp_{variant}.spice" in names and f"params_{variant}.spice" in names
    chosen = schematic.chosen()
    params = (tmp_path / "netlist" / f"params_{chosen}.spice").read_text()
    assert f".param vcm={schematic.load()[chosen]['vcm']:.10g}" in params


def edited(tmp_path, old, new):
    text = schematic.RESULT.read_text()
    assert old in text
    path = tmp_path / "result.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def chosen_table(text):
    variant = schematic.chosen()
    return variant, re.search(rf"^\[{variant}\.pair\]\n(.*?)\n\n", text, re.M | re.S)[1]


def test_missing_table_or_choice_fails(tmp_path):
    variant, _ = chosen_table(schematic.RESULT.read_text())
    with pytest.raises(schematic.SizingError, match=rf"no \[{variant}.pair\] table"):
        schematic.load(edited(tmp_path, f"[{variant}.pair]", f"[{variant}.pairs]"))
    with pytest.raises(schematic.SizingError, match="chosen = None"):
        schematic.load(edited(tmp_path, "chosen = ", "picked = "))


def test_bad_option_fails_with_its_field(tmp_path):
    variant = schematic.chosen()
    text = schematic.RESULT.read_text()
    found = re.search(rf"^\[{variant}\]\n.*?^load_kind = (\S+)$", text, re.M | re.S)
    path = tmp_path / "result.toml"
    path.write_text(text[:found.start(1)] + '"folded"' + text[found.end(1):])
    with pytest.raises(schematic.SizingError, match=f'{variant}.load_kind = .folded.: must be one of cascode, plain'):
        schematic.load(path)


def test_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "result.toml"
    path.write_text("chosen = \n")
    with pytest.raises(schematic.SizingError, match="result.toml"):
        schematic.load(path)
    with pytest.raises(schematic.SizingError, match="No such file"):
        schematic.load(tmp_path / "none.toml")


@pytest.mark.parametrize("field, value, message", [
    ("fingers", "8.5", "pair.fingers = 8.5: must be a whole number above zero"),
    ("fingers", "0", "pair.fingers = 0: must be a whole number above zero"),
    ("w", "-1.0", "pair.w = -1.0: must be a number above zero"),
    ("w", '"5"', "pair.w = '5': must be a number above zero"),
    ("model", '"nfet_05v0_nvt"', "pair.model = 'nfet_05v0_nvt': must be one of"),
])
def test_bad_value_fails_with_its_field(tmp_path, field, value, message):
    variant, pair = chosen_table(schematic.RESULT.read_text())
    line = next(line for line in pair.splitlines() if line.startswith(f"{field} ="))
    path = edited(tmp_path, f"[{variant}.pair]\n{pair}", f"[{variant}.pair]\n{pair.replace(line, f'{field} = {value}')}")
    with pytest.raises(schematic.SizingError, match=re.escape(f"{variant}.{message}")):
        schematic.load(path)


def test_size_outside_the_bins_writes_nothing(tmp_path):
    variant, pair = chosen_table(schematic.RESULT.read_text())
    line = next(line for line in pair.splitlines() if line.startswith("l ="))
    sizing = edited(tmp_path, f"[{variant}.pair]\n{pair}", f"[{variant}.pair]\n{pair.replace(line, 'l = 0.3')}")
    assert schematic.main(["--sizing", str(sizing), "--out", str(tmp_path / "build")]) == 2
    assert not (tmp_path / "build").exists()


def test_sign_off_runs_the_chosen_variant():
    config = tomllib.loads((ROOT / "signoff" / "miller_opamp.toml").read_text())
    assert config["vars"]["variant"] == schematic.chosen()


def test_start_points_are_what_the_hand_sizing_writes(tmp_path):
    hand = importlib.util.spec_from_file_location("hand", ROOT / "sizing" / "hand.py")
    module = importlib.util.module_from_spec(hand)
    hand.loader.exec_module(module)
    assert module.main(tmp_path / "hand.toml", tmp_path / "runs") == 0
    assert (tmp_path / "hand.toml").read_text() == HAND.read_text()
