import argparse
import json
import multiprocessing
import pathlib
import shutil
import sys

import optuna
import optuna.samplers._tpe._truncnorm
from scipy.special import log_ndtr

from ..opamp import schematic
from ..sim import models
from ..sim.models import ROOT
from . import batch

STUDY = ROOT / "sizing" / "study.toml"
KEYS = {"seed", "batch", "budget", "workers", "startup", "start", "variants", "parasitics", "space"}
OPTIONS = ("compensation", "load_kind", "sink_kind")
UNIT = 10e-6  # IBIAS
# A candidate whose bias units draw this far over the supply row is rejected without a run (screen, not a row).
SCREEN_MA = 1.25 * 1.5


class StudyError(ValueError):
    pass


# CONFIGURATION
def read(path=STUDY):
    path = pathlib.Path(path)
    config = schematic.read_toml(path, StudyError)
    unknown = set(config) - KEYS
    if unknown:
        raise StudyError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    for key in ("seed", "batch", "budget", "workers", "startup"):
        value = config.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < (0 if key in ("seed", "startup") else 1):
            raise StudyError(f"{path}: {key} = {value!r}: must be a whole number")
    variants = config.get("variants")
    if not isinstance(variants, list) or not variants or not set(variants) <= set(schematic.VARIANTS):
        raise StudyError(f"{path}: variants = {variants!r}: must be a list from {', '.join(schematic.VARIANTS)}")
    space = config.get("space", {})
    for variant in variants:
        if not isinstance(space.get(variant), dict):
            raise StudyError(f"{path}: no [space.{variant}] table")
        for name, value in dict(space.get("common", {}), **space[variant]).items():
            _distribution(path, variant, name, value)
    if not isinstance(config.get("parasitics"), dict):
        raise StudyError(f"{path}: no [parasitics] table")
    return config


def space(config, variant):
    """{name: range or choices or fixed value} of one topology, its own entries over the common ones."""
    return dict(config["space"].get("common", {}), **config["space"][variant])


def _distribution(path, variant, name, value):
    if isinstance(value, (str, int, float)) and not isinstance(value, bool):
        return
    if isinstance(value, list) and value and all(isinstance(item, str) for item in value):
        return
    if (isinstance(value, list) and len(value) == 3 and all(isinstance(item, (int, float)) for item in value)
            and not any(isinstance(item, bool) for item in value) and value[0] <= value[1] and value[2] > 0):
        return
    raise StudyError(f"{path}: space.{variant}.{name} = {value!r}: must be a value, a list of choices, "
                     "or [low, high, step]")


def suggest(trial, entries, name):
    value = entries[name]
    if isinstance(value, list) and all(isinstance(item, str) for item in value):
        return trial.suggest_categorical(name, value)
    if isinstance(value, list):
        low, high, step = value
        if all(isinstance(item, int) for item in value):
            return trial.suggest_int(name, low, high, step=step)
        return round(trial.suggest_float(name, low, high, step=step), 6)
    return value


def options(variant):
    """The structural choices of a topology; a PMOS pair also chooses its well (finding R13)."""
    return OPTIONS + (("well_kind",) if schematic.FAMILY[variant] == "p" else ())


def sizing(trial, entries, variant):
    """A candidate's sizing, asking only for what its choices need (define by run)."""
    found = {"vcm": 0.9}
    for option in options(variant):
        found[option] = suggest(trial, entries, option)
    for part in ("pair", "cascode", "vbn"):
        found[part] = {"model": suggest(trial, entries, f"{part}.model")}
    for part, names in schematic.fields(variant, found).items():
        table = found.setdefault(part, {})
        for name in names:
            if name not in table:
                key = f"{part}.{name}"
                if key not in entries:
                    raise StudyError(f"space.{variant}.{key}: not in the search space")
                table[name] = suggest(trial, entries, key)
    return found


def flat(sizing, variant):
    """The parameters that give a sizing back, for a start point."""
    found = {option: sizing[option] for option in options(variant)}
    for part, table in sizing.items():
        if isinstance(table, dict):
            found.update({f"{part}.{name}": value for name, value in table.items()})
    return found


def nominal_ma(variant, size):
    """Supply current by the bias units' ratios alone, IBIAS included, in mA."""
    sink = size["sink"]["feed"] * (1 + size["sink"]["ratio"])
    replica = size["replica"]["units"] if "replica" in size else 0
    if schematic.FAMILY[variant] == "n":
        units = 1 + 1 + 1 + size["bias"]["tail"] + sink + replica + (1 if "nulling_replica" in size else 0)
    else:
        units = 1 + 1 + 1 + 1 + size["bias"]["tail"] + sink + replica + size.get("vw", {}).get("feed", 0)
    return units * UNIT * 1e3


def proposal(trial, entries, variant):
    """A trial's sizing once its primitives can write it and its bias units pass the supply screen; else ValueError."""
    size = sizing(trial, entries, variant)
    schematic.netlist(variant, size)  # every primitive checks its own parameters
    current = nominal_ma(variant, size)
    if current > SCREEN_MA:
        raise ValueError(f"the bias units draw {current:.2f} mA by their ratios")
    return size


def sampled(config):
    """An Optuna study with the configured TPE sampler."""
    # Optuna's TPE takes the log normal CDF one value at a time in Python, 0.7 s an ask at 500 trials here;
    # scipy's log_ndtr is the function it ports, over a whole array
    optuna.samplers._tpe._truncnorm._log_ndtr = log_ndtr
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=config["seed"], n_startup_trials=config["startup"])
    return optuna.create_study(direction="maximize", sampler=sampler)


# STUDY OF ONE TOPOLOGY
def run_variant(variant, config, runs, slots):
    """Runs one topology's study and returns every candidate's record, in candidate order."""
    study = sampled(config)
    starts = config.get("start", {}).get(variant)
    if starts:
        for start in starts if isinstance(starts, list) else [starts]:
            study.enqueue_trial(flat(_start(start, variant), variant))
    entries = space(config, variant)
    corners = [models.corner(name) for name in ("tt", "ss", "ff")]
    folder = pathlib.Path(runs) / variant
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    records = []
    log = open(folder / "trials.jsonl", "w")
    index = 0
    while index < config["budget"]:
        count = min(config["batch"], config["budget"] - index)
        trials = [study.ask() for _ in range(count)]
        candidates, found = [], {}
        for offset, trial in enumerate(trials):
            k = index + offset
            try:
                candidates.append(batch.Candidate(k, variant, proposal(trial, entries, variant)))
            except ValueError as error:
                found[k] = f"not drawable: {error}"
                candidates.append(None)
        alive = [candidate for candidate in candidates if candidate]
        if alive:
            found.update(batch.evaluate(alive, corners, folder / f"batch_{index // config['batch']}", slots,
                                        config["parasitics"]))
        # told back in candidate order, so the same seed and budget give the same study
        for offset, trial in enumerate(trials):
            k = index + offset
            candidate = candidates[offset]
            result = found.get(k, "no result")
            record = {"index": k, "params": trial.params,
                      "sizing": candidate.sizing if candidate else None}
            if isinstance(result, str):
                record.update(feasible=False, objective=None, error=result)
                trial.set_constraint("judged", 1.0)
                study.tell(trial, -10.0)
            else:
                record["sizing"]["vcm"] = result["vcm"]
                record.update(_summary(result))
                for key, value in result["constraints"].items():
                    trial.set_constraint(key, value)
                study.tell(trial, result["objective"])
            records.append(record)
            log.write(json.dumps(record) + "\n")
        log.flush()
        shutil.rmtree(folder / f"batch_{index // config['batch']}", ignore_errors=True)
        index += count
    log.close()
    return records


def _start(path, variant):
    table = schematic.read_toml(ROOT / path, StudyError)
    if variant not in table:
        raise StudyError(f"{path}: no [{variant}] start point")
    return schematic.check(variant, table[variant], path)


def _summary(result):
    points = {f"{corner} {temp:g}": {key: value for key, value in figures.items()}
              for (corner, temp), figures in result["points"].items()}
    worst = {key: [value, at and f"{at[0]} {at[1]:g}"] for key, (value, at) in result["worst"].items()}
    return {"feasible": result["feasible"], "objective": result["objective"], "rows": result["rows"],
            "constraints": result["constraints"], "worst": worst, "points": points, "vcm": result["vcm"],
            "window": result["window"], "window_needed": result["window_needed"],
            "offset_sigma_mv": result["offset_sigma_mv"], "area_um2": result["area_um2"],
            "unjudged": result["unjudged"]}


# CHOICE
def rank(record):
    """Feasible first, then infeasible, each by the worst margin over the binding rows; unjudged last."""
    if record.get("objective") is None:
        return (2, 0.0)
    return (0 if record["feasible"] else 1, -record["objective"])


def best(records):
    return min(records, key=lambda record: (rank(record), record["index"]))


def result_text(bests):
    """sizing/result.toml: the best candidate of every topology, and the chosen one."""
    chosen = min(bests, key=lambda variant: rank(bests[variant]))
    lines = ["# Generated by brelay.sizing.study from sizing/study.toml; rerun `make size` to change this.",
             f'chosen = "{chosen}"', ""]
    for variant, record in bests.items():
        size = record["sizing"]
        if size is None:
            continue
        lines.append(f"# candidate {record['index']}, objective {record['objective']}, feasible {record['feasible']}")
        lines.append(f"[{variant}]")
        lines += [f"{key} = {_value(size[key])}" for key in ("vcm",) + options(variant)]
        lines.append("")
        for part, names in schematic.fields(variant, size).items():
            lines.append(f"[{variant}.{part}]")
            lines += [f"{name} = {_value(size[part][name])}" for name in names]
            lines.append("")
    return "\n".join(lines)


def _value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def _worker(args):
    variant, config, runs, slots = args
    records = run_variant(variant, config, runs, slots)
    (pathlib.Path(runs) / variant / "best.json").write_text(json.dumps(best(records), indent=1))
    return variant, best(records), len(records)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.sizing.study", description="runs the sizing study")
    parser.add_argument("study", nargs="?", default=STUDY, type=pathlib.Path)
    parser.add_argument("--out", default=schematic.RESULT, type=pathlib.Path)
    parser.add_argument("--runs", default=ROOT / "build" / "sizing", type=pathlib.Path)
    parser.add_argument("--budget", type=int, help="candidates a topology, over the study's")
    parser.add_argument("--batch", type=int, help="candidates a batch, over the study's")
    parser.add_argument("--workers", type=int, help="ngspice processes side by side, over the study's")
    parser.add_argument("--variants", help="comma-separated, over the study's")
    args = parser.parse_args(argv)
    try:
        config = read(args.study)
        for key in ("budget", "batch", "workers"):
            if getattr(args, key) is not None:
                config[key] = getattr(args, key)
        if args.variants:
            config["variants"] = args.variants.split(",")
            read_variants = set(config["variants"]) - set(schematic.VARIANTS)
            if read_variants:
                raise StudyError(f"--variants: unknown {', '.join(sorted(read_variants))}")
    except StudyError as error:
        print(f"brelay.sizing.study: {error}", file=sys.stderr)
        return 2
    with multiprocessing.Manager() as manager:
        slots = manager.Semaphore(config["workers"])
        jobs = [(variant, config, args.runs, slots) for variant in config["variants"]]
        with multiprocessing.Pool(len(jobs)) as pool:
            done = pool.map(_worker, jobs)
    bests = {variant: record for variant, record, _ in done}
    for variant, record, count in done:
        print(f"{variant}: {count} candidates, best {record['index']}: objective {record['objective']}, "
              f"feasible {record['feasible']}")
    if all(record["sizing"] is None for record in bests.values()):
        print("brelay.sizing.study: no candidate could be written", file=sys.stderr)
        return 1
    text = result_text(bests)
    out = args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    schematic.load(out)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
