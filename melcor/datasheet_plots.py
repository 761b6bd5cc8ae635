# ==================================================================
# datasheet_plots.py  datasheet curves from a signoff run folder
# ==================================================================
"""The datasheet's curves: row timing, transfer, low-gain INL, noise by block, high-gain settling.

Every curve but the row timing comes from the run folders of one signoff run (spec/BENCH/CORNER), and
the settling from the settle deck rerun with its waveforms written; each title names its run.
"""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from melcor import noise, rows

ROOT = pathlib.Path(__file__).parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "sf_cold", "ff_hot")
CLOCKS = 64
CLOCK_US = rows.CLOCK * 1e6

# ---- row timing: drawn lines, top to bottom ----
LINES = (("pix_rst_n", "pix_rst_n"), ("cds_rst_n", "cds_rst_n"), ("pix_sel", "pix_sel"), ("pix_tx", "pix_tx"),
         ("comp_clk", "comp_clk"), ("cmp", "cmp (in)"), ("g1_n", "g1_n"), ("g8", "g8"), ("exp_flag", "exp_flag"),
         ("sample", "sample"), ("inj", "inj"))
MARKS = (8, 16, 17, 22, 36, 38, 39, 40, 60, 62)
TICKS = (0, 8, 16, 22, 36, 40, 60, 64)

# ---- settling: the settle deck's instants ----
FLIP = 6.4e-6 + 40 * rows.CLOCK
SETTLE_AT = FLIP + 2e-6
FLIP_WINDOW = (6.4e-6 + 38.5 * rows.CLOCK, 6.4e-6 + 43 * rows.CLOCK)
SETTLE_NEEDED = ("v(out)", "v(col)", "v(vref)", "i(vvref)")
# the OUT swing at gain 8 follows COL eightfold
HIGH_GAIN = 8


class PlotError(ValueError):
    """Run files that cannot give a curve."""


# ---- row timing ----
def run_sequencer():
    """Printed lines of tb/seq_row.sv around rtl/seq.sv in Icarus."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not (iverilog and vvp):
        raise PlotError("Icarus Verilog is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        image = pathlib.Path(folder) / "seq_row.vvp"
        subprocess.run([iverilog, "-g2012", "-o", str(image), str(ROOT / "rtl/seq.sv"), str(ROOT / "tb/seq_row.sv")],
                       check=True)
        run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise PlotError(f"the sequencer trace failed: {run.stderr.strip()}")
    return run.stdout


def read_trace(text):
    """{mode: {line: [0/1 a clock]}} from the printed trace: a header, then one line a mode and clock."""
    lines = [line.split() for line in text.splitlines() if line.strip() and "$finish called" not in line]
    header = next((index for index, fields in enumerate(lines) if fields[:2] == ["mode", "clock"]), None)
    if header is None:
        raise PlotError("the trace has no header line")
    names = lines[header][2:]
    missing = [name for name, _ in LINES if name not in names]
    if missing:
        raise PlotError(f"the trace lacks {', '.join(missing)}")
    modes = {}
    for fields in lines[header + 1:]:
        if len(fields) != len(names) + 2 or any(bit not in ("0", "1") for bit in fields[2:]):
            raise PlotError(f"garbled trace line '{' '.join(fields)}'")
        mode, clock = fields[0], fields[1]
        lines_of_mode = modes.setdefault(mode, {name: [] for name in names})
        if not clock.isdigit() or int(clock) != len(lines_of_mode[names[0]]):
            raise PlotError(f"{mode}: clock {clock} out of order")
        for name, bit in zip(names, fields[2:]):
            lines_of_mode[name].append(int(bit))
    if not modes:
        raise PlotError("the trace holds no row")
    for mode, lines_of_mode in modes.items():
        if len(lines_of_mode[names[0]]) != CLOCKS:
            raise PlotError(f"{mode}: {len(lines_of_mode[names[0]])} clocks where {CLOCKS} are due")
    return modes


def edges(bits):
    """Clocks at which a line changes, with its new level."""
    return [(clock, bits[clock]) for clock in range(1, len(bits)) if bits[clock] != bits[clock - 1]]


# ---- transfer at both gains ----
def transfer(inl_rows, ramp_rows):
    """OUT - VREF at the strobe against the column step less the dark step of its own gain.

    Gain 1 from the inl bench's forced-gain-1 rows (its lag probes left out), gain 8 from the ramp
    bench's forced-gain-8 rows, and the ramp's automatic rows with the gain that each one chose.
    """
    curve = rows.inl_curve(inl_rows)
    dark1 = curve["dark"]
    gain1 = sorted((row["step"] - dark1["step"], row["out"] - row["vref"]) for row in inl_rows
                   if row["forced"] == 1 and not row["inject"] and row not in curve["probes"])
    darks = {gain: rows._dark(ramp_rows, gain) for gain in (1, 8)}
    forced8 = [row for row in ramp_rows if row["forced"] == 8 and not row["inject"]]
    if any(row["gain"] != 8 for row in forced8):
        raise PlotError("a forced-gain-8 row came out at gain 1")
    gain8 = sorted((row["step"] - darks[8]["step"], row["out"] - row["vref"]) for row in forced8)
    automatic = sorted((row["step"] - darks[row["gain"]]["step"], row["out"] - row["vref"], row["gain"])
                       for row in ramp_rows if not row["forced"] and not row["inject"])
    if len(gain8) < 2 or not automatic:
        raise PlotError("the ramp needs two forced-gain-8 rows and automatic rows")
    return {"gain1": gain1, "gain8": gain8, "automatic": automatic}


# ---- settling and the reference at the flip ----
def settling(columns, flip=FLIP, end=None):
    """OUT after G8 closes and its error against the settled value, % of the high-gain output.

    As in the settle deck, the settled value at time t is OUT at the end less eight times COL's own
    drift from t to the end (the floating diffusion's leakage, which the amplifier follows).
    """
    times = columns["time"]
    end = times[-1] if end is None else end
    if not times[0] < flip < end <= times[-1]:
        raise PlotError(f"the flip at {flip:.4g} s and the end at {end:.4g} s are not inside the run")
    out_end = rows.value_at(columns, "v(out)", end)
    col_end = rows.value_at(columns, "v(col)", end)
    swing = out_end - rows.value_at(columns, "v(vref)", end)
    if swing <= 0:
        raise PlotError("OUT does not lie above VREF at the end")
    after = [index for index, time in enumerate(times) if flip <= time <= end]
    curve = []
    for index in after:
        settled = out_end + HIGH_GAIN * (col_end - columns["v(col)"][index])
        curve.append((times[index] - flip, columns["v(out)"][index],
                      (columns["v(out)"][index] - settled) / swing * 100))
    at = rows.value_at(columns, "v(out)", flip + 2e-6)
    settled = out_end + HIGH_GAIN * (col_end - rows.value_at(columns, "v(col)", flip + 2e-6))
    return {"curve": curve, "swing": swing, "error_2us_pct": abs(at - settled) / swing * 100}


def flip_charge(columns, window=FLIP_WINDOW, strobe=SETTLE_AT - 10e-9):
    """Charge that the column returns to the reference source over the flip window (positive into the
    source, fC), VREF's largest move in it (mV) and VREF at the strobe less VREF before it (uV)."""
    times = columns["time"]
    start, stop = window
    if not times[0] <= start < stop <= strobe <= times[-1]:
        raise PlotError("the flip window and the strobe are not inside the run")
    inside = [index for index, time in enumerate(times) if start < time < stop]
    points = [(start, rows.value_at(columns, "i(vvref)", start))]
    points += [(times[index], columns["i(vvref)"][index]) for index in inside]
    points.append((stop, rows.value_at(columns, "i(vvref)", stop)))
    charge = sum(0.5 * (current + previous) * (time - before)
                 for (before, previous), (time, current) in zip(points, points[1:]))
    before = rows.value_at(columns, "v(vref)", start)
    moves = [columns["v(vref)"][index] - before for index in inside]
    kick = max(moves, key=abs) if moves else 0.0
    residue = rows.value_at(columns, "v(vref)", strobe) - before
    return {"charge_fC": charge * 1e15, "kick_mV": kick * 1e3, "residue_uV": residue * 1e6,
            "vref": [(times[index] - FLIP, columns["v(vref)"][index]) for index in inside]}


# ---- run folders ----
def logic_level(folder):
    """VDDD of a run, from its deck."""
    text = _read(folder / "run.sp")
    match = re.search(r"^\.param vddd=([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{folder}/run.sp sets no vddd")
    return float(match.group(1))


def bench_rows(folder):
    """Rows of a transient bench's run folder, every run of the file."""
    level = logic_level(folder)
    try:
        runs = rows.read_runs(folder / "rows.txt")
        return [row for run, columns in enumerate(runs) for row in rows.read_rows(columns, level, run)]
    except rows.WaveformError as error:
        raise PlotError(str(error)) from None


def noise_settings(folder):
    """Period and band start of the noise post-processing that the run used."""
    text = _read(folder / "post.log.cmd")
    period = re.search(r"--period\s+(\S+)", text)
    start = re.search(r"--start\s+(\S+)", text)
    if not (period and start):
        raise PlotError(f"{folder}/post.log.cmd names no --period and --start")
    return float(period.group(1)), float(start.group(1))


def printed_figures(path):
    """{name: value} of the 'name = number' lines of a log."""
    figures = {}
    for line in _read(path).splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    return figures


def noise_blocks(folder):
    """Grid, {block: density V^2/Hz}, {block: running variance V^2}, and the run's printed figures.

    Each block's running integral must end at the part that the run printed, within 1 %.
    """
    period, start = noise_settings(folder)
    try:
        gain = noise.read_gain(folder / "high_gain.txt")
        grid, densities = noise.group_densities(folder / "noise_reset.raw", folder / "noise_gain8.raw", gain,
                                                period, start)
    except noise.SpectrumError as error:
        raise PlotError(str(error)) from None
    printed = printed_figures(folder / "post.log")
    running = {block: noise.running_integral(grid, density) for block, density in densities.items()}
    for block, totals in running.items():
        part = printed.get(f"part_{block}_uV")
        if part is None:
            raise PlotError(f"{folder}/post.log prints no part for {block}")
        if abs(math.sqrt(totals[-1]) * 1e6 - part) > 0.01 * part + 0.01:
            raise PlotError(f"{block}: {math.sqrt(totals[-1]) * 1e6:.2f} uV from the spectra, {part} printed")
    return grid, densities, running, printed


def _read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


# ---- drawing ----
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "lines.linewidth": 1.0})
    return pyplot


def _save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def draw_timing(trace, path, title):
    pyplot = _pyplot()
    modes = [mode for mode in ("automatic", "tester") if mode in trace]
    figure, axes = pyplot.subplots(1, len(modes), sharey=True, figsize=(8.0, 3.6), squeeze=False)
    for axis, mode in zip(axes[0], modes):
        for level, (name, _) in enumerate(LINES):
            base = (len(LINES) - 1 - level) * 1.5
            bits = trace[mode][name]
            xs, ys = [0], [base + bits[0]]
            for clock, bit in edges(bits):
                xs += [clock, clock]
                ys += [base + bits[clock - 1], base + bit]
            xs.append(CLOCKS)
            ys.append(base + bits[-1])
            axis.plot(xs, ys, color="black", linewidth=0.9)
        for clock in MARKS:
            axis.axvline(clock, color="grey", linewidth=0.4, linestyle=":")
        axis.set_xlim(0, CLOCKS)
        axis.set_xticks(TICKS)
        axis.set_xlabel("clock of the row (100 ns each)")
        axis.set_title({"automatic": "automatic, comparator below threshold: gain 8",
                        "tester": "tester mode: tm, inj_en, force_g8"}[mode])
    axes[0][0].set_yticks([(len(LINES) - 1 - level) * 1.5 + 0.5 for level in range(len(LINES))])
    axes[0][0].set_yticklabels([label for _, label in LINES])
    figure.suptitle(title, fontsize=8)
    _save(figure, path)


def draw_transfer(points, path, title):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(8.0, 3.4))
    for axis, top in zip(axes, (1.0, 0.16)):
        for key, label, style in (("gain1", "gain 1 (inl bench, forced)", "-o"),
                                  ("gain8", "gain 8 (ramp bench, forced)", "-s")):
            chosen = [(x, y) for x, y in points[key] if x <= top]
            axis.plot([x * 1e3 for x, _ in chosen], [y for _, y in chosen], style, markersize=2.5, label=label)
        for gain, marker in ((1, "x"), (8, "+")):
            chosen = [(x, y) for x, y, chosen_gain in points["automatic"] if chosen_gain == gain and x <= top]
            axis.plot([x * 1e3 for x, _ in chosen], [y for _, y in chosen], marker, color="black", markersize=5,
                      label=f"automatic, chose gain {gain}")
        axis.axvline(rows.THRESHOLD * 1e3, color="grey", linewidth=0.5, linestyle=":")
        axis.set_xlim(0, top * 1e3)
        axis.set_xlabel("pixel level: column step less the dark step (mV)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("OUT - VREF at the strobe (V)")
    axes[1].set_title("lower range; dotted: the 70 mV threshold")
    axes[0].legend(loc="lower right", fontsize=6)
    figure.suptitle(title, fontsize=8)
    _save(figure, path)


def draw_inl(curves, path, title):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6.0, 3.2))
    for corner, residuals in curves.items():
        worst = max(abs(value) for _, value in residuals)
        axis.plot([x * 1e3 for x, _ in residuals], [value for _, value in residuals], "-o", markersize=2.5,
                  label=f"{corner} (worst {worst:.3f})")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("column step less the dark step (mV)")
    axis.set_ylabel("residual of the endpoint fit (% FS)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.suptitle(title, fontsize=8)
    _save(figure, path)


def draw_noise(grid, densities, running, printed, path, title):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(7.6, 3.0))
    order = sorted(densities, key=lambda block: -running[block][-1])
    floor = 1e-10
    for block in order:
        part = math.sqrt(running[block][-1]) * 1e6
        axes[0].loglog(grid, [max(math.sqrt(value), floor) * 1e9 for value in densities[block]],
                       linewidth=0.6, label=f"{block} {part:.1f} uV")
        axes[1].semilogx(grid, [math.sqrt(value) * 1e6 for value in running[block]], label=block)
    axes[0].set_ylim(3, None)
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("weighted density, pixel-referred (nV/rtHz)")
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].set_ylabel("integral from the frame rate (uV rms)")
    axes[1].set_title(f"estimate {printed['hg_uV']:.1f} uV rms, with the ADC's kT/C "
                      f"{printed['part_adc_ktc_uV']:.1f} uV")
    for axis in axes:
        axis.grid(True, linewidth=0.3, which="both")
    figure.suptitle(title, fontsize=8)
    _save(figure, path)


def draw_settling(result, charge, path, title):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 3, figsize=(8.4, 3.1))
    curve = result["curve"]
    axes[0].plot([time * 1e6 for time, _, _ in curve if time <= 1e-6],
                 [out for time, out, _ in curve if time <= 1e-6])
    axes[0].set_xlabel("time after G8 closes (us)")
    axes[0].set_ylabel("OUT (V)")
    axes[1].semilogy([time * 1e6 for time, _, _ in curve], [max(abs(error), 1e-6) for _, _, error in curve])
    axes[1].axhline(0.1, color="red", linewidth=0.6, linestyle="--")
    axes[1].axvline(2.0, color="grey", linewidth=0.6, linestyle=":")
    axes[1].set_xlabel("time after G8 closes (us)")
    axes[1].set_ylabel("|error| (% of the high-gain output)")
    axes[1].set_title(f"{result['error_2us_pct']:.4f} % at 2 us; dashed: the 0.1 % limit")
    axes[2].plot([time * 1e6 for time, _ in charge["vref"]], [(value - 1.2) * 1e3 for _, value in charge["vref"]])
    axes[2].set_xlabel("time after G8 closes (us)")
    axes[2].set_ylabel("VREF - 1.2 V (mV)")
    axes[2].set_title(f"{charge['charge_fC']:.1f} fC into the reference")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=8)
    _save(figure, path)


# ---- routed sequencer ----
def read_picture(path):
    """The flow's PNG of the routed block, as an image array."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import image

    try:
        picture = image.imread(path)
    except (OSError, ValueError, SyntaxError) as error:
        raise PlotError(f"{path}: no picture of the routed sequencer ({error})") from None
    if picture.ndim != 3 or min(picture.shape[:2]) < 100:
        raise PlotError(f"{path}: {picture.shape} is not a picture of the routed block")
    return picture


def draw_routed(picture, path):
    """The flow's own picture, at half its size for the datasheet."""
    from matplotlib import pyplot

    height, width = picture.shape[:2]
    figure = pyplot.figure(figsize=(width / 200, height / 200), dpi=100)
    axis = figure.add_axes([0, 0, 1, 1])
    axis.imshow(picture, interpolation="antialiased")
    axis.set_axis_off()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ---- command ----
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a signoff run folder.")
    parser.add_argument("run", help="spec folder of a signoff run (spec/BENCH/CORNER below it)")
    parser.add_argument("output", help="folder of the PNG files")
    parser.add_argument("--name", required=True, help="the run, in words, for the titles")
    parser.add_argument("--settle", required=True, help="waveforms of the settle deck rerun at tt (wrdata)")
    parser.add_argument("--settle-name", required=True, help="the settle rerun, in words")
    parser.add_argument("--routed", required=True, help="the flow bench's picture of the routed sequencer")
    args = parser.parse_args(argv)
    run, output = pathlib.Path(args.run), pathlib.Path(args.output)

    # every curve is read before any is drawn, so a bad run leaves the plots as they were
    try:
        trace = read_trace(run_sequencer())
        points = transfer(bench_rows(run / "inl/tt"), bench_rows(run / "ramp/tt"))
        curves = {}
        # the datasheet shows every corner: a run without one of them draws nothing
        for corner in CORNERS:
            curves[corner] = rows.inl_curve(bench_rows(run / "inl" / corner))["residuals"]
        grid, densities, running, printed = noise_blocks(run / "noise/tt")
        settle_runs = rows.read_runs(args.settle, SETTLE_NEEDED)
        if len(settle_runs) != 1:
            raise PlotError(f"{args.settle}: {len(settle_runs)} runs where one is due")
        settled, charge = settling(settle_runs[0]), flip_charge(settle_runs[0])
        routed = read_picture(args.routed)
    except (PlotError, rows.WaveformError, subprocess.CalledProcessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 2

    draw_timing(trace, output / "row_timing.png", "rtl/seq.sv in Icarus (tb/seq_row.sv): one row each")
    draw_transfer(points, output / "transfer.png",
                  f"transfer at tt, whole column with the extracted core\n{args.name}")
    draw_inl(curves, output / "inl.png", f"low-gain INL, whole column with the extracted core\n{args.name}")
    draw_noise(grid, densities, running, printed, output / "noise.png",
               f"high-gain noise at tt by block, an estimate from .noise per phase\n{args.name}")
    draw_settling(settled, charge, output / "settling.png",
                  f"forced gain 8 at the top of its range, tt, extracted core\n{args.settle_name}")
    draw_routed(routed, output / "seq_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
