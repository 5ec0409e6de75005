import copy
import signal
import threading
import tomllib

import numpy as np
import pytest

from brelay import models, opamp
from brelay.models import ROOT
from brelay.sizing import batch, measure

START = tomllib.loads((ROOT / "sizing" / "start.toml").read_text())
HAND = tomllib.loads((ROOT / "sizing" / "hand.toml").read_text())
PARASITICS = tomllib.loads((ROOT / "sizing" / "study.toml").read_text())["parasitics"]


def start(variant):
    return copy.deepcopy(HAND[variant] if variant in HAND else START[variant])


# OUTPUT FILES
def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time  a  b\n 0 1 2\n 1 3 4\n")
    table = batch.read_table(path, ["a", "b"])
    assert list(table["b"]) == [2, 4]


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    (" time a b\n 0 one 2\n", "could not convert|invalid"),
    (" time a b\n 0 1\n", "2 columns for 2 vectors"),
    (" time a b\n", "no data"),
])
def test_missing_garbled_or_truncated_output_fails(tmp_path, text, message):
    path = tmp_path / "t.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(batch.BatchError, match=message):
        batch.read_table(path, ["a", "b"])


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
        candidate.devices = opamp.devices(candidate.variant, candidate.sizing)

    def margins(group, folder):
        process = batch.Process(folder, small_deck(folder, group))
        table = batch.phase_sweep(process, group, 27)
        process.close()
        return {c.index: measure.reduce(c.devices, table, f"xdut{c.index}", batch.GRID)["saturation"] for c in group}

    together = margins(candidates, tmp_path / "together")
    for candidate in (candidates[0], candidates[3]):
        alone = margins([candidate], tmp_path / f"alone{candidate.index}")[candidate.index]
        assert np.max(np.abs(together[candidate.index] - alone)) < 0.005


def test_failing_candidate_leaves_the_others_judged(tmp_path, monkeypatch):
    good = batch.Candidate(0, "a", start("a"))
    bad = batch.Candidate(1, "a", start("a"))
    writer = opamp.netlist

    def netlist(variant, sizing, name=opamp.NAME, **options):
        text = writer(variant, sizing, name, **options)
        # a call of a cell that does not exist, in the first candidate's top cell
        return text.replace("\n", "\nXbroken OUT nosuchcell\n", 1) if name.startswith("c1_") else text

    monkeypatch.setattr(opamp, "netlist", netlist)
    monkeypatch.setattr(batch.opamp, "netlist", netlist)
    corners = [models.corner(name) for name in ("tt", "ss", "ff")]
    found = batch.evaluate([good, bad], corners, tmp_path, threading.Semaphore(3), PARASITICS)
    assert isinstance(found[1], str) and "nosuchcell" in found[1]
    assert not isinstance(found[0], str)
    assert len(found[0]["points"]) == 9
