import argparse
import json
import pickle
import pathlib
import shutil
import sys
import threading
from collections import defaultdict

import numpy as np

from ..opamp import schematic
from ..sim import models
from ..sim.models import ROOT
from . import batch, electrical, model, study

RANDOM = 16  # candidates a topology, besides its recorded best
FIGURES = ("dc_gain_db", "ugf_mhz", "phase_margin_deg", "idd_ma", "saturation_v")


def error(key, ours, theirs):
    """Model minus ngspice in the unit the errors are given in: dB, percent, degrees, percent, mV."""
    if key in ("ugf_mhz", "idd_ma"):
        return (ours - theirs) / theirs * 100
    if key == "saturation_v":
        return (ours - theirs) * 1e3
    return ours - theirs


def compare(variant, sizings, judged, parasitics, folder=None):
    """{figure: [errors]} over every point where both the model and ngspice judged a candidate, {figure: [where]}
    alike, and the candidates that the model judged at no point, with the reason."""
    errors = defaultdict(list)
    places = defaultdict(list)
    left = []
    groups = defaultdict(list)
    for k, sizing in enumerate(sizings):
        result = judged[k]
        if isinstance(result, str):
            left.append((k, f"ngspice: {result}"))
            continue
        groups[model.structure(variant, sizing)].append(k)
    for ks in groups.values():
        found = model.evaluate(variant, [sizings[k] for k in ks], parasitics, folder,
                               vcm=np.array([judged[k]["vcm"] for k in ks]))
        for k, ours in zip(ks, found):
            # a point counts where the model judged VCM, and its saturation where it judged all three inputs
            counted = [point for point, figures in ours.points.items() if figures["judged"][1]]
            if not counted:
                left.append((k, f"model: {ours.unjudged[0]}"))
                continue
            for point in counted:
                theirs, figures = judged[k]["points"][point], ours.points[point]
                if "error" in theirs or "error" in figures:
                    continue
                for key in FIGURES:
                    if key == "saturation_v" and not all(figures["judged"]):
                        continue
                    errors[key].append(error(key, figures[key], theirs[key]))
                    places[key].append(f"candidate {k} at {point[0]}, {point[1]:g} C")
    return dict(errors), dict(places), left


def summary(errors):
    """Median and 95th percentile of the magnitude and the signed extremes of each figure's error."""
    found = {}
    for key, values in errors.items():
        values = np.asarray(values, dtype=float)
        if len(values) == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{key}: no errors, or one that is not finite")
        found[key] = {"count": len(values), "median": float(np.median(np.abs(values))),
                      "p95": float(np.percentile(np.abs(values), 95)),
                      "low": float(values.min()), "high": float(values.max())}
    return found


SEED = 7
# C's recorded best forward-biases its pair's source-well junction, which the tables leave out (VSB from 0), so
# its neighbours are drawn with the well on the tail
CENTRES = {"c": {"well_kind": "tail"}}


def candidates(variant, count=RANDOM, folder=None):
    """The recorded best, then count drawable candidates drawn at random around it in electrical variables, and
    the number of draws that could not be drawn."""
    recorded = schematic.load()[variant]
    centre = dict(recorded, **CENTRES.get(variant, {}))
    if centre.get("well_kind") == "tail":
        centre.pop("vw", None)
    around, rejected = electrical.neighbours(variant, centre, count, SEED + schematic.VARIANTS.index(variant),
                                             electrical.entries(variant), folder)
    return [batch.Candidate(k, variant, sizing) for k, sizing in enumerate([recorded] + around)], rejected


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.sizing.accuracy",
                                     description="the hand model against the batch evaluator at the nine points")
    parser.add_argument("--variants", default="abcd")
    parser.add_argument("--count", type=int, default=RANDOM)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", default=ROOT / "build" / "accuracy", type=pathlib.Path)
    parser.add_argument("--reuse", action="store_true", help="the ngspice judgements of the last run, model only")
    parser.add_argument("--ngspice-only", action="store_true", help="the ngspice judgements alone, for a later --reuse")
    args = parser.parse_args(argv)
    config = study.read()
    corners = [models.corner(name) for name in ("tt", "ss", "ff")]
    report = {}
    for variant in args.variants:
        found, rejected = candidates(variant, args.count)
        saved = args.out / f"judged_{variant}.pickle"
        if args.reuse:
            kept = pickle.loads(saved.read_bytes())
            if kept["sizings"] != [candidate.sizing for candidate in found]:
                raise SystemExit(f"{saved}: not the candidates of this run")
            judged = kept["judged"]
        else:
            shutil.rmtree(args.out / variant, ignore_errors=True)
            judged = {}
            for start in range(0, len(found), config["batch"]):
                group = found[start:start + config["batch"]]
                judged.update(batch.evaluate(group, corners, args.out / variant / f"batch_{start}",
                                             threading.Semaphore(args.workers), config["parasitics"]))
            saved.parent.mkdir(parents=True, exist_ok=True)
            saved.write_bytes(pickle.dumps({"sizings": [candidate.sizing for candidate in found], "judged": judged}))
        if args.ngspice_only:
            continue
        sizings = [candidate.sizing for candidate in found]
        errors, places, left = compare(variant, sizings, judged, config["parasitics"])
        found_summary = summary(errors)
        for key, values in errors.items():
            found_summary[key]["low_at"] = places[key][int(np.argmin(values))]
            found_summary[key]["high_at"] = places[key][int(np.argmax(values))]
        report[variant] = {"candidates": len(found), "undrawn": rejected, "left_out": left, "errors": errors,
                           "summary": found_summary}
        (args.out / f"accuracy_{variant}.json").write_text(json.dumps(report[variant], indent=1))
        print(json.dumps({variant: {"summary": report[variant]["summary"], "left_out": left}}, indent=1), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
