# ==================================================================
# flow.py  figures of the sequencer's routed flow run
# ==================================================================
"""Prints the figures of flow/run.sh from the flow's logs: the detailed router's violations, the
worst setup and hold slack over the corners' timing logs of flow/sta.tcl, and the cells, their area
and power at the typical library.
"""

import argparse
import math
import pathlib
import re
import sys


class FlowError(ValueError):
    """A log or report that cannot be read."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


def violations(route_log, drc_report):
    """The router's count after its last iteration, or the report's entries if more."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", read(route_log))
    if not counts:
        raise FlowError(f"{route_log}: no violation count of the detailed router")
    listed = len(re.findall(r"violation type:", read(drc_report)))
    return max(int(counts[-1]), listed)


def slack(sta_log, corner):
    """Setup and hold slack in ns that flow/sta.tcl printed for one corner."""
    text = read(sta_log)
    values = []
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_slack_ns_{corner} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"{sta_log}: no {kind} slack at {corner}")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        # INF stands for no timed path
        if not math.isfinite(value):
            raise FlowError(f"{sta_log}: {kind} slack at {corner} is {match.group(1)}, not a number")
        values.append(value)
    return tuple(values)


def power(sta_log):
    """Cells, their area in um2, and total power in uW from report_power."""
    text = read(sta_log)
    figures = {}
    for name in ("cells", "cell_area_um2"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"{sta_log}: no {name}")
        figures[name] = float(match.group(1))
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", text, re.MULTILINE)
    if not match:
        raise FlowError(f"{sta_log}: no total power")
    try:
        parts = [float(value) for value in match.groups()]
    except ValueError:
        raise FlowError(f"{sta_log}: total power is not a number") from None
    if abs(sum(parts[:3]) - parts[3]) > 1e-3 * abs(parts[3]) + 1e-15:
        raise FlowError(f"{sta_log}: internal, switching and leakage power do not add up to the total")
    figures["power_uW"] = parts[3] * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--sta", action="append", required=True, metavar="CORNER=LOG")
    parser.add_argument("--power", required=True, metavar="LOG")
    args = parser.parse_args(argv)
    try:
        print(f"violations = {violations(args.route_log, args.drc_report)}")
        worst = {"setup": [], "hold": []}
        for item in args.sta:
            corner, _, log = item.partition("=")
            if not log:
                raise FlowError(f"{item}: CORNER=LOG expected")
            setup, hold = slack(log, corner)
            print(f"setup_slack_ns_{corner} = {setup:.3f}")
            print(f"hold_slack_ns_{corner} = {hold:.3f}")
            worst["setup"].append(setup)
            worst["hold"].append(hold)
        print(f"setup_slack_ns = {min(worst['setup']):.3f}")
        print(f"hold_slack_ns = {min(worst['hold']):.3f}")
        figures = power(args.power)
        print(f"cells = {figures['cells']:.0f}")
        print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
        print(f"power_uW = {figures['power_uW']:.3f}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
