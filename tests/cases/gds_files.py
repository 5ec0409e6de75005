import pathlib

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
