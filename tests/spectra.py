# ==================================================================
# spectra.py  ngspice ASCII noise spectra for the tests
# ==================================================================
"""Flat noise densities written as ngspice's `write` gives them, so no spectrum is committed."""

GRID = [10 ** (index / 10) for index in range(71)]


def raw_text(columns, grid=GRID):
    """An ngspice ASCII raw file of flat densities on the grid, as `write` gives it."""
    lines = ["Title: test spectra", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(columns) + 1}", f"No. Points: {len(grid)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(columns, start=1)]
    lines.append("Values:")
    for point, frequency in enumerate(grid):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for _, value in columns]
        lines.append("")
    return "\n".join(lines) + "\n"
