# ==================================================================
# results_table.py  README and datasheet rows table from signoff
# ==================================================================
"""Copies signoff's spec/table.md into README.md, or the datasheet, between two marker lines, under a line
naming the run."""

import argparse
import pathlib
import sys

BEGIN = "<!-- results: written by python3 -m melcor.results_table; do not edit by hand -->"
END = "<!-- results: end -->"


class TableError(ValueError):
    """A table or README that cannot be used."""


def read_table(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read the table ({error.strerror})") from error
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row") or not set(lines[1]) <= set("|-: "):
        raise TableError(f"{path}: not a signoff spec table")
    if any(not line.startswith("|") for line in lines):
        raise TableError(f"{path}: a line is not a table row")
    return lines


def between(document, begin, end, lines):
    """The document with the lines between its two marker lines replaced; None without the markers."""
    if begin not in document or end not in document:
        return None
    head, rest = document.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([begin, ""] + lines + ["", end]) + tail


def fill(document, table, run, name="README.md"):
    filled = between(document, BEGIN, END, [f"Figures of {run}.", ""] + table)
    if filled is None:
        raise TableError(f"{name} has no results markers")
    return filled


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write signoff's spec table into README.md or the datasheet.")
    parser.add_argument("table", help="spec/table.md of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the table, in words")
    parser.add_argument("--readme", dest="documents", action="append", help="README to fill (default README.md)")
    parser.add_argument("--datasheet", dest="documents", action="append", help="datasheet to fill")
    args = parser.parse_args(argv)
    documents = args.documents or ["README.md"]
    try:
        table = read_table(args.table)
        # every document is checked before any is written
        filled = [fill(pathlib.Path(path).read_text(), table, args.run, path) for path in documents]
        for path, text in zip(documents, filled):
            pathlib.Path(path).write_text(text)
    except (TableError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
