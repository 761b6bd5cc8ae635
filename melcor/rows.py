# ==================================================================
# rows.py  figures from the column's row waveforms
# ==================================================================
"""Row samples and figures of the transient benches.

A bench deck writes its waveforms with wrdata (one time column, a header line). Every row is read at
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

RESET_SAMPLE = 16 * CLOCK - 10e-9
SIGNAL_SAMPLE = 36 * CLOCK - 10e-9
GAIN1_SAMPLE = 39 * CLOCK - 10e-9
STROBE = 60 * CLOCK
MODE_SAMPLE = 38 * CLOCK - 20e-9

NEEDED = ("v(col)", "v(fd)", "v(out)", "v(exp)", "v(vref)", "v(qset)", "v(tm)", "v(fg1)", "v(fg8)",
          "v(vinj)", "v(injen)")


class WaveformError(ValueError):
    """Waveforms that cannot give a figure."""


def read_waveforms(path):
    """{name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read waveforms ({error.strerror})") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no waveforms")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise WaveformError(f"{path}: the first column is not time")
    missing = [name for name in NEEDED if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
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
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time goes backwards")
    return columns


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


def read_rows(columns, logic_high):
    """One dict a complete row after the warm-up row."""
    count = int(math.floor((columns["time"][-1] - STROBE) / ROW + 1e-9)) + 1
    rows = []
    for index in range(1, count):
        start = index * ROW

        def at(name, offset):
            return value_at(columns, name, start + offset)

        forced_g1 = at("v(tm)", MODE_SAMPLE) > logic_high / 2 and at("v(fg1)", MODE_SAMPLE) > logic_high / 2
        forced_g8 = at("v(tm)", MODE_SAMPLE) > logic_high / 2 and at("v(fg8)", MODE_SAMPLE) > logic_high / 2
        injecting = at("v(tm)", MODE_SAMPLE) > logic_high / 2 and at("v(injen)", MODE_SAMPLE) > logic_high / 2
        rows.append({
            "index": index,
            "forced": 1 if forced_g1 else 8 if forced_g8 else 0,
            "inject": injecting,
            "level": at("v(qset)", MODE_SAMPLE),
            "vinj": at("v(vinj)", MODE_SAMPLE),
            "step": at("v(col)", RESET_SAMPLE) - at("v(col)", SIGNAL_SAMPLE),
            "fd_step": at("v(fd)", RESET_SAMPLE) - at("v(fd)", SIGNAL_SAMPLE),
            "out_gain1": at("v(out)", GAIN1_SAMPLE),
            "out": at("v(out)", STROBE),
            "vref": at("v(vref)", STROBE),
            "gain": 8 if at("v(exp)", STROBE) > logic_high / 2 else 1,
        })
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


def column_figures(rows):
    results = reconstruct(rows)
    worst = 0.0
    for result in results:
        error = 100.0 if wrong_gain(result) else result["error_pct_fs"]
        worst = max(worst, error)
    return {"err_pct_fs": worst, "range_step_mV": range_step(rows)}


def ramp_figures(rows):
    results = reconstruct(rows)
    clipped = 0
    wrong = 0
    for result in results:
        swing = result["out"] - result["vref"]
        if not LINEAR_LOW <= swing <= LINEAR_HIGH or result["error_pct_fs"] > 1.0:
            clipped += 1
        if wrong_gain(result):
            wrong += 1
    return {"clipped": clipped, "wrong_decisions": wrong, "points": len(results)}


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
    return {"gain1": gain1, "gain8": gain8, "gain_ratio": gain8 / gain1, "range_step_mV": step}


def inl_figures(rows):
    forced = sorted((row for row in rows if row["forced"] == 1 and not row["inject"]),
                    key=lambda row: row["fd_step"])
    if len(forced) < 3:
        raise WaveformError("the nonlinearity needs three forced-gain-1 rows at least")
    if any(row["gain"] != 1 for row in forced):
        raise WaveformError("a forced-gain-1 row came out at gain 8")
    first, last = forced[0], forced[-1]
    slope = (last["out"] - first["out"]) / (last["fd_step"] - first["fd_step"])
    worst = max(abs(row["out"] - first["out"] - slope * (row["fd_step"] - first["fd_step"])) for row in forced)
    return {"inl_pct_fs": worst / FULL_SCALE * 100, "fd_gain": slope, "swing_V": last["out"] - first["out"]}


def inject_figures(rows, records_path=None):
    injected = [row for row in rows if row["inject"] and row["forced"] in (1, 8)]
    if any(row["gain"] != row["forced"] for row in injected):
        raise WaveformError("an injected row came out at the other gain")
    records = [(row["vinj"], row["forced"], row["out"]) for row in injected]
    if records_path:
        with open(records_path, "w") as handle:
            handle.write("level,gain,sample\n")
            for level, gain, sample in records:
                handle.write(f"{level:.9g},{gain},{sample:.9g}\n")
    try:
        procedure = gain_ratio(records)
        direct = gain_ratio([(row["step"], row["forced"], row["out"]) for row in injected])
    except RecordError as error:
        raise WaveformError(str(error)) from None
    return {"ratio_proc": procedure, "ratio_direct": direct,
            "ratio_err_pct": abs(procedure / direct - 1) * 100}


FIGURES = {"column": column_figures, "ramp": ramp_figures, "ratio": ratio_figures, "inl": inl_figures,
           "inject": inject_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a transient bench from its row waveforms.")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("waveforms", help="wrdata file with time and the bench's vectors")
    parser.add_argument("--logic", type=float, default=os.environ.get("SIGNOFF_VDDD"),
                        help="logic supply, V (default: $SIGNOFF_VDDD)")
    parser.add_argument("--records", help="inject: write the procedure's records here")
    args = parser.parse_args(argv)
    if args.logic is None:
        print("rows: no logic supply given (--logic or SIGNOFF_VDDD)", file=sys.stderr)
        return 2
    try:
        rows = read_rows(read_waveforms(args.waveforms), args.logic)
        if args.bench == "inject":
            figures = inject_figures(rows, args.records)
        else:
            figures = FIGURES[args.bench](rows)
    except WaveformError as error:
        print(f"rows: {error}", file=sys.stderr)
        return 2
    for row in rows:
        print(f"# row {row['index']}: forced {row['forced']} inject {int(row['inject'])} level "
              f"{row['level']:.4f} step {row['step']:.5f} out {row['out']:.5f} gain {row['gain']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
