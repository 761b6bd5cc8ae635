# ==================================================================
# gain_ratio.py  gain ratio from injection sample records
# ==================================================================
"""Gain ratio of a column from test-injection records.

A record is one row read in tester mode: the injection level, the forced gain (1 or 8) and the ADC
sample at the strobe. For each gain the samples are fitted with a straight line against the level; the
ratio is the gain-8 slope over the gain-1 slope. Offsets (the dark level of each gain) drop out of the
slopes, so no dark row is needed.
"""

import argparse
import csv
import math
import sys

COLUMNS = ("level", "gain", "sample")
GAINS = (1, 8)
MIN_POINTS = 3


class RecordError(ValueError):
    """A record set that cannot give a ratio."""


def read_records(path):
    """Rows of (level, gain, sample) from a CSV file with a header line."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise RecordError(f"{path}: cannot read records ({error.strerror})") from error
    with handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise RecordError(f"{path}: missing column {', '.join(missing)}")
        records = []
        for line, row in enumerate(reader, start=2):
            records.append(parse_row(row, f"{path}:{line}"))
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
    """Least-squares slope of sample against level."""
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
    cross = sum((level - mean_level) * (sample - mean_sample) for level, sample in points)
    return cross / spread


def gain_ratio(records):
    """Gain-8 slope over gain-1 slope; RecordError when the records cannot give it."""
    by_gain = {gain: [] for gain in GAINS}
    for level, gain, sample in records:
        by_gain[gain].append((level, sample))
    absent = [str(gain) for gain in GAINS if not by_gain[gain]]
    if absent:
        raise RecordError(f"no records at gain {' or '.join(absent)}: both gains are needed")
    low = slope(by_gain[1], 1)
    high = slope(by_gain[8], 8)
    if low == 0:
        raise RecordError("gain 1: the samples do not move with the level")
    return high / low


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain ratio from injection records (CSV: level,gain,sample).")
    parser.add_argument("records", help="CSV file with the columns level, gain and sample")
    parser.add_argument("--name", default="ratio_proc", help="figure name to print")
    args = parser.parse_args(argv)
    try:
        ratio = gain_ratio(read_records(args.records))
    except RecordError as error:
        print(f"gain_ratio: {error}", file=sys.stderr)
        return 2
    print(f"{args.name} = {ratio:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
