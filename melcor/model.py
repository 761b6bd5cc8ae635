# ==================================================================
# model.py  model bench: parameters from block runs, model against transistors
# ==================================================================
"""The column's real-number model (model/melcor_column.sv) with parameters from block runs.

At every corner, in the run folder: the follower's transfer curve (benches/model_follower.sp), the
core's closed loop at each gain with its clip levels and the comparator's trip (benches/model_core.sp),
two dark rows of the whole column for the output offsets (benches/model_dark.sp) and the noise
estimate of the noise row (benches/noise.sp with melcor.noise). The parameters go into
melcor_params.txt; the model runs in Icarus with rtl/seq.sv on the full input ramp (dynamic range) and
with noise on (high-gain noise). At tt the whole column runs the input ramp as transistors
(benches/model_ramp.sp) and the model is fed each row's FD levels: rows within +-25 mV of the threshold
take the transistors' gain through seq's tester pins, the others decide themselves.

  python3 -m melcor.model NETLIST HEADER RUN_DIR
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

from melcor import rows as rowlib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("pixel", "colload", "bias", "core", "inject", "ls_up", "ls_down", "ctrl_driver", "row_driver")
VREF = 1.2
THRESHOLD = rowlib.THRESHOLD
BAND = rowlib.BAND
FULL_SCALE = rowlib.FULL_SCALE
TRUTH_CORNER = "tt"
# FD a volt of VINJ, a design value: 12.65 mV of column step per 30 mV of VINJ in the inject bench
# (docs/design-notes.md 2.11) over the follower's 0.83 V/V
K_INJECT = 0.51

# ---- model_core.sp's instants, s ----
RESET_GAIN8 = 1.59e-6
RESET_GAIN1 = 15.59e-6
GAIN8_READS = ((4.99e-6, 0.0), (6.49e-6, 0.025), (7.99e-6, 0.05), (9.49e-6, 0.075), (10.99e-6, 0.1),
               (12.49e-6, 0.125))
CLIP_HIGH_READ = 13.08e-6
CLIP_LOW_READ = 13.78e-6
GAIN1_READS = ((16.59e-6, 0.0), (18.09e-6, 0.2), (19.59e-6, 0.4), (21.09e-6, 0.6), (22.59e-6, 0.8),
               (24.09e-6, 1.0))
TRIP_FIRST_CLOCK = 24.65e-6
TRIP_PERIOD = 0.3e-6
TRIP_CLOCKS = 45
# every fifth point of the 5 mV sweep: 25 mV between follower points
FOLLOWER_STRIDE = 5

# ---- model runs ----
NOISE_ROWS = 1000
NOISE_SEED = 7
SEQ = os.path.join(ROOT, "rtl", "seq.sv")
MODEL = os.path.join(ROOT, "model", "melcor_column.sv")
MODEL_BENCH = os.path.join(ROOT, "model", "melcor_column_tb.sv")


class BenchError(ValueError):
    """A block run or a model run that cannot give a figure."""


# ---- decks ----
def core_kind(text):
    """'extracted' when subcircuit core holds devices and wiring capacitors, 'schematic' when it holds
    the block instances of circuits/core.spice."""
    inside = False
    devices = capacitors = blocks = 0
    for raw in text.splitlines():
        tokens = raw.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1:
            inside = tokens[1].lower() == "core"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        lower = [token.lower() for token in tokens]
        if head.startswith("x") and any(name in lower for name in ("ota", "caparray", "comparator")):
            blocks += 1
        elif head.startswith("x") or head.startswith("m"):
            devices += 1
        elif head.startswith("c"):
            capacitors += 1
    if blocks:
        return "schematic", devices, capacitors
    if devices and capacitors:
        return "extracted", devices, capacitors
    raise BenchError("the netlist holds no core subcircuit with devices")


def assemble(deck, header, netlist, run_dir, name):
    """The deck with the corner's header and the netlist before it, its includes resolved: a listed
    cell's schematic is dropped (the netlist holds it), circuits/column.spice is inlined without its
    own include of the schematic core, other includes are made absolute."""
    lines = [f"* {os.path.basename(deck)} with the corner's header and the listed cells' netlist",
             f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    with open(deck) as handle:
        body = handle.read().splitlines()[1:]
    for line in body:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        path = match.group(1)
        stem = os.path.splitext(os.path.basename(path))[0]
        if path.startswith("circuits/") and stem in CELLS:
            continue
        if path == "circuits/column.spice":
            with open(os.path.join(ROOT, path)) as handle:
                column = handle.read().splitlines()
            lines += [text for text in column if not re.match(r"\s*\.include\s+core\.spice", text, re.I)]
            continue
        if path.startswith("benches/lib/"):
            lines += _library(path)
            continue
        lines.append(".include " + os.path.join(ROOT, path))
    target = os.path.join(run_dir, name)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return target


def _library(path):
    """A bench library file's lines, its own includes of bench library files inlined the same way.
    Inlined: ngspice lowers the case of a path in sim_args, so the cosimulation image is linked into
    the run folder and named relatively."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for text in handle.read().splitlines():
            match = re.match(r"\s*\.include\s+(benches/lib/\S+)", text, re.I)
            if match:
                lines += _library(match.group(1))
            else:
                lines.append(text.replace("$ROOT/build/cosim/seq_cosim.vvp", "./seq_cosim.vvp"))
    return lines


def ngspice(run_dir, deck_name, outputs):
    """Run one assembled deck; every error line, a non-zero exit or a missing output fails."""
    for output in outputs:
        path = os.path.join(run_dir, output)
        if os.path.exists(path):
            os.remove(path)
    log_name = os.path.splitext(deck_name)[0] + ".log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=run_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"block run {deck_name}: {seconds:.1f} CPU seconds")
    with open(os.path.join(run_dir, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failed = failed_lines(text)
    missing = [output for output in outputs if not os.path.exists(os.path.join(run_dir, output))]
    if result.returncode != 0 or failed or missing:
        why = failed[0].strip() if failed else f"exit {result.returncode}" if result.returncode else \
            "no " + ", ".join(missing)
        raise BenchError(f"{deck_name} failed ({why}); see {log_name}")
    return text


def failed_lines(text):
    """The lines of an ngspice log that void a block run: errors, a step too small, and a co-simulation
    whose image did not load (d_cosim then reports no ports and the sequencer stays silent)."""
    return [line for line in text.splitlines()
            if re.match(r"\s*error", line, re.I) or "timestep too small" in line.lower()
            or "mismatched xspice/co-simulator" in line.lower()]


# ---- waveform tables ----
def read_table(path, needed, scale="time"):
    """{name: [values]} of a wrdata file (wr_singlescale, wr_vecnames) that holds one run; scale names
    its first column (v-sweep for a DC sweep)."""
    try:
        runs = rowlib.read_runs(path, needed, scale)
    except rowlib.WaveformError as error:
        raise BenchError(str(error)) from None
    if len(runs) != 1:
        raise BenchError(f"{path}: {len(runs)} runs where one is due")
    return runs[0]


def at(columns, name, time):
    try:
        return rowlib.value_at(columns, name, time)
    except rowlib.WaveformError as error:
        raise BenchError(str(error)) from None


# ---- follower ----
def follower_table(columns):
    """(FD, COL) points of the DC sweep, every FOLLOWER_STRIDE-th and the last, FD rising; COL must
    rise with FD."""
    fd, col = columns["v(fd)"], columns["v(col)"]
    if len(fd) < 2 * FOLLOWER_STRIDE:
        raise BenchError("the follower sweep holds too few points")
    for index in range(1, len(fd)):
        if fd[index] <= fd[index - 1] or col[index] <= col[index - 1]:
            raise BenchError(f"the follower does not rise between FD {fd[index - 1]:.3f} and {fd[index]:.3f} V")
    picks = list(range(0, len(fd), FOLLOWER_STRIDE))
    if picks[-1] != len(fd) - 1:
        picks.append(len(fd) - 1)
    return [(fd[i], col[i]) for i in picks]


def follow(table, level):
    """COL at FD = level, linear between points and beyond the ends (as the model)."""
    index = 0
    while index < len(table) - 2 and level > table[index + 1][0]:
        index += 1
    (x0, y0), (x1, y1) = table[index], table[index + 1]
    return y0 + (level - x0) * (y1 - y0) / (x1 - x0)


def fd_for_step(table, fd_reset, step):
    """FD that gives a column step of STEP below FD_RESET's COL (bisection on the rising table)."""
    target = follow(table, fd_reset) - step
    low, high = table[0][0] - 2.0, fd_reset + 1e-9
    for _ in range(80):
        middle = (low + high) / 2
        if follow(table, middle) > target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ---- core: gains, offsets, clip levels, trip ----
def fit_quadratic(points):
    """Least-squares y = a + b x + c x^2 through (x, y) points; (a, b, c)."""
    if len(points) < 3:
        raise BenchError("a quadratic fit needs three points")
    sums = [sum(x ** k for x, _ in points) for k in range(5)]
    rhs = [sum(y * x ** k for x, y in points) for k in range(3)]
    matrix = [[sums[i + j] for j in range(3)] + [rhs[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise BenchError("the fit's points do not span a quadratic")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(3):
            if row != column:
                share = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[column])]
    return tuple(matrix[i][3] / matrix[i][i] for i in range(3))


def core_figures(columns, logic_high):
    """Gain, square term and output offset of each gain, clip levels and the trip (OUT level) from
    model_core.sp's waveforms. Steps are read on COL itself."""
    figures = {}
    for gain, reset, reads in ((8, RESET_GAIN8, GAIN8_READS), (1, RESET_GAIN1, GAIN1_READS)):
        col_reset = at(columns, "v(col)", reset)
        points = [(col_reset - at(columns, "v(col)", time), at(columns, "v(out)", time) - VREF)
                  for time, _ in reads]
        offset, slope, square = fit_quadratic(points)
        if not 0.5 * gain < slope < 1.5 * gain:
            raise BenchError(f"the gain-{gain} slope reads {slope:.4g}")
        figures[f"gain{gain}"] = slope
        figures[f"square{gain}"] = square
        figures[f"offset{gain}_core"] = offset
        figures[f"fit{gain}_residual"] = max(abs(y - offset - slope * x - square * x * x) for x, y in points)
    figures["out_max"] = at(columns, "v(out)", CLIP_HIGH_READ)
    figures["out_min"] = at(columns, "v(out)", CLIP_LOW_READ)
    top = VREF + figures["offset8_core"] + figures["gain8"] * 0.125
    if not figures["out_min"] < VREF < top < figures["out_max"]:
        raise BenchError(f"clip levels {figures['out_min']:.3f} and {figures['out_max']:.3f} V do not "
                         f"enclose the gain-8 range")
    figures["trip"] = trip_level(columns, logic_high)
    return figures


def trip_level(columns, logic_high):
    """OUT level where the comparator's decision flips from 0 to 1 on the rising ramp: the middle of
    the last OUT decided low and the first decided high."""
    decisions = []
    for clock in range(TRIP_CLOCKS):
        rise = TRIP_FIRST_CLOCK + clock * TRIP_PERIOD
        decisions.append((at(columns, "v(out)", rise - 2e-9), at(columns, "v(cmp)", rise + 90e-9) > logic_high / 2))
    return flip_level(decisions)


def flip_level(decisions):
    """Middle of the one 0-to-1 flip in a list of (OUT, decision) with OUT rising."""
    flips = [index for index in range(1, len(decisions)) if decisions[index][1] != decisions[index - 1][1]]
    if len(flips) != 1 or decisions[flips[0]][1] is not True:
        pattern = "".join("1" if decided else "0" for _, decided in decisions)
        raise BenchError(f"the trip ramp's decisions do not flip once from 0 to 1: {pattern}")
    index = flips[0]
    return (decisions[index - 1][0] + decisions[index][0]) / 2


# ---- output offsets from the column's dark rows ----
def output(params, gain, step):
    """The model's OUT at gain 1 or 8 for a column step, before clipping."""
    return (params["vref"] + params[f"offset{gain}"] + params[f"gain{gain}"] * step
            + params[f"square{gain}"] * step * step)


def dark_offsets(columns, table, params, logic_high):
    """offset1 and offset8: the forced-gain dark rows' strobe OUT less the model's OUT for the step
    that the follower table gives their FD levels (rows 1 and 2 of model_dark.sp)."""
    rows = row_levels(columns, logic_high)
    offsets = {}
    for gain in (1, 8):
        dark = [row for row in rows if row["forced"] == gain and row["level"] == 0]
        if not dark:
            raise BenchError(f"no dark row at forced gain {gain}")
        row = dark[0]
        if row["gain"] != gain:
            raise BenchError(f"the dark row forced to gain {gain} came out at gain {row['gain']}")
        offsets[f"offset{gain}"] = dark_offset(row["out"], row["fd_reset"], row["fd_strobe"], table, params, gain)
    offsets["fd_reset"] = rows[0]["fd_reset"]
    return offsets


def dark_offset(out, fd_reset, fd_strobe, table, params, gain):
    """A dark row's strobe OUT less the model's OUT without offset for the step of its FD levels."""
    step = follow(table, fd_reset) - follow(table, fd_strobe)
    return out - output({**params, f"offset{gain}": 0.0}, gain, step)


def row_levels(columns, logic_high):
    """melcor.rows' rows with FD at the reset sample and at the strobe."""
    try:
        rows = rowlib.read_rows(columns, logic_high)
    except rowlib.WaveformError as error:
        raise BenchError(str(error)) from None
    for row in rows:
        start = row["index"] * rowlib.ROW
        row["fd_reset"] = at(columns, "v(fd)", start + rowlib.RESET_SAMPLE)
        row["fd_strobe"] = at(columns, "v(fd)", start + rowlib.STROBE)
    return rows


# ---- parameter file ----
PARAMETER_ORDER = ("vref", "gain1", "gain8", "offset1", "offset8", "square1", "square8", "out_min", "out_max",
                   "trip", "noise", "k_inject")


def write_params(path, params, table, header_lines):
    with open(path, "w") as handle:
        for line in header_lines:
            handle.write("# " + line + "\n")
        for name in PARAMETER_ORDER:
            handle.write(f"{name} {params[name]:.9g}\n")
        for fd, col in table:
            handle.write(f"sf {fd:.9g} {col:.9g}\n")


def read_params(path):
    """The parameter file back: {name: value} and the follower table."""
    params, table = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number") from None
            if fields[0] == "sf" and len(values) == 2:
                table.append(tuple(values))
            elif fields[0] in PARAMETER_ORDER and len(values) == 1:
                params[fields[0]] = values[0]
            else:
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
    missing = [name for name in PARAMETER_ORDER if name not in params]
    if missing or len(table) < 2:
        raise BenchError(f"{path}: missing {', '.join(missing) or 'the follower table'}")
    return params, table


# ---- model runs in Icarus ----
def compile_model(run_dir):
    image = os.path.join(run_dir, "melcor_column.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, SEQ, MODEL, MODEL_BENCH],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError("iverilog: " + (result.stderr.strip() or f"exit {result.returncode}"))
    return image


def run_model(image, run_dir, name, rows, params_path, noise_seed=None):
    """Rows (FD reset, FD signal, forced gain 0/1/8) through the model; [(row, OUT, flag)] a strobe."""
    rows_path = os.path.join(run_dir, name + "_rows.txt")
    out_path = os.path.join(run_dir, name + "_out.txt")
    with open(rows_path, "w") as handle:
        handle.write("# FD_RESET FD_SIGNAL GAIN (0 automatic)\n")
        for fd_reset, fd_signal, gain in rows:
            handle.write(f"{fd_reset:.9f} {fd_signal:.9f} {gain}\n")
    command = ["vvp", "-n", image, "+melcor_rows=" + rows_path, "+melcor_out=" + out_path]
    if params_path:
        command.append("+melcor_params=" + params_path)
    if noise_seed is not None:
        command += ["+melcor_noise", f"+melcor_seed={noise_seed}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run {name} failed: " + (result.stdout + result.stderr).strip()[-300:])
    strobes = read_strobes(out_path)
    if [row for row, _, _ in strobes] != list(range(len(rows))):
        raise BenchError(f"the model run {name} gave {len(strobes)} strobes for {len(rows)} rows")
    return strobes


def read_strobes(path):
    strobes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            try:
                row, out, flag = int(fields[0]), float(fields[1]), int(fields[2])
            except (ValueError, IndexError):
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if flag not in (0, 1) or not math.isfinite(out):
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
            strobes.append((row, out, flag))
    return strobes


# ---- figures of the model runs ----
def ramp_steps():
    """Column steps of the model's input ramp: 0 to 0.8 V, 1 mV apart within the threshold band."""
    steps = [0.01 * k for k in range(5)]
    steps += [0.045 + 0.001 * k for k in range(51)]
    steps += [0.1 + 0.025 * k for k in range(29)]
    return [round(step, 6) for step in steps]


def full_scale(steps, strobes, params):
    """Largest step <= the full scale up to which no gain-1 output of the model is clipped."""
    top = 0.0
    for step, (_, out, flag) in sorted(zip(steps, strobes)):
        if step > FULL_SCALE + 1e-9:
            break
        if flag == 0 and not params["out_min"] < out < params["out_max"]:
            break
        top = step
    return top


def noise_rms(strobes, gain8):
    """Pixel-referred rms of the gain-8 strobes: their standard deviation over the gain."""
    outs = [out for _, out, flag in strobes if flag == 1]
    if len(outs) != len(strobes) or len(outs) < 10:
        raise BenchError("the noise run's rows are not all at gain 8")
    mean = sum(outs) / len(outs)
    return math.sqrt(sum((out - mean) ** 2 for out in outs) / (len(outs) - 1)) / gain8


def dynamic_range_db(scale, noise):
    if scale <= 0 or noise <= 0:
        raise BenchError("the dynamic range needs a full scale and a noise above zero")
    return 20 * math.log10(scale / noise)


def truth_plan(rows):
    """The model's rows for the transistors' rows: (FD reset, FD at the strobe, forced gain); a row
    whose dark-subtracted column step lies within +-25 mV of the threshold takes the transistors'
    gain, the others decide themselves. Also the set of band rows and the dark row's step."""
    dark = [row for row in rows if row["level"] == 0 and not row["forced"]]
    if not dark:
        raise BenchError("the transistor ramp holds no dark row")
    plan, band = [], set()
    for row in rows:
        inside = abs(row["step"] - dark[0]["step"] - THRESHOLD) <= BAND
        if inside:
            band.add(row["index"])
        plan.append((row["fd_reset"], row["fd_strobe"], row["gain"] if inside else 0))
    return plan, band, dark[0]["step"]


def agreement(transistor_rows, model_strobes, band_rows):
    """Largest |OUT_model - OUT_transistors| and its row, and the flags that differ outside the band.
    transistor_rows: [(index, OUT, gain)]; model_strobes: [(index, OUT, flag)]."""
    if len(transistor_rows) != len(model_strobes) or not transistor_rows:
        raise BenchError("the model and the transistors give different row counts")
    worst, worst_row, disagree = -1.0, None, 0
    for (index, out, gain), (model_index, model_out, flag) in zip(transistor_rows, model_strobes):
        if index != model_index:
            raise BenchError(f"row {index} of the transistors meets row {model_index} of the model")
        difference = abs(model_out - out)
        if difference > worst:
            worst, worst_row = difference, index
        if index not in band_rows and (8 if flag else 1) != gain:
            disagree += 1
    return worst, worst_row, disagree


# ---- the bench ----
def run(netlist, header, run_dir, corner, temp, vddd):
    with open(netlist) as handle:
        kind, devices, capacitors = core_kind(handle.read())
    print(f"model: corner {corner}; core {kind} ({devices} devices, {capacitors} wiring capacitors) from "
          f"{os.path.basename(netlist)}")
    image = compile_model(run_dir)
    link_cosim(run_dir)

    # follower
    deck = assemble(os.path.join(ROOT, "benches/model_follower.sp"), header, netlist, run_dir, "follower.sp")
    ngspice(run_dir, os.path.basename(deck), ["follower.txt"])
    table = follower_table(read_table(os.path.join(run_dir, "follower.txt"), ("v(fd)", "v(col)"), "v-sweep"))

    # core
    deck = assemble(os.path.join(ROOT, "benches/model_core.sp"), header, netlist, run_dir, "core.sp")
    ngspice(run_dir, os.path.basename(deck), ["core.txt"])
    core = core_figures(read_table(os.path.join(run_dir, "core.txt"), ("v(col)", "v(out)", "v(cmp)")), vddd)

    # column dark rows
    deck = assemble(os.path.join(ROOT, "benches/model_dark.sp"), header, netlist, run_dir, "dark.sp")
    ngspice(run_dir, os.path.basename(deck), ["dark.txt"])
    params = {"vref": VREF, "k_inject": K_INJECT, "noise": 0.0,
              **{name: core[name] for name in ("gain1", "gain8", "square1", "square8", "out_min", "out_max",
                                                  "trip")}}
    dark = dark_offsets(read_table(os.path.join(run_dir, "dark.txt"), rowlib.NEEDED), table, params, vddd)
    params.update(offset1=dark["offset1"], offset8=dark["offset8"])

    # noise estimate of the noise row
    deck = assemble(os.path.join(ROOT, "benches/noise.sp"), header, netlist, run_dir, "noise.sp")
    ngspice(run_dir, os.path.basename(deck), ["noise_reset.raw", "noise_gain8.raw", "high_gain.txt"])
    estimate = noise_estimate(run_dir, temp)
    params["noise"] = estimate

    trip_pixel = (params["trip"] - VREF - params["offset1"]) / params["gain1"]
    write_params(os.path.join(run_dir, "melcor_params.txt"), params, table, [
        f"melcor_column parameters, corner {corner}, core {kind} ({os.path.basename(netlist)})",
        "follower table: model_follower.sp (DC sweep of FD); gain1, gain8, square1, square8, out_min,",
        "out_max, trip: model_core.sp (core closed loop, clip steps, trip ramp); offset1, offset8:",
        "model_dark.sp (the column's dark rows at forced gain 1 and 8); noise: noise.sp with melcor.noise",
        f"(hg_uV); k_inject: design value {K_INJECT} (the inject bench's step over the follower), not measured",
    ])
    params_path = os.path.join(run_dir, "melcor_params.txt")

    slope = (follow(table, dark["fd_reset"]) - follow(table, dark["fd_reset"] - 0.1)) / 0.1
    print(f"model parameters, corner {corner}, core {kind}:")
    print(f"sf_slope = {slope:.5f}")
    print(f"gain1 = {params['gain1']:.5f}")
    print(f"gain8 = {params['gain8']:.5f}")
    print(f"square1 = {params['square1']:.5g}")
    print(f"square8 = {params['square8']:.5g}")
    print(f"offset1_mV = {params['offset1'] * 1e3:.3f}")
    print(f"offset8_mV = {params['offset8'] * 1e3:.3f}")
    print(f"offset1_core_mV = {core['offset1_core'] * 1e3:.3f}")
    print(f"offset8_core_mV = {core['offset8_core'] * 1e3:.3f}")
    print(f"out_min_V = {params['out_min']:.4f}")
    print(f"out_max_V = {params['out_max']:.4f}")
    print(f"trip_V = {params['trip']:.5f}")
    print(f"trip_mV = {trip_pixel * 1e3:.2f}")
    print(f"noise_estimate_uV = {estimate * 1e6:.2f}")

    # dynamic range
    steps = ramp_steps()
    fd_reset = dark["fd_reset"]
    ramp = [(fd_reset, fd_for_step(table, fd_reset, step), 0) for step in steps]
    scale = full_scale(steps, run_model(image, run_dir, "model_ramp", ramp, params_path), params)
    noisy = run_model(image, run_dir, "model_noise", [(fd_reset, fd_reset, 8)] * NOISE_ROWS, params_path,
                      noise_seed=NOISE_SEED)
    noise = noise_rms(noisy, params["gain8"])
    print(f"model figures, corner {corner}, core {kind}:")
    print(f"full_scale_V = {scale:.4f}")
    print(f"hg_noise_uV = {noise * 1e6:.2f}")
    print(f"dr_db = {dynamic_range_db(scale, noise):.3f}")

    if corner == TRUTH_CORNER:
        compare(header, netlist, run_dir, image, params_path, vddd, kind)


def compare(header, netlist, run_dir, image, params_path, vddd, kind):
    """The whole column's input ramp as transistors against the model fed its FD levels."""
    deck = assemble(os.path.join(ROOT, "benches/model_ramp.sp"), header, netlist, run_dir, "ramp.sp")
    ngspice(run_dir, os.path.basename(deck), ["rows.txt"])
    columns = read_table(os.path.join(run_dir, "rows.txt"), rowlib.NEEDED)
    rows = row_levels(columns, vddd)
    warm_up = (at(columns, "v(fd)", rowlib.RESET_SAMPLE), at(columns, "v(fd)", rowlib.STROBE), 0)
    plan, band, dark_step = truth_plan(rows)
    strobes = run_model(image, run_dir, "model_truth", [warm_up] + plan, params_path)[1:]
    worst, worst_row, disagree = agreement([(row["index"], row["out"], row["gain"]) for row in rows],
                                           strobes, band)
    with open(os.path.join(run_dir, "agreement.txt"), "w") as handle:
        handle.write("# row level_V step_V band gain_tr gain_model out_tr_V out_model_V diff_mV\n")
        for row, (_, out, flag) in zip(rows, strobes):
            handle.write(f"{row['index']} {row['level']:.4f} {row['step'] - dark_step:.5f} "
                         f"{int(row['index'] in band)} {row['gain']} {8 if flag else 1} {row['out']:.5f} "
                         f"{out:.5f} {(out - row['out']) * 1e3:.3f}\n")
    print(f"model against transistors, corner {TRUTH_CORNER}, core {kind}, {len(rows)} rows "
          f"({len(band)} in the +-25 mV band take the transistors' gain):")
    print(f"agree_row = {worst_row}")
    print(f"flag_disagree = {disagree}")
    print(f"agree_mV = {worst * 1e3:.3f}")


def link_cosim(run_dir):
    """The sequencer's d_cosim image, linked into the run folder."""
    cosim = os.path.join(ROOT, "build", "cosim", "seq_cosim.vvp")
    if not os.path.exists(cosim):
        raise BenchError(f"{cosim} is missing (make cosim)")
    link = os.path.join(run_dir, "seq_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(cosim, link)


def noise_estimate(run_dir, temp):
    """hg_uV of melcor.noise on the noise deck's spectra, as the noise bench's post runs it, in V."""
    command = [sys.executable, "-m", "melcor.noise", os.path.join(run_dir, "noise_reset.raw"),
               os.path.join(run_dir, "noise_gain8.raw"), "--gain-file", os.path.join(run_dir, "high_gain.txt"),
               "--period", "4.4e-6", "--start", "30", "--temp", str(temp)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(run_dir, "noise_post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    match = re.search(r"^hg_uV = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise BenchError("melcor.noise gave no hg_uV; see noise_post.log")
    return float(match.group(1)) * 1e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("header")
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        run(args.netlist, args.header, args.run_dir, corner, temp, vddd)
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError, BenchError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
