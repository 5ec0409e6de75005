import argparse
import json
import pathlib
import resource
import shutil
import sys
import threading
import time

from ..opamp import schematic
from ..sim import models
from ..sim.models import ROOT
from . import batch, model, study

COUNT = 64


def candidates(config, variant, count=COUNT):
    """The first candidates the study's sampler proposes for one topology, with its seed."""
    trials = study.sampled(config)
    entries = study.space(config, variant)
    found = []
    while len(found) < count:
        trial = trials.ask()
        try:
            size = study.proposal(trial, entries, variant)
        except ValueError:
            trials.tell(trial, -10.0)
            continue
        found.append(batch.Candidate(len(found), variant, size))
        trials.tell(trial, -1.0)
    return found


def core_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def batched(found, size, folder, parasitics):
    corners = [models.corner(name) for name in ("tt", "ss", "ff")]
    results = {}
    for start in range(0, len(found), size):
        group = found[start:start + size]
        results.update(batch.evaluate(group, corners, folder / f"batch_{start // size}", threading.Semaphore(1),
                                      parasitics))
    return results


def naive(found, folder, parasitics, vcms):
    """One ngspice a candidate and point, each loading the models, running the same sweep and loop."""
    failed = 0
    for candidate in found:
        candidate.devices = schematic.devices(candidate.variant, candidate.sizing)
        for corner in ("tt", "ss", "ff"):
            for temp in batch.TEMPS:
                where = folder / f"c{candidate.index}_{corner}_{temp}"
                where.mkdir(parents=True)
                process = batch.Process(where, batch.deck(models.corner(corner), [candidate], where, parasitics))
                try:
                    batch.phase_sweeps(process, [candidate], [temp])
                    batch.phase_small_signal(process, [candidate], temp, vcms)
                except batch.BatchError:
                    failed += 1
                finally:
                    process.close()
    return failed


def modelled(found, parasitics):
    """The hand model on the same candidates, one vectorised call a structure."""
    groups = {}
    for candidate in found:
        groups.setdefault(model.structure(candidate.variant, candidate.sizing), []).append(candidate)
    results = {}
    for group in groups.values():
        for candidate, result in zip(group, model.evaluate(group[0].variant, [c.sizing for c in group], parasitics)):
            results[candidate.index] = result
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.sizing.throughput",
                                     description="the same candidates at the nine points, batched and naive, or "
                                                 "batched and on the hand model")
    parser.add_argument("--variant", default="a")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--out", default=ROOT / "build" / "throughput", type=pathlib.Path)
    parser.add_argument("--model", action="store_true", help="the hand model against the batched runs, no naive")
    args = parser.parse_args(argv)
    config = study.read()
    shutil.rmtree(args.out, ignore_errors=True)  # a folder of an earlier run would stop the naive runs
    found = candidates(config, args.variant, args.count)
    points = len(found) * 9
    if args.model:
        return compare_model(args, config, found, points)

    start, clock = core_seconds(), time.monotonic()
    results = batched(found, config["batch"], args.out / "batched", config["parasitics"])
    batched_cost, batched_wall = core_seconds() - start, time.monotonic() - clock
    vcms = {k: (result["vcm"] if not isinstance(result, str) else sum(batch.SWEEP) / 2)
            for k, result in results.items()}

    start, clock = core_seconds(), time.monotonic()
    failed = naive(found, args.out / "naive", config["parasitics"], vcms)
    naive_cost, naive_wall = core_seconds() - start, time.monotonic() - clock

    report = {"variant": args.variant, "candidates": len(found), "points": points, "batch": config["batch"],
              "batched_core_s": round(batched_cost, 1), "batched_wall_s": round(batched_wall, 1),
              "naive_core_s": round(naive_cost, 1), "naive_wall_s": round(naive_wall, 1),
              "batched_per_core_s": round(points / batched_cost, 3), "naive_per_core_s": round(points / naive_cost, 3),
              "ratio": round(naive_cost / batched_cost, 2), "naive_failed_runs": failed,
              "unjudged_batched": sum(isinstance(result, str) for result in results.values())}
    print(json.dumps(report, indent=1))
    return 0


def compare_model(args, config, found, points):
    start, clock = core_seconds(), time.monotonic()
    results = batched(found, config["batch"], args.out / "batched", config["parasitics"])
    batched_cost, batched_wall = core_seconds() - start, time.monotonic() - clock

    start, clock = core_seconds(), time.monotonic()
    modelled(found, config["parasitics"])
    model_cost, model_wall = core_seconds() - start, time.monotonic() - clock

    report = {"variant": args.variant, "candidates": len(found), "points": points, "batch": config["batch"],
              "batched_core_s": round(batched_cost, 1), "batched_wall_s": round(batched_wall, 1),
              "model_core_s": round(model_cost, 1), "model_wall_s": round(model_wall, 1),
              "batched_per_core_s": round(points / batched_cost, 3), "model_per_core_s": round(points / model_cost, 3),
              "ratio": round(batched_cost / model_cost, 1),
              "unjudged_batched": sum(isinstance(result, str) for result in results.values())}
    print(json.dumps(report, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
