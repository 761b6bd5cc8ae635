# ==================================================================
# runtime.py  seconds per bench run from a signoff build folder
# ==================================================================
"""Lists, for each bench of a signoff run, its runs and the seconds each took.

A deck's run folder holds run.sp, written when the run starts, and run.log, which ngspice appends to
until it ends; a command bench's folder holds command.log.cmd and command.log in their place. The gap
between their times is the run's wall time. ngspice runs on one thread, so with no
more runs at once than cores this stands for its CPU time.
"""

import argparse
import pathlib
import sys


class FolderError(ValueError):
    """A build folder that cannot be read."""


def run_seconds(folder):
    folder = pathlib.Path(folder)
    for start, end in ((folder / "run.sp", folder / "run.log"),
                       (folder / "command.log.cmd", folder / "command.log")):
        if start.is_file() and end.is_file():
            break
    else:
        raise FolderError(f"{folder}: neither run.sp and run.log nor command.log.cmd and command.log")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise FolderError(f"{folder}: {end.name} is older than {start.name}")
    return seconds


def bench_table(spec):
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise FolderError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            table[bench.name] = runs
    if not table:
        raise FolderError(f"{spec}: no bench runs")
    return table


def markdown(table):
    lines = ["| bench | runs | seconds a run, mean | seconds a run, most | minutes in all |",
             "|---|---|---|---|---|"]
    for bench, runs in sorted(table.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {bench} | {len(runs)} | {sum(runs) / len(runs):.1f} | {max(runs):.1f} | "
                     f"{sum(runs) / 60:.1f} |")
    total = sum(sum(runs) for runs in table.values())
    count = sum(len(runs) for runs in table.values())
    lines.append(f"| all | {count} | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="a signoff spec folder, such as build/signoff/melcor/spec")
    args = parser.parse_args(argv)
    try:
        print(markdown(bench_table(args.spec)))
    except FolderError as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
