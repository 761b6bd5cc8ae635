# ==================================================================
# equivalence.py  short benches against the whole column: table
# ==================================================================
"""Compares the core's short benches with the whole column's decks, run by `make equivalence`.

Each run of the folder is one `signoff sim` of one bench at one corner and one setting:
BENCH.SETTING.CORNER.log holds what signoff printed and the exit status, BENCH.SETTING.CORNER.time the
CPU seconds (user, system, wall), and BENCH.SETTING.CORNER/spec/BENCH/RUN/ the run's run.log and
post.log, whose "name = value" lines give the figures at full precision. The settings are "tight"
(reltol 1e-4, chgtol 1e-16: the comparison), "ci" (reltol 1e-3, as CI runs) and "step" (tight, with
half the bench's largest time step).

A bench's numerical floor is the larger of its figure's moves from tight to ci and from tight to step
at that corner; the tolerance of a comparison is the two benches' floors added, plus, for a bisection,
each bench's final step (the trip is known only to within it). The pixel's part is what the whole
column's figure holds that a core bench cannot: the ratio's COL that still moves after the
comparator's sample (gain_ratio_strobe less gain_ratio), the decision's dark step, which the column
reads its trip less of (dark_mV). Short less whole, less the pixel's part, is judged against the
tolerance; short less whole is shown beside it.
"""

import argparse
import pathlib
import re
import sys

SETTINGS = ("tight", "ci", "step")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def _ratio_pixel(figures):
    return figures["gain_ratio_strobe"] - figures["gain_ratio"]


def _decide_pixel(figures):
    return figures["dark_mV"]


def _decide_resolution(figures, rows):
    """Last bisection step, pixel-referred: 17.5 mV of level halved at each row after the first, times
    the column step a volt of level (trip_mV over the final level)."""
    return 17.5 / 2 ** (rows - 1) * figures["trip_mV"] / (figures["final"] * 1000)


# figure, whole deck, short deck, corners, pixel's part of the whole deck, bisection rows
PAIRS = (
    {"figure": "gain_ratio", "whole": "ratio", "short": "ratio_core",
     "corners": ("tt", "sf_cold"), "pixel": _ratio_pixel, "rows": None},
    {"figure": "trip_err_mV", "whole": "decide", "short": "decide_core",
     "corners": ("tt", "ff_hot"), "pixel": _decide_pixel, "rows": 8},
)


class EquivalenceError(ValueError):
    """Runs or files that cannot be read."""


def read_time(path):
    """(CPU seconds, wall seconds) of a /usr/bin/time -f "%U %S %e" file."""
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise EquivalenceError(f"{path}: cannot read ({error.strerror})") from error
    try:
        if len(fields) < 3:
            raise ValueError
        user, system, wall = (float(field) for field in fields[-3:])
    except ValueError:
        raise EquivalenceError(f"{path}: not user, system and wall seconds") from None
    return user + system, wall


def read_figures(path):
    """{name: value} of the "name = value" lines of a log."""
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_run(folder, bench, setting, corner):
    """Figures, CPU seconds and wall seconds of one run; a run that did not end well fails."""
    name = f"{bench}.{setting}.{corner}"
    log = folder / f"{name}.log"
    try:
        text = log.read_text()
    except OSError:
        raise EquivalenceError(f"{log}: the run is missing") from None
    status = re.findall(r"^exit (\d+)$", text, re.MULTILINE)
    if not status:
        raise EquivalenceError(f"{log}: no exit status")
    if int(status[-1]) != 0:
        raise EquivalenceError(f"{log}: exit {status[-1]}")
    runs = sorted((folder / name / "spec" / bench).glob("*/run.log"))
    if len(runs) != 1:
        raise EquivalenceError(f"{folder / name}: {len(runs)} run folders of {bench} where one is due")
    figures = read_figures(runs[0])
    post = runs[0].parent / "post.log"
    if post.is_file():
        figures.update(read_figures(post))
    cpu, wall = read_time(folder / f"{name}.time")
    return {"figures": figures, "cpu": cpu, "wall": wall, "name": name}


def _value(run, name):
    try:
        return run["figures"][name]
    except KeyError:
        raise EquivalenceError(f"{run['name']}: no figure {name}") from None


def floor(runs, quantity):
    """(reltol move, step move, floor) of one bench at one corner: tight against ci and step."""
    tight = quantity(runs["tight"])
    reltol = abs(quantity(runs["ci"]) - tight)
    step = abs(quantity(runs["step"]) - tight)
    return reltol, step, max(reltol, step)


def compare(folder, pair, corner):
    """One row of the table: both benches' runs at one corner."""
    whole = {setting: read_run(folder, pair["whole"], setting, corner) for setting in SETTINGS}
    short = {setting: read_run(folder, pair["short"], setting, corner) for setting in SETTINGS}
    figure = pair["figure"]

    def raw(run):
        return _value(run, figure)

    def core(run):
        try:
            return raw(run) + pair["pixel"](run["figures"])
        except KeyError as error:
            raise EquivalenceError(f"{run['name']}: no figure {error.args[0]}") from None

    whole_floor = floor(whole, core)
    short_floor = floor(short, raw)
    resolution = 0.0
    if pair["rows"]:
        try:
            resolution = (_decide_resolution(whole["tight"]["figures"], pair["rows"])
                          + _decide_resolution(short["tight"]["figures"], pair["rows"]))
        except KeyError as error:
            raise EquivalenceError(f"no figure {error.args[0]} for the bisection's step") from None
    tolerance = whole_floor[2] + short_floor[2] + resolution
    difference = raw(short["tight"]) - raw(whole["tight"])
    pixel = core(whole["tight"]) - raw(whole["tight"])
    residue = difference - pixel
    return {"figure": figure, "corner": corner, "whole": raw(whole["tight"]),
            "short": raw(short["tight"]), "difference": difference, "pixel": pixel, "residue": residue,
            "whole_floor": whole_floor, "short_floor": short_floor, "resolution": resolution,
            "tolerance": tolerance, "equal": abs(residue) <= tolerance,
            "runs": [run for runs in (whole, short) for run in runs.values()]}


def table(folder, pairs=PAIRS):
    return [compare(folder, pair, corner) for pair in pairs for corner in pair["corners"]]


def _number(value):
    return f"{value:.5g}"


def render(rows, date, command):
    lines = [f"Equivalence runs of {date} (`{command}`): each bench at reltol 1e-4 and chgtol 1e-16, "
             "--samples 0; decide with eight bisection rows.", "",
             "| figure | corner | whole | short | short - whole | pixel's part | short - whole - pixel "
             "| floor whole (reltol, step) | floor short (reltol, step) | bisection steps | tolerance | equal |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        whole_floor = row["whole_floor"]
        short_floor = row["short_floor"]
        lines.append(
            f"| {row['figure']} | {row['corner']} | {_number(row['whole'])} | {_number(row['short'])} | "
            f"{row['difference']:+.5f} | {row['pixel']:+.5f} | {row['residue']:+.5f} | "
            f"{whole_floor[2]:.5f} ({whole_floor[0]:.5f}, {whole_floor[1]:.5f}) | "
            f"{short_floor[2]:.5f} ({short_floor[0]:.5f}, {short_floor[1]:.5f}) | {row['resolution']:.5f} | "
            f"{row['tolerance']:.5f} | {'yes' if row['equal'] else 'no'} |")
    lines += ["", "| run | CPU s | wall s |", "|---|---|---|"]
    total = 0.0
    for row in rows:
        for run in row["runs"]:
            total += run["cpu"]
            lines.append(f"| {run['name']} | {run['cpu']:.1f} | {run['wall']:.1f} |")
    lines.append(f"| all | {total:.1f} | |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the equivalence runs.")
    parser.add_argument("folder", help="the runs (build/equivalence)")
    parser.add_argument("output", help="table to write (markdown)")
    parser.add_argument("--date", required=True)
    parser.add_argument("--command", default="make equivalence")
    args = parser.parse_args(argv)
    try:
        rows = table(pathlib.Path(args.folder))
    except EquivalenceError as error:
        print(f"equivalence: {error}", file=sys.stderr)
        return 2
    text = render(rows, args.date, args.command)
    pathlib.Path(args.output).write_text(text)
    print(text, end="")
    unequal = [f"{row['figure']} at {row['corner']}" for row in rows if not row["equal"]]
    if unequal:
        print(f"equivalence: not equal within the tolerance: {', '.join(unequal)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
