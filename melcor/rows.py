# ==================================================================
# rows.py  figures from the column's row waveforms
# ==================================================================
"""Row samples and figures of the transient benches.

A bench deck writes its waveforms with wrdata (one time column, a header line); a deck with a second
transient appends a second header and run. Every row is read at
the instants of the row timing: the reset sample just before clock 16, the signal just before the
comparator clock (36), the gain-1 output just before G1 opens (39) and the ADC strobe (60). The row's
mode (forced gain, injection, pixel level) is read off the bench's own control waveforms, so the deck
and this reader share no row plan. Row 0 is the warm-up row and is never judged.
"""

import argparse
import bisect
import math
import os
import sys

from melcor.gain_ratio import RecordError, gain_ratio

CLOCK = 100e-9
ROW = 64 * CLOCK
FULL_SCALE = 0.8
THRESHOLD = 0.070
BAND = 0.025
LINEAR_LOW = -0.1
LINEAR_HIGH = 0.9
# largest trip error of the decide bench, mean +- 3 sigma: 30 seeds at ff_hot, the worst nominal
# corner (make decide-seeds, 2026-12-23: -16.91 mV)
TRIP_WORST = 0.0169
GAIN8_TOP = THRESHOLD + BAND + TRIP_WORST
GAIN8_RANGE = FULL_SCALE / 8
GAIN8_FIT_TOP = GAIN8_RANGE / 2
CLIP_SHARE = 0.01
# a level reached within a nanovolt counts as reached (sums of written samples)
REACHED = 1e-9

RESET_SAMPLE = 16 * CLOCK - 10e-9
SIGNAL_SAMPLE = 36 * CLOCK - 10e-9
GAIN1_SAMPLE = 39 * CLOCK - 10e-9
STROBE = 60 * CLOCK
MODE_SAMPLE = 38 * CLOCK - 20e-9

# every bench writes these; FD and the injection level only the whole column's benches, and only the
# nonlinearity and the injection read them
NEEDED = ("v(col)", "v(out)", "v(exp)", "v(vref)", "v(qset)", "v(tm)", "v(fg1)", "v(fg8)", "v(injen)")
COLUMN_ONLY = {"inl": ("v(fd)",), "inject": ("v(vinj)",)}


class WaveformError(ValueError):
    """Waveforms that cannot give a figure."""


def read_runs(path, needed=NEEDED, scale="time"):
    """[{name: [values]}] a run, from a wrdata file written with wr_singlescale and wr_vecnames; scale
    names its first column (v-sweep for a DC sweep)."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveforms ({error.strerror})") from error
    starts = [index for index, (_, fields) in enumerate(lines) if fields[0].lower() == scale]
    if not starts or starts[0] != 0:
        raise WaveformError(f"{path}: the first column is not {scale}")
    ends = starts[1:] + [len(lines)]
    return [_read_run(path, lines[start:end], needed, scale) for start, end in zip(starts, ends)]


def _read_run(path, lines, needed, scale):
    if len(lines) < 3:
        raise WaveformError(f"{path}: no waveforms")
    header = [name.lower() for name in lines[0][1]]
    missing = [name for name in needed if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(header)} are due")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    times = columns[scale]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: {scale} goes backwards")
    return columns


def read_waveforms(path):
    """{name: [values]} of a file that holds one run."""
    runs = read_runs(path)
    if len(runs) != 1:
        raise WaveformError(f"{path}: {len(runs)} runs where one is due")
    return runs[0]


def value_at(columns, name, time):
    """Linear interpolation of one waveform."""
    times = columns["time"]
    values = columns[name]
    if time < times[0] or time > times[-1]:
        raise WaveformError(f"{name} at {time:.4g} s lies outside the run (ends {times[-1]:.4g} s)")
    high = min(bisect.bisect_right(times, time), len(times) - 1)
    low = max(high - 1, 0)
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def read_rows(columns, logic_high, run=0, first=1):
    """One dict a complete row from row first on (1: after the warm-up row)."""
    count = int(math.floor((columns["time"][-1] - STROBE) / ROW + 1e-9)) + 1
    rows = []
    for index in range(first, count):
        start = index * ROW

        def at(name, offset):
            return value_at(columns, name, start + offset)

        forced_g1 = at("v(tm)", MODE_SAMPLE) > logic_high / 2 and at("v(fg1)", MODE_SAMPLE) > logic_high / 2
        forced_g8 = at("v(tm)", MODE_SAMPLE) > logic_high / 2 and at("v(fg8)", MODE_SAMPLE) > logic_high / 2
        injecting = at("v(tm)", MODE_SAMPLE) > logic_high / 2 and at("v(injen)", MODE_SAMPLE) > logic_high / 2
        row = {
            "run": run,
            "index": index,
            "forced": 1 if forced_g1 else 8 if forced_g8 else 0,
            "inject": injecting,
            "level": at("v(qset)", MODE_SAMPLE),
            "previous_level": at("v(qset)", MODE_SAMPLE - ROW) if index else 0.0,
            "step": at("v(col)", RESET_SAMPLE) - at("v(col)", SIGNAL_SAMPLE),
            "step_strobe": at("v(col)", RESET_SAMPLE) - at("v(col)", STROBE),
            "out_signal": at("v(out)", SIGNAL_SAMPLE) - at("v(vref)", SIGNAL_SAMPLE),
            "out_gain1": at("v(out)", GAIN1_SAMPLE),
            "out": at("v(out)", STROBE),
            "vref": at("v(vref)", STROBE),
            "gain": 8 if at("v(exp)", STROBE) > logic_high / 2 else 1,
        }
        if "v(vinj)" in columns:
            row["vinj"] = at("v(vinj)", MODE_SAMPLE)
        if "v(fd)" in columns:
            row["fd_step"] = at("v(fd)", RESET_SAMPLE) - at("v(fd)", SIGNAL_SAMPLE)
        rows.append(row)
    if not rows:
        raise WaveformError("the run holds no complete row after the warm-up row")
    return rows


def _dark(rows, gain):
    dark = [row for row in rows if row["forced"] == gain and row["level"] == 0 and not row["inject"]]
    if not dark:
        raise WaveformError(f"no dark row at forced gain {gain}")
    return dark[0]


def reconstruct(rows):
    """Automatic rows with the column step read as the ADC reads it, against the true step."""
    darks = {gain: _dark(rows, gain) for gain in (1, 8)}
    results = []
    for row in rows:
        if row["forced"] or row["inject"]:
            continue
        dark = darks[row["gain"]]
        step = row["step"] - dark["step"]
        read = (row["out"] - dark["out"]) / row["gain"]
        results.append({**row, "true_step": step, "read": read,
                        "error_pct_fs": abs(read - step) / FULL_SCALE * 100})
    if not results:
        raise WaveformError("no automatic rows")
    return results


def wrong_gain(result):
    """The gain is wrong when the true step lies outside the threshold band on the other side."""
    if abs(result["true_step"] - THRESHOLD) <= BAND:
        return False
    wanted = 8 if result["true_step"] < THRESHOLD else 1
    return result["gain"] != wanted


def range_step(rows):
    """Pixel-referred step between the ranges, from the two dark rows' strobe samples against VREF."""
    dark1, dark8 = _dark(rows, 1), _dark(rows, 8)
    return ((dark8["out"] - dark8["vref"]) / 8 - (dark1["out"] - dark1["vref"])) * 1000


def _span(points, top, key, what):
    """Points in order of key up to and including the first at or past top."""
    ordered = sorted(points, key=key)
    for count, point in enumerate(ordered, start=1):
        if key(point) >= top - REACHED:
            return ordered[:count]
    reached = key(ordered[-1]) if ordered else 0.0
    raise WaveformError(f"{what} reach {reached * 1000:.1f} mV of the {top * 1000:.1f} mV they must span")


def _swing(results):
    """Largest dark-subtracted step of the automatic rows; they must reach the full scale."""
    swing = max(result["true_step"] for result in results)
    _span(results, FULL_SCALE, lambda result: result["true_step"], "the automatic rows")
    return swing


def column_figures(rows):
    results = reconstruct(rows)
    swing = _swing(results)
    worst = 0.0
    for result in _span(results, FULL_SCALE, lambda result: result["true_step"], "the automatic rows"):
        error = 100.0 if wrong_gain(result) else result["error_pct_fs"]
        worst = max(worst, error)
    return {"err_pct_fs": worst, "range_step_mV": range_step(rows), "swing_V": swing}


def gain8_points(rows):
    """Gain-8 points of one run, pixel-referred, against the gain-8 line fitted over the lower ones.

    The forced points are judged up to the first at or past the top of the gain-8 range in use (the
    threshold, the decision band and the worst trip error); every automatic gain-8 point is judged.
    Each point gets its deviation from the line, referred to the pixel (over the line's slope).
    """
    dark = _dark(rows, 8)
    points = [row for row in rows if not row["inject"] and (row["forced"] == 8 or
                                                            (not row["forced"] and row["gain"] == 8))]
    if any(row["gain"] != 8 for row in points):
        raise WaveformError("a forced-gain-8 row came out at gain 1")
    points = [{**row, "true_step": row["step"] - dark["step"]} for row in points]
    lower = [(point["true_step"], point["out"]) for point in points if point["true_step"] <= GAIN8_FIT_TOP]
    if len(lower) < 2:
        raise WaveformError("the gain-8 line needs two points in the lower half of its range")
    slope, offset = _fit(lower)
    if slope <= 0:
        raise WaveformError("the gain-8 line does not rise")
    forced = _span([point for point in points if point["forced"] == 8], GAIN8_TOP,
                   lambda point: point["true_step"], "the forced-gain-8 rows")
    judged = forced + [point for point in points if not point["forced"]]
    return [{**point, "deviation": (point["out"] - offset - slope * point["true_step"]) / slope}
            for point in judged]


def ramp_figures(rows):
    """Clipped points at either gain and wrong decisions, over every run of the bench.

    A gain-1 point is clipped when its strobe sample leaves the linear range or its reading is more
    than 1 % of full scale off; a gain-8 point when it lies more than 1 % of the gain-8 range off the
    gain-8 line. Gain-1 points are judged up to the first at or past the full scale.
    """
    clipped = wrong = points = 0
    swing = None
    top = None
    deviation = 0.0
    for run in sorted({row["run"] for row in rows}):
        part = [row for row in rows if row["run"] == run]
        if any(not row["forced"] and not row["inject"] for row in part):
            results = reconstruct(part)
            run_swing = _swing(results)
            swing = run_swing if swing is None else min(swing, run_swing)
            gain1 = _span([result for result in results if result["gain"] == 1], FULL_SCALE,
                          lambda result: result["true_step"], "the gain-1 rows")
            for result in gain1:
                out = result["out"] - result["vref"]
                if not LINEAR_LOW <= out <= LINEAR_HIGH or result["error_pct_fs"] > CLIP_SHARE * 100:
                    clipped += 1
            points += len(gain1)
            wrong += sum(1 for result in results if wrong_gain(result))
        judged = gain8_points(part)
        points += len(judged)
        for point in judged:
            deviation = max(deviation, abs(point["deviation"]))
            if abs(point["deviation"]) > CLIP_SHARE * GAIN8_RANGE:
                clipped += 1
        run_top = max(point["true_step"] for point in judged if point["forced"])
        top = run_top if top is None else min(top, run_top)
    if swing is None:
        raise WaveformError("no automatic rows")
    return {"clipped": clipped, "wrong_decisions": wrong, "points": points, "swing_V": swing,
            "g8_top_mV": top * 1000, "g8_dev_mV": deviation * 1000}


def _fit(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise WaveformError("the rows do not differ in level")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def ratio_figures(rows):
    forced = [row for row in rows if row["forced"] == 8 and not row["inject"]]
    if len(forced) < 2:
        raise WaveformError("the ratio needs two rows at forced gain 8")
    if any(row["gain"] != 8 for row in forced):
        raise WaveformError("a forced-gain-8 row came out at gain 1")
    gain1, offset1 = _fit([(row["step"], row["out_gain1"]) for row in forced])
    gain8, offset8 = _fit([(row["step"], row["out"]) for row in forced])
    vref = forced[-1]["vref"]
    step = ((offset8 - vref) / gain8 - (offset1 - vref) / gain1) * 1000
    # the gain-8 slope over COL's step at the strobe: COL that still moves after the comparator's
    # sample (clock 36) reaches the strobe, not the step
    late8, _ = _fit([(row["step_strobe"], row["out"]) for row in forced])
    # gain-1 output against VTH (VREF + 70 mV) at the comparator's clock
    gap = min(abs(row["out_signal"] - THRESHOLD) for row in forced) * 1000
    return {"gain1": gain1, "gain8": gain8, "gain_ratio": gain8 / gain1, "range_step_mV": step,
            "gain_ratio_strobe": late8 / gain1, "vth_gap_mV": gap}


def inl_curve(rows):
    """Endpoint fit from FD to the gain-1 strobe sample over exactly 0..0.8 V of column step.

    The rows may run past the full scale: the upper endpoint is interpolated at 0.8 V of column step
    (less the dark row's) and the rows beyond it are not judged. A dark row that follows a lit row is a
    lag probe, kept out of the fit. Returns the fit's slope, the dark row, the lag probes and one
    (column step less the dark step, residual in % FS) a judged row.
    """
    forced = [row for row in rows if row["forced"] == 1 and not row["inject"]]
    if any("fd_step" not in row for row in forced):
        raise WaveformError("the nonlinearity needs FD's waveform")
    if any(row["gain"] != 1 for row in forced):
        raise WaveformError("a forced-gain-1 row came out at gain 8")
    probes = [row for row in forced if row["level"] == 0 and row["previous_level"] > 0]
    curve = [row for row in forced if row not in probes]
    darks = [row for row in curve if row["level"] == 0]
    if not darks:
        raise WaveformError("no dark row at forced gain 1")
    if len(curve) < 3:
        raise WaveformError("the nonlinearity needs three forced-gain-1 rows at least")
    dark = darks[0]

    def swing(row):
        return row["step"] - dark["step"]

    inside = _span(curve, FULL_SCALE, swing, "the forced-gain-1 rows")
    upper, below = inside[-1], inside[:-1]
    if len(below) < 2:
        raise WaveformError("the nonlinearity needs two rows below the full scale")
    last = below[-1]
    share = (FULL_SCALE - swing(last)) / (swing(upper) - swing(last))
    fd_end = last["fd_step"] + share * (upper["fd_step"] - last["fd_step"])
    out_end = last["out"] + share * (upper["out"] - last["out"])
    slope = (out_end - dark["out"]) / (fd_end - dark["fd_step"])
    residuals = []
    for row in below:
        residual = row["out"] - dark["out"] - slope * (row["fd_step"] - dark["fd_step"])
        residuals.append((swing(row), residual / FULL_SCALE * 100))
    return {"slope": slope, "dark": dark, "probes": probes, "residuals": residuals,
            "swing": max(swing(row) for row in curve)}


def inl_figures(rows):
    """Worst endpoint residual over the full scale, the fit's slope and the lag (inl_curve)."""
    curve = inl_curve(rows)
    figures = {"inl_pct_fs": max(abs(residual) for _, residual in curve["residuals"]), "fd_gain": curve["slope"],
               "swing_V": curve["swing"]}
    if curve["probes"]:
        lag = max((row["step"] - curve["dark"]["step"] for row in curve["probes"]), key=abs)
        figures["lag_mV"] = lag * 1000
    return figures


def inject_figures(rows, records_path=None):
    injected = [row for row in rows if row["inject"] and row["forced"] in (1, 8)]
    if any("vinj" not in row for row in injected):
        raise WaveformError("the injection procedure needs the injection level's waveform")
    if any(row["gain"] != row["forced"] for row in injected):
        raise WaveformError("an injected row came out at the other gain")
    records = [(row["vinj"], row["forced"], row["out"]) for row in injected]
    if records_path:
        with open(records_path, "w") as handle:
            handle.write("level,gain,sample\n")
            for level, gain, sample in records:
                handle.write(f"{level:.9g},{gain},{sample:.9g}\n")
    try:
        procedure = gain_ratio(records, source=records_path or "injection records")
        direct = gain_ratio([(row["step"], row["forced"], row["out"]) for row in injected], source="column steps")
    except RecordError as error:
        raise WaveformError(str(error)) from None
    return {"ratio_proc": procedure, "ratio_direct": direct,
            "ratio_err_pct": abs(procedure / direct - 1) * 100}


MULTI_RUN = {"ramp"}
FIGURES = {"column": column_figures, "ramp": ramp_figures, "ratio": ratio_figures, "inl": inl_figures,
           "inject": inject_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a transient bench from its row waveforms.")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("waveforms", help="wrdata file with time and the bench's vectors")
    parser.add_argument("--logic", type=float, default=os.environ.get("SIGNOFF_VDDD"),
                        help="logic supply, V (default: $SIGNOFF_VDDD)")
    parser.add_argument("--records", help="inject: write the procedure's records here")
    parser.add_argument("--first-row", type=int, default=1, choices=(0, 1),
                        help="first row judged: 1 after a warm-up row (default), 0 for a bench without one")
    args = parser.parse_args(argv)
    if args.logic is None:
        print("rows: no logic supply given (--logic or SIGNOFF_VDDD)", file=sys.stderr)
        return 2
    try:
        runs = read_runs(args.waveforms, NEEDED + COLUMN_ONLY.get(args.bench, ()))
        if len(runs) > 1 and args.bench not in MULTI_RUN:
            raise WaveformError(f"{args.waveforms}: {len(runs)} runs where one is due")
        rows = [row for run, columns in enumerate(runs)
                for row in read_rows(columns, args.logic, run, args.first_row)]
        if args.bench == "inject":
            figures = inject_figures(rows, args.records)
        else:
            figures = FIGURES[args.bench](rows)
    except WaveformError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2
    for row in rows:
        print(f"# run {row['run']} row {row['index']}: forced {row['forced']} inject {int(row['inject'])} level "
              f"{row['level']:.4f} step {row['step']:.5f} out {row['out']:.5f} gain {row['gain']} "
              f"col_late_uV {(row['step_strobe'] - row['step']) * 1e6:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
