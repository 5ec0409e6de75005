import hashlib
import pathlib

from brelay import build
from brelay.cells import CELLS
from brelay.opamp import schematic

DIGESTS = pathlib.Path(__file__).parent / "cases" / "netlists.sha256"


def recorded():
    found = {}
    for line in DIGESTS.read_text().splitlines():
        if line.startswith("#"):
            continue
        digest, name = line.split()
        found[name] = digest
    return found


def test_every_netlist_is_as_recorded(tmp_path):
    build.main(["--out", str(tmp_path)])
    schematic.write(tmp_path)
    written = {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in (tmp_path / "netlist").iterdir()}
    expected = recorded()
    assert sorted(written) == sorted(expected)
    changed = sorted(name for name in written if written[name] != expected[name])
    assert changed == []


def test_the_record_covers_every_cell_and_variant():
    names = set(recorded())
    assert {f"{cell}.spice" for cell in CELLS} <= names
    assert {f"miller_opamp_{variant}.spice" for variant in schematic.load()} <= names
