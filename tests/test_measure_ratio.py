# ----------------------------------------------------------------------------
# test_measure_ratio.py: ratio bench deck and its mirror error figure
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

from blocks.arrays.cells import MIRRORS
from daptile import measure
from daptile.measure import MeasureError
from daptile.netlist import milli_tokens

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "arrays" / "ratio.sp"
INPUT_A = 10e-6


def load_maker():
    spec = importlib.util.spec_from_file_location(
        "make_ratio", ROOT / "benches" / "arrays" / "make_ratio.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_ratio(path, mirrors):
    """Write a ratio table of mirrors given as (name, model, [(device,
    units, current)]), in the form that the deck's print lines take."""
    lines = ["mirrors " + " ".join(name for name, _, _ in mirrors)]
    for name, model, devices in mirrors:
        for device, units, current in devices:
            lines.append(f"{name} {device} {model} {units} "
                         f"i(v{device}_{name}) = {current:.10e}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return path


def one_to_one(name, error_pct, model="nfet_01v8"):
    sign = measure.RATIO_SIGN[model]
    output = INPUT_A * (1 + error_pct / 100)
    return (name, model, [("ma", 2, sign * INPUT_A), ("mb", 2, sign * output)])


def run(folder, capsys):
    status = measure.main(["ratio", str(folder)])
    return status, capsys.readouterr()


def case_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / measure.RATIO_TABLE)
    return tmp_path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_committed_deck_is_what_the_script_writes():
    assert DECK.read_text() == load_maker().deck_text(), (
        "benches/arrays/ratio.sp is stale: run "
        "python3 benches/arrays/make_ratio.py")


def test_deck_instantiates_every_mirror_and_no_other_cell():
    instances = [line.split()[-1] for line in DECK.read_text().splitlines()
                 if line.startswith("x")]
    assert instances == [mirror.name for mirror in MIRRORS]
    assert "arr_p_pair" not in instances


def test_deck_writes_no_milli_value():
    assert milli_tokens(DECK.read_text()) == []


def test_input_current_is_a_microamp_a_square_of_every_finger():
    maker = load_maker()
    wide = next(mirror for mirror in MIRRORS if mirror.name == "arr_n_wide")
    centre = next(mirror for mirror in MIRRORS if mirror.name == "arr_n_centre")
    # four fingers of 5/0.5 in each of two units; one unit of 2/2
    assert maker.input_current(wide) == pytest.approx(80e-6)
    assert maker.input_current(centre) == pytest.approx(1e-6)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error_pct", [1.001, 0.999, -0.999, -1.001])
def test_error_on_either_side_of_each_limit(tmp_path, capsys, error_pct):
    write_ratio(tmp_path / measure.RATIO_TABLE, [one_to_one("arr_n_l1",
                                                            error_pct)])
    status, out = run(tmp_path, capsys)
    assert status == 0
    figure = float(out.out.split("err_pct = ")[1])
    assert figure == pytest.approx(error_pct, abs=1e-6)
    assert (abs(figure) > 1) == (abs(error_pct) > 1)


def test_pfet_error_has_the_sign_of_the_magnitude_change(tmp_path, capsys):
    write_ratio(tmp_path / measure.RATIO_TABLE,
                [one_to_one("arr_p_l1", -0.4, "pfet_01v8")])
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert float(out.out.split("err_pct = ")[1]) == pytest.approx(-0.4)


def test_unit_counts_scale_the_expected_current(tmp_path):
    # 1:4 with the output 0.5 % high, and 1:8 with it 0.2 % low
    path = write_ratio(tmp_path / measure.RATIO_TABLE, [
        ("arr_n_mirror4", "nfet_01v8",
         [("ma", 2, 4e-6), ("mb", 8, 16e-6 * 1.005)]),
        ("arr_n_centre", "nfet_01v8",
         [("ma", 1, 1e-6), ("mb", 8, 8e-6 * 0.998)]),
    ])
    errors = measure.ratio_errors(measure.read_ratio(path))
    assert [error for _, _, error in errors] == pytest.approx([0.5, -0.2])


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [
    ([0.7, -0.2, 0.1], 0.7),
    ([0.1, -0.2, 0.7], 0.7),
    ([-0.7, 0.2, -0.1], -0.7),
    ([-0.1, 0.2, -0.7], -0.7),
    ([0.6, -0.65], -0.65),
    ([-0.65, 0.6], -0.65),
])
def test_worst_is_the_largest_magnitude_in_any_place(tmp_path, capsys,
                                                     errors, worst):
    mirrors = [one_to_one(f"arr_n_l{index}", error)
               for index, error in enumerate(errors)]
    write_ratio(tmp_path / measure.RATIO_TABLE, mirrors)
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert float(out.out.split("err_pct = ")[1]) == pytest.approx(worst)
    where = errors.index(worst)
    assert f"worst mirror: arr_n_l{where} mb" in out.out


def test_worst_among_the_outputs_of_one_mirror(tmp_path):
    devices = [("ma", 2, -2e-6), ("mb", 2, -2e-6 * 1.001),
               ("mc", 2, -2e-6 * 0.996), ("md", 2, -2e-6 * 1.003)]
    path = write_ratio(tmp_path / measure.RATIO_TABLE,
                       [("arr_p_six", "pfet_01v8", devices)])
    mirror, device, error = measure.worst_error(
        measure.ratio_errors(measure.read_ratio(path)))
    assert (mirror, device) == ("arr_p_six", "mc")
    assert error == pytest.approx(-0.4)


def test_table_of_an_extracted_run():
    mirrors = measure.read_ratio(CASES / "ratio_extracted_tt.txt")
    assert list(mirrors) == [mirror.name for mirror in MIRRORS]
    mirror, device, error = measure.worst_error(measure.ratio_errors(mirrors))
    assert (mirror, device) == ("arr_p_l0p15", "mb")
    assert error == pytest.approx(-0.0318843, abs=1e-7)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "cannot be read" in out.err
    assert "err_pct" not in out.out


@pytest.mark.parametrize("case, message", [
    ("ratio_empty.txt",          "is empty"),
    ("ratio_truncated.txt",      "does not close with 'end'"),
    ("ratio_no_vector.txt",      "does not close with 'end'"),
    ("ratio_garbled.txt",        "is not a number"),
    ("ratio_missing_mirror.txt", "mirror arr_p_six has no rows"),
    ("ratio_no_output.txt",      "mirror arr_p_l1 has no output"),
    ("ratio_wrong_sign.txt",     "of the wrong sign for a pfet_01v8"),
    ("ratio_zero.txt",           "carries no current"),
    ("ratio_nan.txt",            "is not finite"),
])
def test_broken_table_fails(tmp_path, capsys, case, message):
    status, out = run(case_folder(tmp_path, case), capsys)
    assert status == 1
    assert message in out.err
    assert "err_pct" not in out.out


@pytest.mark.parametrize("row, message", [
    ("arr_n_l1 mb nfet_01v8 2 i(vmb_arr_n_l1) 4e-06",   "expected"),
    ("arr_n_l1 mb nfet_01v8 2 i(vmc_arr_n_l1) = 4e-06", "is not the current"),
    ("arr_n_l1 mb nfet_01v8 0 i(vmb_arr_n_l1) = 4e-06", "is not a unit count"),
    ("arr_n_l1 mb pfet_01v8 2 i(vmb_arr_n_l1) = -4e-06", "is both"),
    ("arr_n_l1 ma nfet_01v8 2 i(vma_arr_n_l1) = 4e-06", "listed twice"),
    ("arr_n_l9 mb nfet_01v8 2 i(vmb_arr_n_l9) = 4e-06", "not in the list"),
])
def test_misread_row_fails(tmp_path, row, message):
    path = tmp_path / measure.RATIO_TABLE
    path.write_text("mirrors arr_n_l1\n"
                    "arr_n_l1 ma nfet_01v8 2 i(vma_arr_n_l1) = 4e-06\n"
                    f"{row}\nend\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_ratio(path)


def test_output_before_the_input_fails(tmp_path):
    path = tmp_path / measure.RATIO_TABLE
    path.write_text("mirrors arr_n_l1\n"
                    "arr_n_l1 mb nfet_01v8 2 i(vmb_arr_n_l1) = 4e-06\n"
                    "arr_n_l1 ma nfet_01v8 2 i(vma_arr_n_l1) = 4e-06\n"
                    "end\n")
    with pytest.raises(MeasureError, match="does not start with its input"):
        measure.read_ratio(path)
