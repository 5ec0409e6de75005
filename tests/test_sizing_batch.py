import copy
import math
import signal
import threading
import tomllib

import numpy as np
import pytest

from brelay.opamp import schematic
from brelay.sim import models
from brelay.sim.models import ROOT
from brelay.sizing import batch, measure

START = tomllib.loads((ROOT / "sizing" / "start.toml").read_text())
HAND = tomllib.loads((ROOT / "sizing" / "hand.toml").read_text())
PARASITICS = tomllib.loads((ROOT / "sizing" / "study.toml").read_text())["parasitics"]


def start(variant):
    return copy.deepcopy(HAND[variant] if variant in HAND else START[variant])


# OUTPUT FILES
def raw(names, rows, flags="real", points=None):
    """A binary rawfile as ngspice writes it, the scale first."""
    header = [f"Title: t", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_raw_reads_named_vectors(tmp_path):
    path = tmp_path / "t.raw"
    path.write_bytes(raw(["time", "v(a)", "v(@m.x1.m1[vds])", "i(@m.x1.m1[id])"], [[0, 1, 2, 3], [1, 4, 5, 6]]))
    table = batch.read_raw(path, ["v(a)", "@m.x1.m1[vds]", "@m.x1.m1[id]"])
    assert list(table["@m.x1.m1[vds]"]) == [2, 5] and list(table["@m.x1.m1[id]"]) == [3, 6]
    assert list(table["scale"]) == [0, 1]


def test_raw_reads_complex_vectors(tmp_path):
    path = tmp_path / "t.raw"
    path.write_bytes(raw(["frequency", "v(a)"], [[1, 0, 2, 3], [10, 0, 4, -5]], flags="complex"))
    assert list(batch.read_raw(path, ["v(a)"])["v(a)"]) == [2 + 3j, 4 - 5j]


@pytest.mark.parametrize("content, message", [
    (None, "No such file"),
    (b"Title: t\nNo. Variables: 2\n", "no binary section"),
    (raw(["time", "v(a)"], [[0, 1]]).replace(b"No. Points: 1", b"No. Points: one"), "garbled header"),
    (raw(["time", "v(a)"], [[0, 1]], points=2), "2 values for 2 points"),
    (raw(["time", "v(a)"], [[0, 1], [1, 2]])[:-4], "values for 2 points"),
    (raw(["time", "v(a)"], [], points=0), "0 values for 0 points"),
    (raw(["time", "v(b)"], [[0, 1]]), "no vector v\\(a\\)"),
])
def test_missing_garbled_or_truncated_output_fails(tmp_path, content, message):
    path = tmp_path / "t.raw"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(batch.BatchError, match=message):
        batch.read_raw(path, ["v(a)"])


# NOISE SPLIT
def noise_table(totals, whole=None):
    """The device parts of a noise analysis: each device's total, and two generators that make it up."""
    table = {}
    for name, value in totals.items():
        table[f"onoise.{name}"] = np.array([value])
        table[f"onoise.{name}.id"] = np.array([value * 0.8])
        table[f"onoise.{name}.1overf"] = np.array([value * 0.6])
    total = math.sqrt(sum(value ** 2 for value in totals.values()))
    table["onoise_spectrum"] = np.array([total if whole is None else whole])
    return table


def test_noise_splits_by_candidate():
    table = noise_table({"m.xdut3.xpair.xm1_1.mfet": 3e-9, "m.xdut3.xm6.xm1.mfet": 4e-9,
                         "m.xdut5.xpair.xm1_1.mfet": 12e-9, "rf3": 1e-12})
    found = batch.output_noise(table, [3, 5])
    assert found == {3: pytest.approx(5e-9), 5: pytest.approx(12e-9)}


def test_noise_with_a_part_that_is_not_finite_reads_nan():
    # ngspice's own total then no longer adds up, and the other candidate's figure stands
    table = noise_table({"m.xdut0.xmz.mfet": 3e-9, "m.xdut1.xpair.mfet": 4e-9}, whole=4.9e-9)
    table["onoise.m.xdut0.xmz.mfet.id"] = np.array([np.nan])
    found = batch.output_noise(table, [0, 1])
    assert math.isnan(found[0]) and found[1] == pytest.approx(4e-9)


def test_candidate_with_no_output_noise_reads_nan():
    found = batch.output_noise(noise_table({"m.xdut0.x.mfet": 3e-9, "m.xdut1.x.mfet": 0.0}), [0, 1])
    assert found[0] == pytest.approx(3e-9) and math.isnan(found[1])


def test_device_whose_parts_miss_its_total_fails():
    table = noise_table({"m.xdut0.xmz.mfet": 3e-9, "m.xdut1.xpair.mfet": 4e-9})
    table["onoise.m.xdut1.xpair.mfet.id"] = np.array([4e-9 * 0.9])
    with pytest.raises(batch.BatchError, match="parts of onoise.m.xdut1.xpair.mfet do not add up"):
        batch.output_noise(table, [0, 1])


@pytest.mark.parametrize("table, message", [
    (noise_table({"m.xdut0.x.mfet": 3e-9, "m.xdut1.x.mfet": 4e-9}, whole=4e-9), "does not add up"),
    ({"onoise.m.xdut0.x.mfet": np.array([3e-9])}, "no onoise_spectrum"),
    (noise_table({"m.xdut0.x.mfet": 3e-9}), "no noise part of candidate 1"),
    (noise_table({"m.xdut0.x.mfet": 3e-9, "m.xdut1.x.mfet": 4e-9}, whole=np.nan), "does not add up"),
    (dict(noise_table({"m.xdut0.x.mfet": 3e-9, "m.xdut1.x.mfet": 4e-9}), **{"onoise.rf0": np.array([np.inf])}),
     "onoise.rf0 is not finite"),
])
def test_garbled_or_missing_noise_fails(table, message):
    with pytest.raises(batch.BatchError, match=message):
        batch.output_noise(table, [0, 1])


# NGSPICE
def small_deck(tmp_path, candidates):
    return batch.deck(models.corner("tt"), candidates, tmp_path, PARASITICS)


def test_error_line_and_crash_fail(tmp_path):
    candidate = batch.Candidate(0, "a", start("a"))
    process = batch.Process(tmp_path, small_deck(tmp_path, [candidate]))
    with pytest.raises(batch.BatchError, match="no such command"):
        process.run(["nosuchcommand"])
    process.process.send_signal(signal.SIGKILL)
    with pytest.raises(batch.BatchError, match="ngspice ended"):
        process.run(["op"])
    process.close()


def test_batch_and_alone_agree(tmp_path):
    # a batch of four reads each candidate's devices as a run of it alone does
    candidates = [batch.Candidate(k, variant, start(variant)) for k, variant in enumerate("abcd")]
    for candidate in candidates:
        candidate.devices = schematic.devices(candidate.variant, candidate.sizing)

    def margins(group, folder):
        process = batch.Process(folder, small_deck(folder, group))
        table = batch.phase_sweeps(process, group, [27])[27]
        process.close()
        return {c.index: measure.reduce(c.devices, table, f"xdut{c.index}", batch.GRID)["saturation"] for c in group}

    together = margins(candidates, tmp_path / "together")
    for candidate in (candidates[0], candidates[3]):
        alone = margins([candidate], tmp_path / f"alone{candidate.index}")[candidate.index]
        assert np.max(np.abs(together[candidate.index] - alone)) < 0.005


def test_noise_and_supply_of_a_batch_and_alone_agree(tmp_path):
    # the summed output's noise, split by device, against each candidate in a deck of its own
    candidates = [batch.Candidate(k, variant, start(variant)) for k, variant in enumerate("ad")]
    vcms = {k: candidate.sizing["vcm"] for k, candidate in enumerate(candidates)}

    def small(group, folder):
        process = batch.Process(folder, small_deck(folder, group))
        try:
            return batch.phase_small_signal(process, group, 27, vcms)
        finally:
            process.close()

    together = small(candidates, tmp_path / "together")
    for candidate in candidates:
        alone = small([candidate], tmp_path / f"alone{candidate.index}")[candidate.index]
        assert together[candidate.index]["output_noise"] == pytest.approx(alone["output_noise"], rel=1e-3)
        assert together[candidate.index]["supply_gain"] == pytest.approx(alone["supply_gain"], rel=1e-3)


def test_failing_candidate_leaves_the_others_judged(tmp_path, monkeypatch):
    good = batch.Candidate(0, "a", start("a"))
    bad = batch.Candidate(1, "a", start("a"))
    writer = schematic.netlist

    def netlist(variant, sizing, name=schematic.NAME, **options):
        text = writer(variant, sizing, name, **options)
        # a call of a cell that does not exist, in the first candidate's top cell
        return text.replace("\n", "\nXbroken OUT nosuchcell\n", 1) if name.startswith("c1_") else text

    monkeypatch.setattr(schematic, "netlist", netlist)
    monkeypatch.setattr(batch.schematic, "netlist", netlist)
    corners = [models.corner(name) for name in ("tt", "ss", "ff")]
    found = batch.evaluate([good, bad], corners, tmp_path, threading.Semaphore(3), PARASITICS)
    assert isinstance(found[1], str) and "nosuchcell" in found[1]
    assert not isinstance(found[0], str)
    assert len(found[0]["points"]) == 9
