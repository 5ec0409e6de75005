import pytest

from brelay.sim import nulling

NETLIST_B = """.subckt miller_opamp INP INN OUT IBIAS VDD VSS
Xm6 OUT X VDD VDD miller_opamp_m6
Xmz Y VZ X VSS miller_opamp_mz
.ends miller_opamp
.subckt miller_opamp_m6 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=8 l=0.425
XM2 D G S B sky130_fd_pr__pfet_01v8_lvt w=8 l=0.425
.ends miller_opamp_m6
.subckt miller_opamp_mz D G S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5
.ends miller_opamp_mz
"""
NETLIST_A = NETLIST_B.replace("Xmz Y VZ X VSS miller_opamp_mz\n", "").split(".subckt miller_opamp_mz")[0]


def block(models, gm, gds):
    """A table as ngspice's show prints it: names cut to 21 characters, three devices a block."""
    def row(label, values):
        return f"{label:>11}" + "".join(f" {value[:21]:>21}" for value in values) + "\n"

    return (" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
            + row("device", [f"m.{name}.msky130_fd_pr__pfet_01v8_lvt" for name in models])
            + row("model", [f"{name}:plowvt_model.8" for name in models])
            + row("gm", gm) + row("gds", gds) + "\n")


def log(m6=("1.5e-03", "2.5e-03"), mz=("5e-04",)):
    names = [f"xdut.xm6.xm{k + 1}" for k in range(len(m6))]
    text = "Doing analysis at TEMP = 27\n"
    text += block(names + ["xdut.xm6r.xm1"], list(m6) + ["9e-04"], ["1e-06"] * (len(m6) + 1))
    if mz:
        text += block(["xdut.xmz.xm1"][:len(mz)], ["1e-09"], list(mz))
    return text


def test_product_of_summed_gm6_and_rz():
    assert nulling.rz_gm6(log(), NETLIST_B) == pytest.approx(4e-3 / 5e-4)


@pytest.mark.parametrize("m6", [("1.5e-03", "2.5e-03"), ("2.5e-03", "1.5e-03")])
def test_sum_in_either_order(m6):
    assert nulling.rz_gm6(log(m6=m6), NETLIST_B) == pytest.approx(8.0)


def test_replica_of_m6_is_not_counted():
    assert nulling.rz_gm6(log(m6=("1e-03", "1e-03")), NETLIST_B) == pytest.approx(4.0)


def test_variant_a_gives_no_figure():
    assert nulling.rz_gm6(log(mz=()), NETLIST_A) is None


@pytest.mark.parametrize("text, netlist, message", [
    (log(mz=()), NETLIST_B, "0 devices of xmz in the table, 1 in the netlist"),
    (log(m6=("1.5e-03",)), NETLIST_B, "1 devices of xm6 in the table, 2 in the netlist"),
    (log(m6=("1.5e-03", "garbled")), NETLIST_B, "gm = 'garbled' is not a number"),
    ("no table here\n", NETLIST_B, "no device table"),
    (log(mz=("0",)), NETLIST_B, "MZ conducts 0 S"),
    (log(), NETLIST_B.replace("Xm6 OUT X VDD VDD miller_opamp_m6\n", "").replace(".subckt miller_opamp_m6", ".subckt other"),
     "MZ but no M6"),
])
def test_bad_input_fails(text, netlist, message):
    with pytest.raises(nulling.NullingError, match=message):
        nulling.rz_gm6(text, netlist)


def test_table_row_missing_fails():
    text = log().replace("        gds", "        xyz", 1)
    with pytest.raises(nulling.NullingError, match="missing gm or gds"):
        nulling.rz_gm6(text, NETLIST_B)


def test_main_prints_the_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    (tmp_path / "cells.spice").write_text(NETLIST_B)
    assert nulling.main(tmp_path) == 0
    assert capsys.readouterr().out == "rz_gm6 = 8\n"


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST_B)
    assert nulling.main(tmp_path) == 1
    assert "run.log" in capsys.readouterr().err
