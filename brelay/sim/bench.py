import argparse
import pathlib
import sys

from ..opamp import schematic
from . import models, spice

NETLISTS = pathlib.Path("build/netlist")
CLOAD = 1e-12


def deck(bench, netlist, corner, temp=None, cload=CLOAD, seed=None, vcm=None):
    """A bench deck with models, parameters and cells after its title line, as in signoff's run decks.

    VCM is the chosen variant's from the sizing result unless given; signoff reads it from the parameter file
    that brelay.opamp.schematic writes.
    """
    if vcm is None:
        vcm = schematic.load()[schematic.chosen()]["vcm"]
    bench = pathlib.Path(bench)
    try:
        text = bench.read_text()
    except OSError as error:
        raise spice.SimulationError(f"{bench}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise spice.SimulationError(f"{netlist}: no such file")
    return (f"{title}\n{models.header(corner, temp, seed)}.param cload={cload:g}\n.param vcm={vcm:g}\n"
            f".include {netlist}\n{body}")


def run(bench, netlist, corner, folder, temp=None, cload=CLOAD, seed=None, vcm=None):
    """Figures that one run of a bench prints, {name: value}."""
    name = pathlib.Path(bench).stem
    return spice.values(spice.run(deck(bench, netlist, corner, temp, cload, seed, vcm), folder, name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.sim.bench", description="runs one bench at one corner point")
    parser.add_argument("bench", type=pathlib.Path)
    parser.add_argument("--variant", help="default: the chosen variant of sizing/result.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcm-shift", type=float, default=0.0, help="V added to the variant's VCM")
    parser.add_argument("--out", default="build/bench", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        variant = args.variant or schematic.chosen()
        netlist = NETLISTS / f"miller_opamp_{variant}.spice"
        corner = models.corner(args.corner)
        temp = corner.temp if args.temp is None else args.temp
        vcm = schematic.load()[variant]["vcm"] + args.vcm_shift
        folder = args.out / f"{args.bench.stem}_{variant}_{corner.name}_{temp:g}_{vcm:g}"
        figures = run(args.bench, netlist, corner, folder, temp, vcm=vcm)
    except (models.ModelError, spice.SimulationError, schematic.SizingError) as error:
        print(f"brelay.sim.bench: {error}", file=sys.stderr)
        return 1
    if not figures:
        print(f"brelay.sim.bench: {args.bench} printed no figure, see {folder}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
