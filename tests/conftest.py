import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture(scope="session")
def tt_tables(tmp_path_factory):
    """The tables of the three devices at tt, 27 C on the full grid, for the hand model's tests; a core-minute."""
    from concurrent.futures import ThreadPoolExecutor

    from brelay.sizing import tables
    folder = tmp_path_factory.mktemp("tables")
    with ThreadPoolExecutor(3) as pool:
        list(pool.map(lambda name: tables.build(name, "tt", 27, folder=folder, runs=folder / "runs"),
                      ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")))
    return folder
