# ==================================================================
# test_gain_ratio.py  injection procedure: known answers, bad records
# ==================================================================
import pathlib
import re
import subprocess
import sys

import pytest

from melcor import gain_ratio as procedure
from melcor.gain_ratio import RecordError, gain_ratio, read_records

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent

# gain-1 slope 0.85, gain-8 slope 6.732: ratio 7.92, with unequal offsets per gain
KNOWN_RATIO = 7.92
# the inject bench's records at tt (VINJ 0.03 to 0.15 V, samples at the ADC strobe): slopes
# 0.4144629 and 3.3182280
BENCH_RATIO = 8.006091


def known():
    return read_records(CASES / "inject_known.csv")


def line(level, gain, slope, offset):
    return level, gain, offset + slope * level


def straight(ratio):
    """Perfect lines at five levels a gain: gain-1 slope 0.85, gain-8 slope 0.85 ratio."""
    levels = (0.02, 0.04, 0.06, 0.08, 0.10)
    return ([line(level, 1, 0.85, 1.203) for level in levels]
            + [line(level, 8, 0.85 * ratio, 1.2104) for level in levels])


def swap_gains(records):
    return [(level, 8 if gain == 1 else 1, sample) for level, gain, sample in records]


def write_records(path, records):
    path.write_text("level,gain,sample\n" + "".join(f"{level!r},{gain},{sample!r}\n"
                                                   for level, gain, sample in records))
    return path


def command(path):
    return subprocess.run([sys.executable, "-m", "melcor.gain_ratio", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


# ---- known answers ----
def test_known_ratio():
    assert gain_ratio(known()) == pytest.approx(KNOWN_RATIO, abs=1e-9)


def test_column_and_row_order_do_not_matter():
    ratio = gain_ratio(read_records(CASES / "inject_known_reordered.csv"))
    assert ratio == pytest.approx(KNOWN_RATIO, abs=1e-9)


def test_scaled_levels_keep_the_ratio():
    scaled = [(2 * level, gain, sample) for level, gain, sample in known()]
    assert gain_ratio(scaled) == pytest.approx(KNOWN_RATIO, abs=1e-9)


def test_bench_records_pass():
    assert gain_ratio(read_records(CASES / "inject_bench_tt.csv")) == pytest.approx(BENCH_RATIO, abs=1e-6)


def test_bench_records_pass_bounds_ten_times_tighter(monkeypatch):
    monkeypatch.setattr(procedure, "RESIDUAL_MAX", procedure.RESIDUAL_MAX / 10)
    monkeypatch.setattr(procedure, "RESOLUTION_MIN", procedure.RESOLUTION_MIN * 10)
    assert gain_ratio(read_records(CASES / "inject_bench_tt.csv")) == pytest.approx(BENCH_RATIO, abs=1e-6)


def test_command_prints_the_figure():
    good = command(CASES / "inject_known.csv")
    assert good.returncode == 0
    assert good.stdout.strip() == "ratio_proc = 7.920000"


# ---- ratio window: 7.2 to 8.8 ----
@pytest.mark.parametrize("ratio", [7.21, 8.79])
def test_ratio_inside_the_window_passes(ratio):
    assert gain_ratio(straight(ratio)) == pytest.approx(ratio, abs=1e-9)


@pytest.mark.parametrize("ratio", [7.19, 8.81])
def test_ratio_outside_the_window_is_refused(ratio):
    with pytest.raises(RecordError, match=f"ratio {ratio:g} .* outside 7.2 to 8.8"):
        gain_ratio(straight(ratio))


def test_swapped_gains_are_refused():
    with pytest.raises(RecordError, match="ratio 0.126263 "):
        gain_ratio(swap_gains(known()))


def test_negated_gain8_is_refused():
    falling = [(level, gain, -sample if gain == 8 else sample) for level, gain, sample in known()]
    with pytest.raises(RecordError, match="ratio -7.92 "):
        gain_ratio(falling)


def test_halved_gain8_slope_is_refused():
    halved = [(level, gain, sample / 2 if gain == 8 else sample) for level, gain, sample in known()]
    with pytest.raises(RecordError, match="ratio 3.96 "):
        gain_ratio(halved)


# ---- fit checks, at either gain ----
@pytest.mark.parametrize(
    "case, gain, message",
    [
        ("inject_noisy_fit.csv", 8, "28.2 % of the samples' rms spread"),
        ("inject_unresolved.csv", 1, "57.7 times its standard error"),
        ("inject_flat.csv", 8, "do not move with the level"),
    ],
)
def test_fit_refusal_names_the_gain_in_either_order(case, gain, message):
    records = read_records(CASES / case)
    with pytest.raises(RecordError, match=f"^gain {gain}: .*{message}"):
        gain_ratio(records)
    with pytest.raises(RecordError, match=f"^gain {9 - gain}: .*{message}"):
        gain_ratio(swap_gains(records))


def test_perfect_line_is_resolved():
    assert gain_ratio(straight(8.0)) == pytest.approx(8.0, abs=1e-9)


def test_slope_buried_in_noise_is_refused():
    # gain-1 samples that stay within 0.5 mV of 1.203 V
    noise = iter((0.0004, -0.0002, 0.0003, -0.0005, 0.0001))
    records = [(level, gain, 1.203 + next(noise) if gain == 1 else sample) for level, gain, sample in known()]
    with pytest.raises(RecordError, match="^gain 1: rms residual"):
        gain_ratio(records)


def test_source_names_the_file():
    with pytest.raises(RecordError, match="^records.csv: gain 8: "):
        gain_ratio(read_records(CASES / "inject_noisy_fit.csv"), source="records.csv")


# ---- garbled records: refused by the function and by the command ----
REFUSED = [
    ("inject_missing_column.csv", "missing column sample"),
    ("inject_text_number.csv", ":6: sample '1.47968x' is not a number"),
    ("inject_one_gain.csv", "no records at gain 8"),
    ("inject_too_few.csv", "gain 8: 2 points"),
    ("inject_nan.csv", ":3: sample is nan, not a finite number"),
    ("inject_bad_gain.csv", ":5: gain 4 is neither 1 nor 8"),
    ("no_such_file.csv", "cannot read records"),
    ("inject_not_utf8.csv", ":4: byte 0xa0 is not UTF-8 text"),
    ("inject_utf16.csv", ":1: byte 0xff is not UTF-8 text"),
    ("inject_nul_padded.csv", ":9: character U\\+0000 is not text"),
    ("inject_repeated_column.csv", ":1: column sample repeated in the header"),
    ("inject_short_row.csv", ":5: 2 fields where the header has 3"),
    ("inject_long_row.csv", ":10: 4 fields where the header has 3"),
    ("inject_noisy_fit.csv", "gain 8: rms residual of the straight-line fit"),
    ("inject_unresolved.csv", "gain 1: slope 0.85 is 57.7 times its standard error"),
    ("inject_flat.csv", "gain 8: the samples do not move with the level"),
    ("inject_ratio_0125.csv", "ratio 0.125 .* outside 7.2 to 8.8"),
    ("inject_ratio_16.csv", "ratio 16 .* outside 7.2 to 8.8"),
]


@pytest.mark.parametrize("case, message", REFUSED)
def test_garbled_records_fail_clearly(case, message):
    with pytest.raises(RecordError, match=message):
        gain_ratio(read_records(CASES / case))


@pytest.mark.parametrize("case, message", REFUSED)
def test_command_fails_on_garbled_records_and_prints_nothing(case, message):
    result = command(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"gain_ratio: {CASES / case}" in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert re.search(message, result.stderr)


@pytest.mark.parametrize(
    "change, message",
    [
        (swap_gains, "ratio 0.126263 "),
        (lambda records: [(level, gain, -sample if gain == 8 else sample) for level, gain, sample in records],
         "ratio -7.92 "),
        (lambda records: [(level, gain, sample / 2 if gain == 8 else sample) for level, gain, sample in records],
         "ratio 3.96 "),
    ],
)
def test_command_refuses_changed_known_records(tmp_path, change, message):
    result = command(write_records(tmp_path / "changed.csv", change(known())))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
