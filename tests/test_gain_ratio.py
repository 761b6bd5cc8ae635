# ==================================================================
# test_gain_ratio.py  injection procedure: known answers, bad records
# ==================================================================
import pathlib
import subprocess
import sys

import pytest

from melcor.gain_ratio import RecordError, gain_ratio, read_records

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent

# gain-1 slope 0.85, gain-8 slope 6.732: ratio 7.92, with unequal offsets per gain
KNOWN_RATIO = 7.92


def test_known_ratio():
    ratio = gain_ratio(read_records(CASES / "inject_known.csv"))
    assert ratio == pytest.approx(KNOWN_RATIO, abs=1e-6)


def test_column_and_row_order_do_not_matter():
    ratio = gain_ratio(read_records(CASES / "inject_known_reordered.csv"))
    assert ratio == pytest.approx(KNOWN_RATIO, abs=1e-6)


def test_swapped_gains_give_the_inverse():
    swapped = [(level, 8 if gain == 1 else 1, sample) for level, gain, sample in
               read_records(CASES / "inject_known.csv")]
    assert gain_ratio(swapped) == pytest.approx(1 / KNOWN_RATIO, rel=1e-6)


def test_sign_is_kept():
    records = read_records(CASES / "inject_known.csv")
    falling = [(level, gain, -sample if gain == 8 else sample) for level, gain, sample in records]
    assert gain_ratio(falling) == pytest.approx(-KNOWN_RATIO, abs=1e-6)


def test_scaled_levels_keep_the_ratio_and_halved_slope_halves_it():
    records = read_records(CASES / "inject_known.csv")
    scaled = [(2 * level, gain, sample) for level, gain, sample in records]
    assert gain_ratio(scaled) == pytest.approx(KNOWN_RATIO, abs=1e-6)
    halved = [(level, gain, sample / 2 if gain == 8 else sample) for level, gain, sample in records]
    assert gain_ratio(halved) == pytest.approx(KNOWN_RATIO / 2, abs=1e-6)


@pytest.mark.parametrize(
    "case, message",
    [
        ("inject_missing_column.csv", "missing column sample"),
        ("inject_text_number.csv", "is not a number"),
        ("inject_one_gain.csv", "no records at gain 8"),
        ("inject_too_few.csv", "gain 8: 2 points"),
        ("inject_nan.csv", "not a finite number"),
        ("inject_bad_gain.csv", "neither 1 nor 8"),
        ("no_such_file.csv", "cannot read records"),
    ],
)
def test_garbled_records_fail_clearly(case, message):
    with pytest.raises(RecordError, match=message):
        gain_ratio(read_records(CASES / case))


def test_command_prints_the_figure_and_fails_on_garbage():
    good = subprocess.run([sys.executable, "-m", "melcor.gain_ratio", str(CASES / "inject_known.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.strip() == "ratio_proc = 7.920000"
    bad = subprocess.run([sys.executable, "-m", "melcor.gain_ratio", str(CASES / "inject_nan.csv")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "ratio_proc" not in bad.stdout
    assert "not a finite number" in bad.stderr
