import argparse
import json
import pathlib
import sys

from ..sim.models import ROOT
from . import study

POINTS = [f"{corner} {temp}" for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125)]


def records(folder):
    path = pathlib.Path(folder) / "trials.jsonl"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"brelay.sizing.report: {path}: {error.strerror}")
    try:
        return [json.loads(line) for line in lines]
    except json.JSONDecodeError as error:
        raise SystemExit(f"brelay.sizing.report: {path}: {error}")


def progress(found, steps=(100, 200, 400, 800, 1200, 2000, 4000)):
    """Best record's objective and largest constraint excess after each count of candidates."""
    rows = []
    for count in steps:
        if count > len(found):
            break
        best = study.best(found[:count])
        excess = max(best["constraints"].values()) if best.get("constraints") else None
        rows.append((count, best["index"], best["objective"], excess))
    return rows


def table(best):
    lines = ["| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | "
             "Noise (nV/rtHz) | PSRR (dB) | Binding device |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for point in POINTS:
        figures = best["points"][point]
        lines.append(f"| {point} C | {figures['dc_gain_db']:.2f} | {figures['ugf_mhz']:.1f} | "
                     f"{figures['phase_margin_deg']:.1f} | {figures['idd_ma']:.3f} | {figures['saturation_v'] * 1e3:.0f} | "
                     f"{figures['mirror_ratio']:.2f} | {_figure(figures['noise_nv_rthz'], 2)} | "
                     f"{_figure(figures['psrr_db'], 1)} | {figures['binding']} |")
    return "\n".join(lines)


def _figure(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.sizing.report")
    parser.add_argument("--runs", default=ROOT / "build" / "sizing", type=pathlib.Path)
    args = parser.parse_args(argv)
    for variant in ("a", "b", "c", "d"):
        found = records(args.runs / variant)
        best = study.best(found)
        judged = sum(1 for record in found if record.get("objective") is not None)
        print(f"## {variant.upper()}: {len(found)} candidates, {judged} judged, "
              f"{sum(1 for record in found if record.get('feasible'))} feasible")
        print(f"best {best['index']}: objective {best['objective']:.3f}, VCM {best['vcm']} V, window {best['window']}, "
              f"needed {best['window_needed']:.3f} V, offset {best['offset_sigma_mv']:.2f} mV, "
              f"area {best['area_um2']:.0f} um2")
        print("constraints: " + ", ".join(f"{key} {value:+.3f}" for key, value in best["constraints"].items()))
        print("rows: " + ", ".join(f"{key} {value:+.3f}" for key, value in best["rows"].items()))
        print("options: " + ", ".join(f"{key}={best['sizing'][key]}" for key in study.options(variant)) +
              f", bleed {best['sizing']['bleed']['units']}")
        print()
        print(table(best))
        print()
        print("| Candidates | Best | Objective | Largest constraint excess |")
        print("|---|---|---|---|")
        for count, index, objective, excess in progress(found):
            print(f"| {count} | {index} | {objective:.3f} | {excess:+.3f} |")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
