import pytest

import guard_ring_cases as cases
from brelay.checks import guard_ring


def run(capsys, *argv):
    code = guard_ring.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("guard_ring")


@pytest.mark.parametrize("name", ["good_n", "good_p", "good_native", "island_inner_kept", "double_outer_contacted",
                                  "licon_right_under", "licon_top_under", "mcon_right_under", "mcon_top_under",
                                  "licon_right_at", "licon_top_at", "mcon_right_at", "mcon_top_at",
                                  "good_native_pair", "good_native_pair_wide", "good_mirror_plain",
                                  "good_mirror_mixed", "native_licon_right_at"])
def test_good_layouts_pass(capsys, folder, name):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 0, out
    assert "each ringed in its own cell" in out


@pytest.mark.parametrize("name, text", [
    ("gap", "not inside a closed p tap ring"),
    ("island_inner_removed", "device (0.935, 0.500): nMOS device is not inside a closed p tap ring"),
    ("wrong_type", "nMOS device is not inside a closed p tap ring"),
    ("no_contacts_right", "on its right side"),
    ("no_mcon_top", "on its top side"),
    ("one_contact_right", "p tap ring has a 2.870 um gap in licon to li on its right side"),
    ("licon_right_over", "p tap ring has a 1.005 um gap in licon to li on its right side"),
    ("licon_top_over", "p tap ring has a 1.005 um gap in licon to li on its top side"),
    ("mcon_right_over", "p tap ring has a 1.005 um gap in mcon to met1 on its right side"),
    ("mcon_top_over", "p tap ring has a 1.005 um gap in mcon to met1 on its top side"),
    ("split_gate", "gate formed by poly and diffusion of different cells"),
    ("native_pair_ring_removed", "native_pair (0.935, 2.350): nMOS device is not inside a closed p tap ring"),
    ("native_island", "native_pair (0.935, 2.350): nMOS device is not inside a closed p tap ring"),
    ("mirror_plain_ring_removed", "mirror (27.615, 0.540): nMOS device is not inside a closed p tap ring"),
    ("native_no_contacts_right", "p tap ring has no licon to li and mcon to met1 on its right side "
                                 "(10.600 um gap, longest allowed 1.000 um)"),
    ("native_licon_right_over", "p tap ring has a 1.005 um gap in licon to li on its right side"),
])
def test_bad_layouts_fail(capsys, folder, name, text):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 1
    assert text in out


@pytest.mark.parametrize("name", ["double_inner_first", "double_outer_first"])
def test_innermost_ring_is_reported_in_either_order(capsys, folder, name):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 1
    assert "p tap ring has no licon to li and mcon to met1 on its right side" in out
    assert "top side" not in out


LONGEST = ["p tap ring has a 1.400 um gap in licon to li on its right side"]
TWO_SIDES = ["p tap ring has a 1.300 um gap in licon to li on its top side",
             "p tap ring has a 1.200 um gap in licon to li on its right side"]
TWO_FINDINGS = ["unringed (0.935, 0.500): nMOS device is not inside a closed p tap ring",
                "wrong_ring (0.935, 0.500): pMOS device is not inside a closed n tap ring"]


@pytest.mark.parametrize("name, texts", [
    ("two_gaps_long_first", LONGEST),
    ("two_gaps_long_last", LONGEST),
    ("two_sides_right_first", TWO_SIDES),
    ("two_sides_top_first", TWO_SIDES),
    ("two_findings_ab", TWO_FINDINGS),
    ("two_findings_ba", TWO_FINDINGS),
])
def test_findings_come_in_fixed_order_whatever_the_drawing_order(capsys, folder, name, texts):
    code, out = run(capsys, cases.write(name, folder))
    findings = [line for line in out.splitlines() if line.startswith("guard ring:")]
    assert code == 1
    assert len(findings) == len(texts)
    for finding, text in zip(findings, texts):
        assert text in finding


@pytest.mark.parametrize("name", ["ring_sweep_p", "ring_sweep_n", "ring_sweep_p_thick"])
def test_ring_primitive_keeps_its_contact_gaps(folder, name):
    findings, count, largest = guard_ring.check(cases.write(name, folder))
    print(f"{name}: largest contact gap " + ", ".join(f"{gap:.3f} um {pair}" for pair, gap in largest.items()))
    assert findings == []
    assert count == len(cases.RING_SIZES)


@pytest.mark.parametrize("name, text", [
    ("ring_only", "no device in ring_only"),
    ("two_tops", "expected one top cell, found 2"),
])
def test_unusable_layouts_fail(capsys, folder, name, text):
    code, out = run(capsys, cases.write(name, folder))
    assert code != 0
    assert text in out


def test_missing_top_cell_fails(capsys, folder):
    code, out = run(capsys, cases.write("good_n", folder), "--top", "nokit_top")
    assert code != 0
    assert "no top cell named nokit_top" in out


def test_missing_file_fails(capsys, folder):
    code, out = run(capsys, folder / "absent.gds")
    assert code != 0
    assert "no such file" in out


@pytest.mark.parametrize("writer", [cases.write_garbled, cases.write_truncated])
def test_garbled_file_fails(capsys, folder, writer):
    code, out = run(capsys, writer(folder))
    assert code != 0
    assert "unreadable GDS" in out


def test_one_bad_file_among_good_ones_fails(capsys, folder):
    code, out = run(capsys, cases.write("good_n", folder), folder / "absent.gds")
    assert code != 0
