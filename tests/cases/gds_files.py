import pathlib
import sys

from brelay.draw import new_layout


def write(cases, name, folder):
    layout = new_layout()
    cases[name](layout)
    path = pathlib.Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_garbled(folder):
    path = pathlib.Path(folder) / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


def main(cases, *writers):
    """Writes every case, then each extra writer's file, into the folder named on the command line."""
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name in cases:
        print(write(cases, name, folder))
    for writer in writers:
        print(writer(folder))
