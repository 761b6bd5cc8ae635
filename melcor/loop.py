# ==================================================================
# loop.py  loop-gain bench on the core as signoff gives it
# ==================================================================
"""Phase margin of the CDS amplifier with the core's own netlist.

signoff hands the loop bench the core's netlist ($SIGNOFF_NETLIST): its extraction (devices as drawn
and the wiring capacitance of every net), or with --schematic its schematic. The loop is broken at the
OTA's inverting input: every gate on VG (the input pair's VG half) moves to a new port VGO, and VG
becomes a port, so benches/loop.sp can put Middlebrook's injections between VG and VGO. Nothing else
of the netlist changes. The bench deck is run with ngspice in the run's folder and pm_deg is printed.

  python3 -m melcor.loop NETLIST HEADER DECK RUN_DIR
"""

import argparse
import os
import re
import subprocess
import sys

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMING_NODE = "vg"
BROKEN = "core_loop"


class NetlistError(ValueError):
    """A netlist that cannot give the loop bench its core."""


def _lines(text):
    """Logical lines: continuation lines (+) joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def core_body(text, name="core"):
    """The header's ports and the body lines of subcircuit NAME."""
    lines = _lines(text)
    for start, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return tokens[2:], lines[start + 1:end], lines[:start] + lines[end + 1:]
            raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"no subcircuit {name} in the netlist")


def _width(tokens):
    for token in tokens:
        match = re.fullmatch(r"w=([0-9.eE+-]+)u", token.lower())
        if match:
            return float(match.group(1))
    raise NetlistError("a MOS line without its width: " + " ".join(tokens))


def break_loop(text):
    """The core with the gates on VG moved to VGO, as subcircuit core_loop (ports: the core's, VG,
    VGO), with any other subcircuits of the netlist; and the width of PMOS gate moved, in um."""
    ports, body, rest = core_body(text)
    if any(port.lower() in (SUMMING_NODE, "vgo") for port in ports):
        raise NetlistError("the core already has a port VG or VGO")
    moved = 0.0
    out = []
    for line in body:
        tokens = line.split()
        lower = [t.lower() for t in tokens]
        if len(tokens) > 5 and lower[5] in MOS and lower[2] == SUMMING_NODE:
            if lower[5] != "sg13_hv_pmos":
                raise NetlistError("a gate on VG that is not the PMOS input pair's: " + line)
            tokens[2] = "VGO"
            moved += _width(tokens)
        elif tokens[0].lower().startswith("x") and "ota" in lower and lower[2] == SUMMING_NODE:
            # schematic: the OTA's inverting input is its second pin
            tokens[2] = "VGO"
            moved += sum(_width(t.split()) for t in _ota_input_lines(rest))
        out.append(" ".join(tokens))
    if moved == 0.0:
        raise NetlistError("no gate on VG in the core: the loop cannot be broken there")
    if not any(SUMMING_NODE in line.lower().split() for line in out):
        raise NetlistError("VG is not a net of the core")
    head = ".subckt " + BROKEN + " " + " ".join(ports) + " VG VGO"
    others = "\n".join(rest)
    return others + "\n" + head + "\n" + "\n".join(out) + "\n.ends " + BROKEN + "\n", moved


def _ota_input_lines(rest):
    """The schematic OTA's devices whose gate is its inverting input INN."""
    ports, body, _ = core_body("\n".join(rest), "ota")
    inn = ports[1].lower()
    return [line for line in body if len(line.split()) > 5 and line.split()[2].lower() == inn]


def net_caps(text, nets):
    """Wiring capacitance of each of NETS in the core, in fF: every capacitor line (C...) with the
    net on one side, counted once."""
    _, body, _ = core_body(text)
    caps = {net: 0.0 for net in nets}
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("c") or len(tokens) < 4:
            continue
        a, b = tokens[1].lower(), tokens[2].lower()
        value = _value(tokens[3])
        for net in nets:
            if net.lower() in (a, b) and a != b:
                caps[net] += value * 1e15
    return caps


def _value(token):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)f?", token.lower())
    if not match:
        raise NetlistError("a capacitor value that cannot be read: " + token)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def run(netlist, header, deck, run_dir):
    with open(netlist) as handle:
        text = handle.read()
    broken, moved = break_loop(text)
    with open(os.path.join(run_dir, "core_loop.spice"), "w") as handle:
        handle.write("* the core of " + netlist + ", loop broken at the OTA's inverting input\n" + broken)
    caps = net_caps(text, ["vg", "f7", "OUT", "xota_folda", "xota_foldb"])
    print("core netlist: " + os.path.basename(netlist) + f", {moved:.1f} um of input-pair gate moved to VGO")
    print("wiring capacitance, fF: " + ", ".join(f"{net} {value:.1f}" for net, value in caps.items()))
    with open(deck) as handle:
        body = handle.read()
    run_deck = os.path.join(run_dir, "loop_run.sp")
    with open(run_deck, "w") as handle:
        handle.write("* loop bench on the core as signoff gives it\n")
        handle.write(".include " + os.path.abspath(header) + "\n")
        handle.write(".include core_loop.spice\n")
        handle.write(body.split("\n", 1)[1])
    result = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "loop_run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    margin = None
    for line in result.stdout.splitlines():
        if line.startswith("config "):
            print(line)
        match = re.match(r"\s*pm_deg\s*=\s*(\S+)", line)
        if match:
            margin = float(match.group(1))
    failed = any(re.match(r"\s*error", line, re.I) for line in (result.stdout + result.stderr).splitlines())
    if result.returncode != 0 or margin is None or failed:
        raise RuntimeError(f"the loop deck failed (ngspice exit {result.returncode}); see loop_run.log")
    print(f"pm_deg = {margin:.4g}")
    return margin


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("header")
    parser.add_argument("deck")
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)
    try:
        run(args.netlist, args.header, args.deck, args.run_dir)
    except (OSError, NetlistError, RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
