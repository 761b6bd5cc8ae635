# ==================================================================
# gain_ratio.py  gain ratio from injection sample records
# ==================================================================
"""Gain ratio of a column from test-injection records.

A record is one row read in tester mode: the injection level, the forced gain (1 or 8) and the ADC
sample at the strobe. For each gain the samples are fitted with a straight line against the level; the
ratio is the gain-8 slope over the gain-1 slope. Offsets (the dark level of each gain) drop out of the
slopes, so no dark row is needed.

A record set is refused, and no ratio returned, when the file is not UTF-8 text, a row's field count
differs from the header's, a column is missing or repeated, a value is not a finite number, a gain is
neither 1 nor 8, a gain has too few points, a fit leaves a large residual, a slope is not resolved
above the samples' noise, or the ratio lies outside what an untrimmed 1/8 array can give.
"""

import argparse
import csv
import io
import math
import sys

COLUMNS = ("level", "gain", "sample")
GAINS = (1, 8)
MIN_POINTS = 3

# ---- ratio window ----
# An untrimmed array of 125 fF units (Cin 8, Cf1 1, Cf7 7) gives (Cf1 + Cf7) / Cf1 = 8, less:
#   finite gain, A0 >= 70 dB (3162): (Ctot/Cf1 - Ctot/Cf) / A0 = (17.6 - 2.2) / 3162   -0.49 %
#     (Ctot 17.6 units: Cin, Cf and the OTA's 200 fF input)
#   0.3 fF across Cf1: (1000 + 0.3) / (125 + 0.3) = 7.983                               -0.21 %
#   unit mismatch 0.11 %: Cf7/Cf1 to sqrt(1 + 1/7) 0.11 % = 0.118 %, of which the
#     ratio 1 + Cf7/Cf1 takes 7/8: 0.103 % a sigma, 3 sigma                            +-0.31 %
#   gain-8 settling residue                                                             -0.05 %
# so 7.915 to 8.025, and the injection path may add the specification's 0.5 % against the
# direct ratio: 7.88 to 8.07. The window, 8 +- 10 %, is over six times that shortfall and eleven
# times that excess, and it stays inside one unit of Cf7 either way (6 units give 7, 8 give 9).
RATIO_LOW = 7.2
RATIO_HIGH = 8.8

# ---- straight-line fit ----
# rms residual over the samples' rms spread, both about their means. A bow whose endpoint error
# is e of the span leaves about 1.2 e over five levels; the specification's 1 % FS over the whole
# 0.8 V swing gives 1.2 %, and a record spans less. 5 % is four times that and 40 times the inject
# bench's worst (0.12 % at gain 1, 0.06 % at gain 8, tt); above it the record is no straight line.
RESIDUAL_MAX = 0.05

# ---- slope resolution ----
# slope over its standard error from the residuals (n - 2 degrees of freedom). At 100 each slope is
# known to 1 % and the ratio to 1.4 %, under the specification's 1.5 % for the ratio itself. The
# inject bench reads 1450 at gain 1 and 2800 at gain 8 (tt), 14 times the bound; a perfectly
# linear record has no residual and passes.
RESOLUTION_MIN = 100.0


class RecordError(ValueError):
    """A record set that cannot give a ratio."""


def read_text(path):
    """The file's text: UTF-8 (a byte-order mark allowed), with no control character but tab and
    line ends."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read records ({error.strerror})") from error
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise RecordError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None
    text = text.removeprefix("\ufeff")
    for offset, character in enumerate(text):
        if (ord(character) < 32 and character not in "\t\r\n") or ord(character) == 127:
            line = text.count("\n", 0, offset) + 1
            raise RecordError(f"{path}:{line}: character U+{ord(character):04X} is not text")
    return text


def read_records(path):
    """Rows of (level, gain, sample) from a CSV file with a header line."""
    reader = csv.reader(io.StringIO(read_text(path), newline=""), strict=True)
    try:
        header = [name.strip() for name in next(reader, [])]
        if not header:
            raise RecordError(f"{path}:1: no header line")
        repeated = sorted({name for name in header if header.count(name) > 1})
        if repeated:
            raise RecordError(f"{path}:{reader.line_num}: column {', '.join(repeated)} repeated in the header")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise RecordError(f"{path}: missing column {', '.join(missing)}")
        index = {name: header.index(name) for name in COLUMNS}
        records = []
        for row in reader:
            if not row:
                continue
            where = f"{path}:{reader.line_num}"
            if len(row) != len(header):
                raise RecordError(f"{where}: {len(row)} fields where the header has {len(header)}")
            records.append(parse_row({name: row[index[name]] for name in COLUMNS}, where))
    except csv.Error as error:
        raise RecordError(f"{path}:{reader.line_num}: {error}") from None
    return records


def parse_row(row, where):
    values = []
    for name in COLUMNS:
        text = (row.get(name) or "").strip()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where}: {name} '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: {name} is {text}, not a finite number")
        values.append(value)
    level, gain, sample = values
    if gain not in GAINS:
        raise RecordError(f"{where}: gain {gain:g} is neither 1 nor 8")
    return level, int(gain), sample


def slope(points, gain):
    """Least-squares slope of sample against level, refused when the fit cannot be trusted."""
    levels = sorted({level for level, _ in points})
    if len(points) < MIN_POINTS or len(levels) < 2:
        raise RecordError(
            f"gain {gain}: {len(points)} points at {len(levels)} levels; "
            f"the fit needs {MIN_POINTS} points at two levels at least"
        )
    count = len(points)
    mean_level = sum(level for level, _ in points) / count
    mean_sample = sum(sample for _, sample in points) / count
    spread = sum((level - mean_level) ** 2 for level, _ in points)
    swing = sum((sample - mean_sample) ** 2 for _, sample in points)
    cross = sum((level - mean_level) * (sample - mean_sample) for level, sample in points)
    if not (math.isfinite(spread) and math.isfinite(swing) and math.isfinite(cross) and spread > 0):
        raise RecordError(f"gain {gain}: the levels and samples are out of the range a fit can take")
    if swing == 0:
        raise RecordError(f"gain {gain}: the samples do not move with the level")
    fitted = cross / spread
    residual = sum((sample - mean_sample - fitted * (level - mean_level)) ** 2 for level, sample in points)

    # residual against the samples' spread
    share = math.sqrt(residual / swing)
    if not share <= RESIDUAL_MAX:
        raise RecordError(
            f"gain {gain}: rms residual of the straight-line fit {math.sqrt(residual / count):.3g} is "
            f"{share * 100:.3g} % of the samples' rms spread {math.sqrt(swing / count):.3g}; "
            f"at most {RESIDUAL_MAX * 100:g} % is a straight line"
        )

    # slope against its standard error
    error = math.sqrt(residual / (count - 2) / spread)
    if not abs(fitted) >= RESOLUTION_MIN * error:
        raise RecordError(
            f"gain {gain}: slope {fitted:.6g} is {abs(fitted) / error:.3g} times its standard error "
            f"{error:.3g}; it is not resolved above the samples' noise (at least {RESOLUTION_MIN:g} times)"
        )
    return fitted


def gain_ratio(records, source=None):
    """Gain-8 slope over gain-1 slope; RecordError, naming source, when the records cannot give it."""
    try:
        return checked_ratio(records)
    except RecordError as error:
        if source is None:
            raise
        raise RecordError(f"{source}: {error}") from None


def checked_ratio(records):
    by_gain = {gain: [] for gain in GAINS}
    for level, gain, sample in records:
        by_gain[gain].append((level, sample))
    absent = [str(gain) for gain in GAINS if not by_gain[gain]]
    if absent:
        raise RecordError(f"no records at gain {' or '.join(absent)}: both gains are needed")
    low = slope(by_gain[1], 1)
    high = slope(by_gain[8], 8)
    ratio = high / low
    if not RATIO_LOW <= ratio <= RATIO_HIGH:
        raise RecordError(
            f"ratio {ratio:.6g} (gain-8 slope {high:.6g} over gain-1 slope {low:.6g}) is outside "
            f"{RATIO_LOW:g} to {RATIO_HIGH:g}, what an untrimmed 1/8 array can give"
        )
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain ratio from injection records (CSV: level,gain,sample).")
    parser.add_argument("records", help="CSV file with the columns level, gain and sample")
    parser.add_argument("--name", default="ratio_proc", help="figure name to print")
    args = parser.parse_args(argv)
    try:
        ratio = gain_ratio(read_records(args.records), source=args.records)
    except RecordError as error:
        print(f"gain_ratio: {error}", file=sys.stderr)
        return 2
    print(f"{args.name} = {ratio:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
