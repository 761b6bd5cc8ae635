# ==================================================================
# crossings.py  figures of the crossings into docs/crossings.md
# ==================================================================
"""Writes the figures of `make crossings` into docs/crossings.md between two marker lines.

Each run of build/crossings/ is one `signoff sim` of one bench at one crossing: BENCH.CORNER.log holds
what the bench printed and the exit status, BENCH.CORNER.time the CPU seconds (user, system, wall).
The crossings' conditions come from the crossing configurations; the row limits are quoted from the
locked limits files, row by row, for the figure that each bench prints. Nothing here judges a figure:
the outcome of each crossing stands in docs/crossings.md outside the markers.
"""

import argparse
import pathlib
import re
import sys
import tomllib

BEGIN = "<!-- crossings: written by python3 -m melcor.crossings; do not edit by hand -->"
END = "<!-- crossings: end -->"

CONFIGS = ("crossings/melcor_crossings.toml", "crossings/core_crossings.toml")
LIMITS = ("signoff/melcor.limits.toml", "signoff/core.limits.toml")

# figures shown beside the judged one, in this order; the rest of a bench's print stays in its log
SHOWN = {
    "ratio": ("gain_ratio", "gain1", "gain8", "range_step_mv"),
    "settle": ("err_pct", "drift_pct", "swing_v"),
    "decide": ("trip_err_mv", "dark_mv", "trip_mv"),
    "loop": ("pm_deg", "f_unity", "phase_unity"),
    "noise": ("hg_uv", "high_gain", "part_pixel_uv", "part_core_uv", "part_bias_uv", "part_colload_uv"),
    "core_settle": ("err_pct", "flip_ratio", "vg_mv", "swing_v"),
}


class CrossingError(ValueError):
    """Runs or files that cannot be read."""


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: cannot read ({error})") from error


def corners(paths=CONFIGS):
    """{name: corner} of the crossing configurations."""
    found = {}
    for path in paths:
        for corner in read_toml(path).get("corner", []):
            found.setdefault(corner["name"], corner)
    return found


def rows_for(limits):
    """{bench: [row]} of every [[spec]] row in the limits files, by its figure's bench."""
    rows = {}
    for path in limits:
        for row in read_toml(path).get("spec", []):
            bench = row["figure"].split(".", 1)[0]
            rows.setdefault(bench, []).append({**row, "file": path})
    return rows


def quote(row):
    """The row's limit as the limits file writes it."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    if row.get("unit"):
        text += f" {row['unit']}"
    return text


def row_notes(row):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if row.get("samples"):
        notes.append(f"{row['statistic'] if 'statistic' in row else 'every sample'} of "
                     f"{row['samples']} mismatch samples there; nominal run here")
    if row.get("at"):
        notes.append("at " + ", ".join(f"{key} = {value}" for key, value in row["at"].items())
                     + " there; the crossing's own here")
    if row.get("corners"):
        notes.append("corners " + ", ".join(row["corners"]) + " there")
    return "; ".join(notes)


def read_run(folder, bench, corner):
    """Printed figures, exit status and CPU of one run."""
    log = folder / f"{bench}.{corner}.log"
    try:
        text = log.read_text()
    except OSError:
        return {"state": "not run", "figures": {}, "cpu": None, "tail": ""}
    figures = {}
    prefix = f"{bench} {corner}:"
    for line in text.splitlines():
        if line.startswith(prefix):
            for item in line[len(prefix):].split(","):
                if "=" in item:
                    name, value = item.split("=", 1)
                    figures[name.strip().lower()] = value.strip()
    status = re.findall(r"^exit (\d+)$", text, re.MULTILINE)
    code = int(status[-1]) if status else None
    cpu, wall = read_time(folder / f"{bench}.{corner}.time") or (None, None)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("exit ")]
    state = "ran" if code == 0 and figures else f"exit {code}" if code else "no figure printed"
    return {"state": state, "figures": figures, "cpu": cpu, "wall": wall, "tail": " / ".join(lines[-3:])}


def read_time(path):
    """(CPU seconds, wall seconds) of a /usr/bin/time -f "%U %S %e" file, or None."""
    try:
        user, system, wall = (float(value) for value in pathlib.Path(path).read_text().split()[-3:])
    except (OSError, ValueError):
        return None
    return user + system, wall


def condition(corner):
    passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical passives"
    vddd = corner.get("params", {}).get("vddd")
    return f"{corner['process']}, {corner['temp']} C, VDDA {corner['vdd']} V, VDDD {vddd} V, {passives}"


def render(folder, date, corner_names, benches, command):
    known = corners()
    limits = rows_for(LIMITS)
    lines = [BEGIN, "", f"Figures of `{command}` on {date}: each bench is `signoff sim CONFIG BENCH --corner "
             "CROSSING --samples 0`; the column benches simulate the extracted core (make extracted) with the "
             "other blocks' schematics, core_settle the extracted core alone; one run at a time a bench, "
             "two runs at most at once. CPU seconds are user + system of each run under /usr/bin/time.", ""]
    total = read_time(folder / "all.time")
    if total:
        lines += [f"The runs together: {total[0]:.0f} CPU seconds ({total[0] / 60:.1f} CPU minutes), "
                  f"{total[1] / 60:.1f} minutes of wall time.", ""]
    lines += ["| crossing | process, temperature, supplies, passives |", "|---|---|"]
    for name in corner_names:
        if name not in known:
            raise CrossingError(f"{name}: no such corner in {', '.join(CONFIGS)}")
        lines.append(f"| {name} | {condition(known[name])} |")
    lines += ["", "Row limits, quoted from the locked limits files (the rows themselves are judged only by "
              "`signoff run`):", "", "| bench | figure | row | limit | there | file |", "|---|---|---|---|---|---|"]
    for bench in benches:
        for row in limits.get(bench, []):
            lines.append(f"| {bench} | {row['figure'].split('.', 1)[1]} | {row['name']} | {quote(row)} | "
                         f"{row_notes(row)} | {row['file']} |")
    for name in corner_names:
        lines += ["", f"### {name}", "", f"{condition(known[name])}.", "",
                  "| bench | figures as printed | CPU s | run |", "|---|---|---|---|"]
        for bench in benches:
            run = read_run(folder, bench, name)
            shown = [key for key in SHOWN.get(bench, ()) if key in run["figures"]]
            text = ", ".join(f"{key} {run['figures'][key]}" for key in shown) or "-"
            cpu = f"{run['cpu']:.1f}" if run["cpu"] is not None else "-"
            state = run["state"] if run["state"] == "ran" else f"{run['state']}: {run['tail']}"
            lines.append(f"| {bench} | {text} | {cpu} | {state} |")
    lines += ["", END]
    return "\n".join(lines)


def fill(document, block):
    if BEGIN not in document or END not in document:
        return document.rstrip("\n") + "\n\n" + block + "\n"
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + block + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings' figures into docs/crossings.md.")
    parser.add_argument("folder", help="build/crossings of make crossings")
    parser.add_argument("document", help="docs/crossings.md")
    parser.add_argument("--date", required=True)
    parser.add_argument("--corners", required=True, help="crossing names, space-separated")
    parser.add_argument("--benches", required=True, help="bench names, space-separated")
    parser.add_argument("--command", default="make crossings")
    args = parser.parse_args(argv)
    try:
        block = render(pathlib.Path(args.folder), args.date, args.corners.split(), args.benches.split(), args.command)
        path = pathlib.Path(args.document)
        document = path.read_text() if path.exists() else "# MELCOR crossings\n"
        path.write_text(fill(document, block))
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
