# ==================================================================
# plot_row.py  datasheet plot of one column row
# ==================================================================
"""COL, OUT and the exponent flag over one row of the column bench's waveforms."""

import argparse
import sys

from melcor.rows import ROW, WaveformError, read_waveforms


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot one row of the column bench.")
    parser.add_argument("waveforms", help="rows.txt written by benches/column.sp")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--row", type=int, default=4, help="row index (4: the 30 mV row, gain 8)")
    parser.add_argument("--title", default="", help="plot title, naming the run")
    args = parser.parse_args(argv)
    try:
        columns = read_waveforms(args.waveforms)
    except WaveformError as error:
        print(f"plot_row: {error}", file=sys.stderr)
        return 2
    start, stop = args.row * ROW, (args.row + 1) * ROW
    chosen = [index for index, time in enumerate(columns["time"]) if start <= time <= stop]
    if len(chosen) < 10:
        print(f"plot_row: row {args.row} is not in the run", file=sys.stderr)
        return 2

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time_us = [(columns["time"][index] - start) * 1e6 for index in chosen]
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 5.2))
    for axis, name, label in ((axes[0], "v(col)", "COL (V)"), (axes[1], "v(out)", "OUT (V)"),
                              (axes[2], "v(exp)", "exponent flag (V)")):
        axis.plot(time_us, [columns[name][index] for index in chosen], linewidth=1.0)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    for clock in (16, 36, 40, 60):
        for axis in axes:
            axis.axvline(clock * 0.1, color="grey", linewidth=0.5, linestyle=":")
    axes[2].set_xlabel("time in row (us); dotted: clocks 16, 36, 40, 60")
    if args.title:
        axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
