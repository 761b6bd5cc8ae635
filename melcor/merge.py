"""Parallel fingers of an extracted netlist as one multi-finger device.

Magic extracts every finger of a kit PCell as a device of its own: the core's 118 MOS fingers cost
ngspice one model evaluation each at every iteration, where the schematic's 30 devices cost one each.
Fingers of one model, gate, bulk, drain/source pair, length and finger width are one device drawn
with ng fingers: they become one instance with w the sum, ng the count and the junction areas and
perimeters (ad, as, pd, ps) summed, each finger's taken in the orientation of the first (a finger
whose drain and source lie the other way round gives its as to ad). Every other line (capacitors,
wiring capacitance, the subcircuit's ports) is copied as it stands. Mismatch keeps its distribution:
the kit's threshold and mobility mismatch falls as 1/sqrt(m l w) of the instance, so one device of n
fingers draws the sigma of the mean of n fingers drawn apart. A continuation line ('+') fails: Magic
writes none, and a device split over lines would be joined wrongly.

    python3 -m melcor.merge build/extracted/core.spice build/extracted/core_merged.spice
"""
import argparse
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale letter and unit ('0.475p', '2.88u', '10u')."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)[a-zA-Z]*", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


UNITS = {"w": ("u", 1e-6), "l": ("u", 1e-6), "pd": ("u", 1e-6), "ps": ("u", 1e-6),
         "ad": ("p", 1e-12), "as": ("p", 1e-12)}


def fmt(key, value):
    """value in the scale the extractor writes for key: um for w and perimeters, pm2 for areas."""
    letter, scale = UNITS[key]
    return f"{value / scale:.6g}{letter}"


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ValueError(f"unparsed MOS parameter {item!r} in: {line.strip()}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"MOS without {key}: {line.strip()}")
    if int(params.get("ng", "1")) != 1:
        raise ValueError(f"already a multi-finger device: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """The netlist's lines with parallel fingers joined; returns (lines, fingers in, devices out)."""
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        if line.startswith("+"):
            raise ValueError(f"a continuation line, which this reader does not join: {line.strip()}")
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = mos
        key = (model, g, b, frozenset((d, s)), number(params["l"]), number(params["w"]))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "params": params, "n": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            out.append(key)
        group = groups[key]
        flip = d != group["d"]
        for key_ in SUMMED:
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_] if flip else key_
            group["sums"][key_] += number(params[source]) if source in params else 0.0
        group["n"] += 1
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        n = group["n"]
        params["w"] = fmt("w", number(params["w"]) * n)
        params["ng"] = str(n)
        for key in SUMMED:
            if key in params:
                params[key] = fmt(key, group["sums"][key])
        rest = " ".join(f"{k}={v}" for k, v in params.items())
        text.append(f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} {rest}\n")
    return text, fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
    except OSError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 2
    try:
        text, fingers, devices = merge(lines)
    except ValueError as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 2
    if fingers == 0:
        print(f"merge: {args.netlist}: no MOS device found", file=sys.stderr)
        return 2
    with open(args.out, "w") as handle:
        handle.write(f"* written by python3 -m melcor.merge from {args.netlist}: {fingers} MOS fingers as {devices} devices\n")
        handle.writelines(text)
    print(f"merge: {fingers} MOS fingers as {devices} devices -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
