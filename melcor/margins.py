# ==================================================================
# margins.py  margins table from signoff's values and the limits
# ==================================================================
"""Writes the margins table of docs/review.md from the values.csv of signoff runs.

Each row of the specification gets its value nearest a limit, where it was found, its margin to that
limit (negative when missed) and the netlist that made it. Several runs can be given; each row takes
its values from every run that holds them, and the table names the runs.
"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

from melcor.results_table import between

BEGIN = "<!-- margins: written by python3 -m melcor.margins; do not edit by hand -->"
END = "<!-- margins: end -->"


class MarginError(ValueError):
    """A limits file, values file or document that cannot be used."""


def read_limits(path):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"{path}: cannot read the limits ({error})") from error
    rows = {}
    for spec in data.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise MarginError(f"{path}: a [[spec]] row without a name or a limit")
        rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                              "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False)}
    if not rows:
        raise MarginError(f"{path}: no [[spec]] rows")
    return rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise MarginError(f"{path}: not a signoff values table")
            values = []
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise MarginError(f"{path}:{number}: '{line['value']}' is not a number") from None
                if not math.isfinite(value):
                    raise MarginError(f"{path}:{number}: the value is not finite")
                values.append((line["row"], line["where"], value, line["netlist"]))
    except OSError as error:
        raise MarginError(f"{path}: cannot read the values ({error.strerror})") from error
    return values


def margin(limit, value):
    sides = []
    if limit["min"] is not None:
        sides.append(value - limit["min"])
    if limit["max"] is not None:
        sides.append(limit["max"] - value)
    return min(sides)


def limit_text(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f"at least {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"at most {limit['max']:g}")
    return ", ".join(parts)


def table(limits, runs):
    """runs: [(label, values)]; one line a row of the limits, in their order."""
    lines = ["| row | limit | nearest the limit | unit | where | margin | netlist | run |",
             "|---|---|---|---|---|---|---|---|"]
    for name, limit in limits.items():
        found = [(margin(limit, value), value, where, netlist, label)
                 for label, values in runs for row, where, value, netlist in values if row == name]
        title = f"{name} (stretch)" if limit["stretch"] else name
        if not found:
            lines.append(f"| {title} | {limit_text(limit)} | not measured | {limit['unit']} | | | | |")
            continue
        least, value, where, netlist, label = min(found, key=lambda item: item[0])
        lines.append(f"| {title} | {limit_text(limit)} | {value:.5g} | {limit['unit']} | {where} | "
                     f"{least:.3g} | {netlist} | {label} |")
    return lines


def fill(document, lines, note):
    filled = between(document, BEGIN, END, [note, ""] + lines)
    if filled is None:
        raise MarginError("the document has no margins markers")
    return filled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("limits", nargs="+", help="the specification's limits files, such as signoff/melcor.limits.toml")
    parser.add_argument("--values", nargs=2, action="append", metavar=("CSV", "RUN"), required=True,
                        help="a values.csv of a signoff run and the words that name the run")
    parser.add_argument("--note", required=True, help="the sentence that introduces the table")
    parser.add_argument("--document", help="write between the margins markers of this file")
    args = parser.parse_args(argv)
    try:
        limits = {}
        for path in args.limits:
            limits.update(read_limits(path))
        lines = table(limits, [(run, read_values(path)) for path, run in args.values])
        if args.document:
            path = pathlib.Path(args.document)
            path.write_text(fill(path.read_text(), lines, args.note))
        else:
            print("\n".join(lines))
    except (MarginError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
