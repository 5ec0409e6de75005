import dataclasses
import zipfile

import numpy as np
import pytest

import tables_reference
from brelay.primitives import row
from brelay.sizing import batch, tables

POINTS = (("ss", 125), ("ff", -40))
# The tests' tables are the full grid in one length bin of each device.
LENGTHS = {"nfet_01v8_lvt": (0.5, 0.995), "pfet_01v8_lvt": (0.5, 0.995), "nfet_03v3_nvt": (0.6, 0.905)}
# off the grid in L and in all three voltages, saturated at both points
BIAS = {
    "nfet_01v8_lvt": {"l": 0.77, "vgs": 0.635, "vds": 0.67, "vsb": 0.23},
    "pfet_01v8_lvt": {"l": 0.77, "vgs": 0.735, "vds": 0.67, "vsb": 0.23},
    "nfet_03v3_nvt": {"l": 0.75, "vgs": 0.285, "vds": 0.67, "vsb": 0.23},
}
CHECKED = ("id", "gm", "gds", "cgg", "vdsat")
ROWS = tables_reference.ROWS
MINOR = 0.1  # of cgg, under which a capacitance of the drain or bulk row is judged against cgg


def grid(model):
    return dataclasses.replace(tables.GRID, lengths=LENGTHS[model])


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    """Tables of each device at ss, 125 C and ff, -40 C, built by make tables' own code on the tests' grid."""
    found = tmp_path_factory.mktemp("tables")
    for model in LENGTHS:
        for corner, temp in POINTS:
            tables.build(model, corner, temp, grid(model), folder=found, runs=found / "runs")
    return found


def finger_widths(model):
    """A finger width inside each width bin, between two of its swept widths."""
    _, (nodes, _), segments = tables.layout(model, grid(model))
    found = []
    for low, high in segments:
        width = tables.on_grid(2 / (1 / low + 1 / high))
        found.append(width + tables.STEP if np.any(np.isclose(nodes, width)) else width)
    return found


@pytest.fixture(scope="session")
def checks(folder, tmp_path_factory):
    """{(model, corner, temp): [(case, ngspice's figures, by_vgs, by_density)]}, one case a width bin."""
    found = {}
    for model in LENGTHS:
        for corner, temp in POINTS:
            cases = [dict(BIAS[model], w=width) for width in finger_widths(model)]
            figures = tables_reference.simulate(model, corner, temp, cases,
                                                tmp_path_factory.mktemp(f"check_{model}_{corner}"))
            table = tables.load(model, corner, temp, folder)
            pick = lambda key, values=cases: np.array([case[key] for case in values])
            width = pick("w")
            by_vgs = table.by_vgs(pick("l"), width, pick("vgs"), pick("vds"), pick("vsb"))
            density = np.array([figure["id"] for figure in figures]) / width
            by_density = table.by_density(pick("l"), width, density, pick("vds"), pick("vsb"))
            found[model, corner, temp] = [
                (case, figure, {key: value[index] for key, value in by_vgs.items()},
                 {key: value[index] for key, value in by_density.items()})
                for index, (case, figure) in enumerate(zip(cases, figures))]
    return found


def row_error(value, figure, cgg):
    """Error of a capacitance of the drain or bulk row against ngspice's figure, relative to the figure's magnitude,
    or to cgg where the figure is under a tenth of cgg; and which of the two."""
    if abs(figure) < MINOR * cgg:
        return (value - figure) / cgg, "of cgg"
    return (value - figure) / abs(figure), "of itself"


def errors(case, figure, by_vgs, by_density):
    """Relative error of each looked-up figure against ngspice's."""
    width = case["w"]
    found = {}
    for lookup, values in (("by_vgs", by_vgs), ("by_density", by_density)):
        for key in CHECKED:
            if key == "id":
                value = values["density"] * width
                if lookup == "by_density":
                    continue
            else:
                value = values[key] * (1 if key == "vdsat" else width)
            found[f"{lookup} {key}"] = value / figure[key] - 1
        found[f"{lookup} cgg against AC"] = values["cgg"] * width / figure["cgg_ac"] - 1
        for key in ROWS:
            error, basis = row_error(values[key] * width, figure[key], figure["cgg"])
            found[f"{lookup} {key} {basis}"] = error
        found[f"{lookup} cdg against AC"] = values["cdg"] * width / figure["cdg_ac"] - 1
    return found


# Listed misses, each with the figure it read: {(model, corner, temp, width bin): reason}
MISSES = {}


def check_cases():
    return list(_check_cases())


def _check_cases():
    for model in LENGTHS:
        for corner, temp in POINTS:
            for index in range(len(finger_widths(model))):
                marks = ()
                reason = MISSES.get((model, corner, temp, index))
                if reason:
                    marks = pytest.mark.xfail(reason=reason, strict=True)
                yield pytest.param(model, corner, temp, index, marks=marks, id=f"{model}-{corner}-{temp}-bin{index}")


@pytest.mark.parametrize("model, corner, temp, index", check_cases())
def test_lookup_against_a_second_simulation(checks, model, corner, temp, index):
    """id, gm, gds, cgg and vdsat within 3 percent of ngspice, by VGS and by density; cdg, cds, cbg, cbd and cbs
    within 3 percent of their own magnitude, or of cgg where ngspice's figure is under a tenth of cgg (cbd always,
    cbs mostly, cbg of the native device); cgg within 5 percent of the gate's AC current and cdg within 5 percent
    of the drain's AC current from the gate; at a finger width inside the bin and a saturated point off the grid."""
    case, figure, by_vgs, by_density = checks[model, corner, temp][index]
    found = errors(case, figure, by_vgs, by_density)
    misses = {key: f"{value * 100:+.2f}%" for key, value in found.items()
              if abs(value) > (0.05 if "AC" in key else 0.03)}
    assert not misses, f"w = {case['w']:g} um: {misses}"


@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "nfet_03v3_nvt"])
def test_gate_capacitance_without_overlap_would_miss_the_ac_check(checks, model):
    """The AC check catches a left-out overlap on the NMOS devices; on pfet_01v8_lvt the overlap is under 2 percent
    of cgg (the kit's cgso and cgdo are a tenth of the NMOS ones), so there it could not."""
    for corner, temp in POINTS:
        for case, figure, by_vgs, _ in checks[model, corner, temp]:
            assert abs((by_vgs["cgg"] * case["w"] - figure["overlap"]) / figure["cgg_ac"] - 1) > 0.05


@pytest.mark.parametrize("model", list(LENGTHS))
def test_a_drain_row_turned_or_reciprocal_would_miss_the_ac_check(checks, model):
    """The AC check of cdg catches a turned sign and a matrix taken as symmetric (cgd for cdg) on every device, and
    a left-out overlap on the NMOS devices, where cgdo is 17 and 38 percent of cdg; on pfet_01v8_lvt it is
    2 percent."""
    for corner, temp in POINTS:
        for case, figure, by_vgs, _ in checks[model, corner, temp]:
            width = case["w"]
            assert -by_vgs["cdg"] * width / figure["cdg_ac"] - 1 < -0.05
            assert by_vgs["cgd"] * width / figure["cdg_ac"] - 1 < -0.05
            if model != "pfet_01v8_lvt":
                assert (by_vgs["cdg"] * width - figure["cgdo"]) / figure["cdg_ac"] - 1 < -0.05


@pytest.mark.parametrize("value, figure, error, basis", [
    (0.10005, 0.1001, -0.00005 / 0.1001, "of itself"),
    (0.09985, 0.0999, -0.00005, "of cgg"),
    (-0.0999, -0.0998, -0.0001, "of cgg"),
    (-0.1031, -0.1001, -0.003 / 0.1001, "of itself"),
])
def test_a_row_is_judged_against_cgg_only_under_a_tenth_of_it(value, figure, error, basis):
    assert row_error(value, figure, 1.0) == (pytest.approx(error), basis)


# JUNCTION
@pytest.mark.parametrize("model", list(LENGTHS))
@pytest.mark.parametrize("vrev", [0.3, 0.9])
def test_junction_against_a_drawn_device(folder, tmp_path, model, vrev):
    """Table cdd plus the junction of the drawn drain against the AC drain current of an off device that draws it,
    at ss, 125 C, within 5 percent."""
    table = tables.load(model, "ss", 125, folder)
    width, length = 2.0, BIAS[model]["l"]
    geometry = row.diffusion(model, width, 1)
    gate = table.vgs_range()[0]
    case = {"w": width, "l": length, "vgs": gate, "vds": vrev, "vsb": 0.0, "ad": geometry["ad"], "pd": geometry["pd"]}
    figure, = tables_reference.simulate(model, "ss", 125, [case], tmp_path)
    intrinsic = table.by_vgs(length, width, gate, vrev, 0.0)["cdd"] * width
    junction = table.junction(width, geometry["ad"], geometry["pd"], vrev)
    assert junction > 0.3 * figure["cdd_ac"]
    assert (intrinsic + junction) / figure["cdd_ac"] - 1 == pytest.approx(0, abs=0.05)


def test_junction_perimeter_holds_the_gate_edge(folder):
    """With permod = 1 the drawn perimeter holds the gate edge: a perimeter short of it adds no side wall, and each
    um past it adds the same."""
    table = tables.load("nfet_01v8_lvt", "ss", 125, folder)
    none, short = table.junction(2.0, 0.0, 0.0, 0.5), table.junction(2.0, 0.0, 1.5, 0.5)
    one, two = table.junction(2.0, 0.0, 3.0, 0.5), table.junction(2.0, 0.0, 4.0, 0.5)
    assert none > 0 and short == none and one > none and two - one == pytest.approx(one - table.junction(
        2.0, 0.0, 2.0, 0.5), rel=1e-9)


# SIGN CONVENTION
def test_magnitudes_in_the_device_sense(folder):
    pmos = tables.load("pfet_01v8_lvt", "ff", -40, folder)
    found = pmos.by_vgs(0.77, 2.0, 0.8, 0.6, 0.2)
    assert found["density"] > 0 and found["vth"] > 0 and found["vdsat"] > 0 and found["gm"] > 0
    assert found["cgs"] > 0 and found["cdg"] > 0 and found["cbg"] > 0 and found["cds"] < 0
    native = tables.load("nfet_03v3_nvt", "ff", -40, folder)
    assert native.vgs_range() == (-0.4, 1.2)
    assert native.by_vgs(0.75, 2.0, -0.1, 0.6, 0.0)["density"] > 0


# RANGES
def test_a_lookup_just_inside_every_limit(folder):
    table = tables.load("nfet_01v8_lvt", "ss", 125, folder)
    table.by_vgs([0.5, 0.995], [0.42, 10.0], [0.0, 1.2], [0.0, 1.2], [1.2, 0.0])
    low, high = table.density_range(0.77, 2.0, 0.6, 1.2)
    table.by_density(0.77, 2.0, [low * 1.001, high * 0.999], 0.6, 1.2)
    table.junction(10.0, 1.0, 20.0, [0.0, 1.2])


@pytest.mark.parametrize("change, message", [
    ({"vsb": 1.201}, "vsb = 1.201 V is outside"),
    ({"vds": 1.201}, "vds = 1.201 V is outside"),
    ({"vgs": 1.201}, "vgs = 1.201 V is outside"),
    ({"vgs": -0.001}, "vgs = -0.001 V is outside"),
    ({"l": 0.4975}, "l = 0.4975 um is outside"),
    ({"l": 1.0}, "l = 1 um is outside"),
    ({"w": 10.005}, "w = 10.005 um is outside"),
    ({"w": 0.415}, "w = 0.415 um is outside"),
])
def test_a_lookup_outside_the_table_names_its_value(folder, change, message):
    table = tables.load("nfet_01v8_lvt", "ss", 125, folder)
    query = dict({"l": 0.77, "w": 2.0, "vgs": 0.6, "vds": 0.6, "vsb": 0.2}, **change)
    with pytest.raises(tables.TableError, match=message):
        table.by_vgs(**query)


@pytest.mark.parametrize("scale", [0.999, 1.001])
@pytest.mark.parametrize("first", [True, False])
def test_a_density_past_the_sweep_names_its_value(folder, scale, first):
    table = tables.load("nfet_01v8_lvt", "ss", 125, folder)
    low, high = table.density_range(0.77, 2.0, 0.6, 0.2)
    density = float(low * scale if scale < 1 else high * scale)
    with pytest.raises(tables.TableError, match=f"density = {density:g} A/um is outside"):
        table.by_density(0.77, 2.0, [density, 1e-6] if first else [1e-6, density], 0.6, 0.2)


def test_a_junction_past_its_sweep_names_the_voltage(folder):
    table = tables.load("nfet_01v8_lvt", "ss", 125, folder)
    with pytest.raises(tables.TableError, match="vrev = 1.201 V is outside"):
        table.junction(2.0, 1.0, 5.0, [0.5, 1.201])


# FILES
def copy_of(folder, tmp_path, model="nfet_01v8_lvt", corner="ss", temp=125):
    source = tables.path_of(model, corner, temp, folder)
    target = tables.path_of(model, corner, temp, tmp_path)
    target.write_bytes(source.read_bytes())
    return target


def test_a_missing_table_names_its_file(tmp_path):
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt_tt_27\.npz: no table"):
        tables.load("nfet_01v8_lvt", "tt", 27, tmp_path)


def test_a_truncated_table_names_its_file(folder, tmp_path):
    path = copy_of(folder, tmp_path)
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt_ss_125\.npz: not a readable table"):
        tables.load("nfet_01v8_lvt", "ss", 125, tmp_path)


def test_a_garbled_table_names_its_file(folder, tmp_path):
    path = copy_of(folder, tmp_path)
    data = bytearray(path.read_bytes())
    with zipfile.ZipFile(path) as archive:
        member = archive.getinfo("data.npy")
    middle = member.header_offset + member.compress_size // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt_ss_125\.npz: not a readable table"):
        tables.load("nfet_01v8_lvt", "ss", 125, tmp_path)


def test_a_table_of_another_point_names_its_file(folder, tmp_path):
    source = tables.path_of("nfet_01v8_lvt", "ss", 125, folder)
    tables.path_of("nfet_01v8_lvt", "ff", 125, tmp_path).write_bytes(source.read_bytes())
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt_ff_125\.npz: holds corner ss, not ff"):
        tables.load("nfet_01v8_lvt", "ff", 125, tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"format": 1}, "format 1, expected 2"),
    ({"quantities": tables.QUANTITIES[:10]}, "quantities id, gm, .*, cdd$"),
])
def test_a_table_of_the_former_format_names_its_file(folder, tmp_path, change, message):
    path = copy_of(folder, tmp_path)
    with np.load(path) as archive:
        content = {key: archive[key] for key in archive.files}
    content.update({key: np.array(value) for key, value in change.items()})
    np.savez(path, **content)
    with pytest.raises(tables.TableError, match=rf"nfet_01v8_lvt_ss_125\.npz: {message}"):
        tables.load("nfet_01v8_lvt", "ss", 125, tmp_path)


def test_a_table_with_a_value_that_is_not_finite_names_its_file(folder, tmp_path):
    path = copy_of(folder, tmp_path)
    with np.load(path) as archive:
        content = {key: archive[key] for key in archive.files}
    content["data"][0, 0, 0, 3, 5, 2] = np.nan
    np.savez(path, **content)
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt_ss_125\.npz: a value that is not finite"):
        tables.load("nfet_01v8_lvt", "ss", 125, tmp_path)


# BUILD FAILURES
SMALL = dataclasses.replace(tables.GRID, lengths=(0.6, 0.905), vds=(0.0, 0.3, 0.6), vsb_step=0.6, vgs_step=0.2)


def test_a_sweep_that_prints_an_error_fails_with_its_log(tmp_path, monkeypatch):
    deck = tables.deck

    def broken(*args):
        text, names = deck(*args)
        return text.replace(".control", "xbad d g 0 b nokit\n.control"), names

    monkeypatch.setattr(tables, "deck", broken)
    with pytest.raises(tables.TableError, match=r"nfet_03v3_nvt_ss_125/sweep\.log: .*nokit"):
        tables.build("nfet_03v3_nvt", "ss", 125, SMALL, folder=tmp_path, runs=tmp_path / "runs")
    assert not tables.path_of("nfet_03v3_nvt", "ss", 125, tmp_path).exists()


def test_a_sweep_value_that_is_not_finite_fails_with_its_log(tmp_path, monkeypatch):
    read = batch.read_raw

    def garbled(path, names):
        columns = read(path, names)
        columns[names[3]] = columns[names[3]].copy()
        columns[names[3]][2] = np.inf
        return columns

    monkeypatch.setattr(batch, "read_raw", garbled)
    with pytest.raises(tables.TableError, match=r"nfet_03v3_nvt_ss_125/sweep\.log: gmbs is not finite at 3 points"):
        tables.build("nfet_03v3_nvt", "ss", 125, SMALL, folder=tmp_path, runs=tmp_path / "runs")
    assert not tables.path_of("nfet_03v3_nvt", "ss", 125, tmp_path).exists()


def test_the_command_refuses_no_workers():
    with pytest.raises(SystemExit):
        tables.main(["--workers", "0"])
