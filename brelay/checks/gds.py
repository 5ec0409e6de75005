import argparse
import pathlib

import klayout.db as db


class InputError(Exception):
    pass


def load(path, top=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise InputError(f"{path}: no top cell named {top}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(layout.cell(index).name for index in tops) or "none"
        raise InputError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, layout.cell(tops[0])


def main(prog, tag, judge, argv=None):
    """Runs judge(path, top) on every file; it returns the findings and the line printed when there are none."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            findings, summary = judge(path, args.top)
        except InputError as error:
            print(f"{tag}: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"{tag}: {path}: {finding}")
        if findings:
            failed = True
        else:
            print(f"{tag}: {path}: {summary}")
    return 1 if failed else 0
