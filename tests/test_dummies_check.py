import pytest

import dummy_cases as cases
from brelay.checks import dummies

PASSED = "each begun and ended by a dummy gate"
ORIGIN = "diff_pair at (0.000, 0.000)"
TURNED = "diff_pair at (20.000, 5.000) m45"
LOWER_LEFT_G1 = ("row 1 (y 0.000 to 1.000), left end gate is tied to input G1, not a dummy "
                 "(gate centre (0.500, 0.500) in diff_pair)")
UPPER_RIGHT_G1 = ("row 2 (y 3.000 to 4.000), right end gate is tied to input G1, not a dummy "
                  "(gate centre (4.600, 3.500) in diff_pair)")
# generated pairs, lvt or native, of w 2.0 um and l 0.5 um
UPPER_LEFT_G1 = ("row 2 (y 1.350 to 3.350), left end gate is tied to input G1, not a dummy "
                 "(gate centre (0.540, 2.350) in diff_pair)")
NATIVE_ENDS = [f"{ORIGIN}: row 1 (y -3.350 to -1.350), left end gate is tied to input G2, not a dummy "
               "(gate centre (0.540, -2.350) in diff_pair)",
               f"{ORIGIN}: row 1 (y -3.350 to -1.350), right end gate is tied to input G1, not a dummy "
               "(gate centre (1.330, -2.350) in diff_pair)",
               f"{ORIGIN}: {UPPER_LEFT_G1}",
               f"{ORIGIN}: row 2 (y 1.350 to 3.350), right end gate is tied to input G2, not a dummy "
               "(gate centre (1.330, 2.350) in diff_pair)"]


def run(capsys, *argv):
    code = dummies.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out


def findings(out):
    return [line.split(": ", 2)[2] for line in out.splitlines()]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("dummies")


@pytest.mark.parametrize("name, summary", [
    ("good", "1 diff_pair instance, 2 rows"),
    ("good_reversed", "1 diff_pair instance, 2 rows"),
    ("good_bare_band", "1 diff_pair instance, 2 rows"),
    ("good_suffix", "1 diff_pair instance, 2 rows"),
    ("good_turned", "1 diff_pair instance, 2 rows"),
    ("good_twice", "2 diff_pair instances, 4 rows"),
    ("generated", "1 diff_pair instance, 2 rows"),
    ("generated_native", "1 diff_pair instance, 2 rows"),
    ("generated_native_wide", "1 diff_pair instance, 2 rows"),
])
def test_good_layouts_pass(capsys, folder, name, summary):
    path = cases.write(name, folder)
    code, out = run(capsys, path)
    assert code == 0, out
    assert out == f"dummies: {path}: {summary}, {PASSED}\n"


@pytest.mark.parametrize("name, lines", [
    ("missing_upper_right", [f"{ORIGIN}: {UPPER_RIGHT_G1}"]),
    ("missing_lower_left", [f"{ORIGIN}: row 1 (y 0.000 to 1.000), left end gate is tied to input G2, not a dummy "
                            "(gate centre (1.600, 0.500) in diff_pair)"]),
    ("missing_both_lower", [f"{ORIGIN}: row 1 (y 0.000 to 1.000), left end gate is tied to input G2, not a dummy "
                            "(gate centre (1.600, 0.500) in diff_pair)",
                            f"{ORIGIN}: row 1 (y 0.000 to 1.000), right end gate is tied to input G2, not a dummy "
                            "(gate centre (4.600, 0.500) in diff_pair)"]),
    ("tied_g1", [f"{ORIGIN}: {LOWER_LEFT_G1}"]),
    ("tied_g2", [f"{ORIGIN}: row 2 (y 3.000 to 4.000), right end gate is tied to input G2, not a dummy "
                 "(gate centre (5.700, 3.500) in diff_pair)"]),
    ("turned_missing_upper_right", [f"{TURNED}: {UPPER_RIGHT_G1}"]),
    ("generated_without_upper_left", [f"{ORIGIN}: {UPPER_LEFT_G1}"]),
    ("native_without_upper_left", [f"{ORIGIN}: {UPPER_LEFT_G1}"]),
    ("native_without_dummies", NATIVE_ENDS),
    ("native_upper_left_g1", [f"{ORIGIN}: row 2 (y 1.350 to 3.350), left end gate is tied to input G1, not a dummy "
                              "(gate centre (-0.840, 2.350) in diff_pair)"]),
])
def test_end_gates_tied_to_an_input_fail(capsys, folder, name, lines):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 1
    assert findings(out) == lines


@pytest.mark.parametrize("name, lines", [
    ("two_findings", [f"{ORIGIN}: {LOWER_LEFT_G1}", f"{ORIGIN}: {UPPER_RIGHT_G1}"]),
    ("two_findings_reversed", [f"{ORIGIN}: {LOWER_LEFT_G1}", f"{ORIGIN}: {UPPER_RIGHT_G1}"]),
    ("two_placements", [f"{ORIGIN}: {UPPER_RIGHT_G1}", f"{TURNED}: {UPPER_RIGHT_G1}"]),
    ("two_placements_reversed", [f"{ORIGIN}: {UPPER_RIGHT_G1}", f"{TURNED}: {UPPER_RIGHT_G1}"]),
])
def test_findings_come_in_fixed_order_whatever_the_drawing_order(capsys, folder, name, lines):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 1
    assert findings(out) == lines


@pytest.mark.parametrize("name, text", [
    ("no_g2_label", f"{ORIGIN}: no G2 label on a conductor, so its inputs can't be found"),
    ("no_input_labels", f"{ORIGIN}: no G1 or G2 label on a conductor, so its inputs can't be found"),
    ("g2_label_off_metal", f"{ORIGIN}: no G2 label on a conductor, so its inputs can't be found"),
])
def test_pair_without_inputs_fails(capsys, folder, name, text):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 1
    assert findings(out) == [text]


@pytest.mark.parametrize("name, text", [
    ("no_pair", "no diff_pair cell in input_stage"),
    ("near_name", "no diff_pair cell in diff_pairs"),
])
def test_layout_without_pair_fails(capsys, folder, name, text):
    code, out = run(capsys, cases.write(name, folder))
    assert code == 1
    assert out.rstrip().endswith(text)


def test_pair_chosen_as_top_is_judged_in_its_own_frame(capsys, folder):
    code, out = run(capsys, cases.write("turned_missing_upper_right", folder), "--top", "diff_pair")
    assert code == 1
    assert findings(out) == [f"{ORIGIN}: {UPPER_RIGHT_G1}"]


def test_missing_top_cell_fails(capsys, folder):
    code, out = run(capsys, cases.write("good", folder), "--top", "nokit_top")
    assert code == 1
    assert "no top cell named nokit_top" in out


def test_missing_file_fails(capsys, folder):
    code, out = run(capsys, folder / "absent.gds")
    assert code == 1
    assert "no such file" in out


def test_garbled_file_fails(capsys, folder):
    code, out = run(capsys, cases.write_garbled(folder))
    assert code == 1
    assert "unreadable GDS" in out


def test_one_bad_file_among_good_ones_fails(capsys, folder):
    code, out = run(capsys, cases.write("good", folder), folder / "absent.gds")
    assert code == 1
    assert PASSED in out
