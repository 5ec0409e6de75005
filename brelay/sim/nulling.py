import os
import pathlib
import re
import sys

from .models import NUMBER

# Instances of the op-amp as the netlist writer names them, under the benches' XDUT
SECOND = "m6"
NULLING = "mz"
TABLE_ROWS = ("model", "gm", "gds")


class NullingError(Exception):
    pass


def fingers(netlist_text, instance):
    """Devices in the subcircuit of one op-amp instance, or 0 if the op-amp has no such instance."""
    match = re.search(rf"^\.subckt\s+miller_opamp_{instance}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if match is None:
        return 0
    return sum(1 for line in match[0].splitlines() if line[:1].upper() == "X")


def table(log_text):
    """{instance path: {gm, gds}} from the device tables that ngspice's 'show m : gm gds' prints."""
    found = {}
    for block in re.split(r"^\s*BSIM\S*:.*$", log_text, flags=re.M)[1:]:
        rows = {}
        for line in block.splitlines():
            words = line.split()
            if words and words[0] in TABLE_ROWS:
                rows[words[0]] = words[1:]
            elif rows and words and words[0] not in ("device",):
                break
        if not rows:
            continue
        if set(rows) != set(TABLE_ROWS) or len({len(values) for values in rows.values()}) != 1:
            raise NullingError(f"a device table has rows {', '.join(sorted(rows))} of unequal length or missing gm or gds")
        for index, name in enumerate(rows["model"]):
            values = {}
            for key in ("gm", "gds"):
                text = rows[key][index]
                if not re.fullmatch(NUMBER, text):
                    raise NullingError(f"{name}: {key} = {text!r} is not a number")
                values[key] = float(text)
            found[f"{name}#{len(found)}"] = values
    return found


def rz_gm6(log_text, netlist_text):
    """RZ times gm6, with RZ the inverse of the summed channel conductance of MZ; None if there is no MZ."""
    counts = {instance: fingers(netlist_text, instance) for instance in (SECOND, NULLING)}
    if counts[NULLING] == 0:
        return None
    if counts[SECOND] == 0:
        raise NullingError("the netlist has MZ but no M6")
    devices = table(log_text)
    if not devices:
        raise NullingError("the log holds no device table of 'show m : gm gds'")
    sums = {}
    for instance, key in ((SECOND, "gm"), (NULLING, "gds")):
        picked = [values[key] for name, values in devices.items() if name.startswith(f"xdut.x{instance}.")]
        if len(picked) != counts[instance]:
            raise NullingError(f"{len(picked)} devices of x{instance} in the table, {counts[instance]} in the netlist")
        sums[instance] = sum(picked)
    if sums[NULLING] <= 0:
        raise NullingError(f"MZ conducts {sums[NULLING]:g} S, so RZ has no value")
    return sums[SECOND] / sums[NULLING]


def main(folder=None):
    folder = pathlib.Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        netlist = (folder / "cells.spice").read_text()
        value = rz_gm6(log, netlist)
    except OSError as error:
        print(f"brelay.sim.nulling: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except NullingError as error:
        print(f"brelay.sim.nulling: {folder}: {error}", file=sys.stderr)
        return 1
    if value is not None:
        print(f"rz_gm6 = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
