# ==================================================================
# noise.py  sampled CDS noise estimate from .noise spectra
# ==================================================================
"""High-gain noise of the column, estimated from two .noise runs.

ngspice has no periodic noise analysis, so the sampled noise is estimated. Each noise source i gives two
pixel-referred amplitude densities: a_i(f), its part of the strobe sample (OUT in the gain-8 configuration
divided by the measured high gain), and b_i(f), its part of the charge frozen on VG when the CDS reset
opens, over Cin (benches/noise.sp's probe in the reset configuration: (VG - COL) + (VG - OUT)/8 +
7 (VG - F7)/8 + (Cp/Cin) VG, with Cp/Cin measured by the bench at each corner). The two samples lie T
apart, so the source's variance is

    integral over f of  a^2 + b^2 - 2 a b cos(2 pi f T)

from the frame rate up. For an OTA-side source at low frequency a = 2.2 e and b = 1.2 e (the charge
weights |2.2 - 1.2 exp(-j 2 pi f T)|^2, weight 1 at DC: the CDS does not cancel it); for a pixel-side
source a = b (weight 4 sin^2(pi f T), 0 at DC). Above 10/T the cosine averages out and is dropped. The
ADC's own kT/C on its 1 pF, referred by the high gain, is added.

Each source is the column's own (the random part: every column has its own, independent) or a shared
element's (the row part: every column of a row sees it alike). The shared elements are the edge's
blocks on their whole lines and the bench sources that stand for the row's references and supplies,
named as benches/noise.sp names them (ROW_GROUPS). A line source enters both samples through the
column, so it is weighted as any other source from its own a and b. hg_uV is the total.
"""

import argparse
import bisect
import math
import re
import sys

BOLTZMANN = 1.380649e-23
CROSS_LIMIT = 10.0  # cross term kept below CROSS_LIMIT / T


class SpectrumError(ValueError):
    """Noise spectra that cannot give an estimate."""


def weight(a, b, frequency, period):
    """Variance density of a source seen as a(f) at the strobe and b(f) at the reset sample."""
    return a * a + b * b - 2.0 * a * b * math.cos(2.0 * math.pi * frequency * period)


def charge_weight(frequency, period, late=2.2, early=1.2):
    """|late - early exp(-j 2 pi f T)|^2 for an OTA-side source of unit density."""
    return weight(late, early, frequency, period)


def cds_weight(frequency, period):
    """4 sin^2(pi f T) for a source that both samples see alike."""
    return weight(1.0, 1.0, frequency, period)


def _interpolate(frequencies, values, frequency):
    """Log-log interpolation of a positive density; linear where a value is zero."""
    if frequency <= frequencies[0]:
        return values[0]
    if frequency >= frequencies[-1]:
        return values[-1]
    high = bisect.bisect_right(frequencies, frequency)
    low = high - 1
    f0, f1 = frequencies[low], frequencies[high]
    v0, v1 = values[low], values[high]
    if v0 > 0 and v1 > 0:
        share = math.log(frequency / f0) / math.log(f1 / f0)
        return math.exp(math.log(v0) + share * (math.log(v1) - math.log(v0)))
    share = (frequency - f0) / (f1 - f0)
    return v0 + share * (v1 - v0)


def weighted_density(frequencies, a, b, period, start):
    """Grid and variance density of weight(a, b) from start to the last frequency, V^2/Hz."""
    if len(frequencies) < 2 or len(frequencies) != len(a) or len(a) != len(b):
        raise SpectrumError("spectra need two points at least, on one frequency grid")
    if any(f2 <= f1 for f1, f2 in zip(frequencies, frequencies[1:])):
        raise SpectrumError("frequencies must rise")
    for values in (frequencies, a, b):
        if any(not math.isfinite(value) or value < 0 for value in values):
            raise SpectrumError("a density or frequency is negative or not finite")
    if start < frequencies[0] or start >= frequencies[-1]:
        raise SpectrumError(f"the band start {start:g} Hz lies outside the spectra")

    grid = density_grid(frequencies, period, start)
    corner = min(CROSS_LIMIT / period, frequencies[-1])
    density = []
    for frequency in grid:
        a_here = _interpolate(frequencies, a, frequency)
        b_here = _interpolate(frequencies, b, frequency)
        if frequency <= corner:
            density.append(weight(a_here, b_here, frequency, period))
        else:
            density.append(a_here * a_here + b_here * b_here)
    return grid, density


def density_grid(frequencies, period, start):
    """Fine linear grid where the cosine matters, then the given log grid."""
    corner = min(CROSS_LIMIT / period, frequencies[-1])
    step = 1.0 / (40.0 * period)
    grid = []
    frequency = start
    while frequency < corner:
        grid.append(frequency)
        frequency += step
    grid.append(corner)
    return sorted(set(grid) | {f for f in frequencies if f > start})


def running_integral(grid, density):
    """Trapezoid integral of a density from the first grid point to each point, V^2."""
    totals = [0.0]
    for index in range(1, len(grid)):
        step = grid[index] - grid[index - 1]
        totals.append(totals[-1] + 0.5 * (density[index] + density[index - 1]) * step)
    return totals


def sampled_variance(frequencies, a, b, period, start):
    """Integral of weight(a, b) from start to the last frequency, in V^2."""
    grid, density = weighted_density(frequencies, a, b, period, start)
    return running_integral(grid, density)[-1]


def read_raw(path):
    """Frequencies and {name: [values]} of the first plot in an ngspice ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read spectra ({error.strerror})") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SpectrumError(f"{path}: not an ngspice raw file") from None
    if "complex" in header.get("Flags", ""):
        raise SpectrumError(f"{path}: complex data, where noise densities are real")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise SpectrumError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise SpectrumError(f"{path}: no values")
    values = [line for line in lines[index + 1:] if line.strip()]
    if len(values) != count * points:
        raise SpectrumError(f"{path}: {len(values)} values where {count * points} are due")
    if names[0] != "frequency":
        raise SpectrumError(f"{path}: the scale is {names[0]}, not frequency")
    vectors = {name: [] for name in names}
    for number, line in enumerate(values):
        field = line.split()[-1] if line.split() else ""
        try:
            value = float(field)
        except ValueError:
            raise SpectrumError(f"{path}: value {number} '{field}' is not a number") from None
        vectors[names[number % count]].append(value)
    return vectors.pop("frequency"), vectors


def source_totals(vectors):
    """Per-source densities: names with no listed prefix, less the summary spectra."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(other != name and name.startswith(other + "_") for other in names):
            totals[name[len("onoise_"):]] = vectors[name]
    if not totals:
        raise SpectrumError("no per-source spectra (run .noise with a summary count)")
    return totals


def read_sources(reset_path, gain8_path, high_gain):
    """Frequencies and {source: (a, b)}, both pixel-referred, from the two runs."""
    if not (high_gain > 1 and math.isfinite(high_gain)):
        raise SpectrumError(f"high gain {high_gain!r} is not a gain")
    reset_f, reset_vectors = read_raw(reset_path)
    gain8_f, gain8_vectors = read_raw(gain8_path)
    if reset_f != gain8_f:
        raise SpectrumError("the two runs have different frequency grids")
    reset = source_totals(reset_vectors)
    gain8 = source_totals(gain8_vectors)
    if set(reset) != set(gain8):
        raise SpectrumError("the two runs list different sources")
    return reset_f, {name: ([value / high_gain for value in gain8[name]], reset[name]) for name in sorted(reset)}


def adc_ktc(high_gain, temperature_c, adc_farad):
    """The ADC's sampled kT/C, pixel-referred, V^2."""
    return BOLTZMANN * (temperature_c + 273.15) / adc_farad / high_gain ** 2


def estimate(reset_path, gain8_path, high_gain, period, start, temperature_c, adc_farad):
    """Pixel-referred rms noise and its parts, in V."""
    frequencies, sources = read_sources(reset_path, gain8_path, high_gain)
    parts = {}
    for name, (a, b) in sources.items():
        parts[name] = sampled_variance(frequencies, a, b, period, start)
    parts["adc_ktc"] = adc_ktc(high_gain, temperature_c, adc_farad)
    return math.sqrt(sum(parts.values())), parts


def group_densities(reset_path, gain8_path, high_gain, period, start):
    """Grid and {block: weighted variance density, V^2/Hz}, pixel-referred, summed over its sources.

    The running integral of a block's density ends at that block's part of the estimate; the ADC's
    kT/C is white and sampled, so it has no density here.
    """
    frequencies, sources = read_sources(reset_path, gain8_path, high_gain)
    blocks = {}
    for name, (a, b) in sources.items():
        grid, density = weighted_density(frequencies, a, b, period, start)
        block = blocks.setdefault(group(name), [0.0] * len(grid))
        for index, value in enumerate(density):
            block[index] += value
    return density_grid(frequencies, period, start), blocks


def group_parts(parts):
    """{block: variance} of the estimate's parts."""
    blocks = {}
    for name, variance in parts.items():
        key = "adc_ktc" if name == "adc_ktc" else group(name)
        blocks[key] = blocks.get(key, 0.0) + variance
    return blocks


def read_gain(path):
    """The high gain that the deck wrote: one number."""
    try:
        with open(path) as handle:
            text = handle.read().split()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read the high gain ({error.strerror})") from error
    if len(text) != 1:
        raise SpectrumError(f"{path}: expected one number, found {len(text)} fields")
    try:
        return float(text[0])
    except ValueError:
        raise SpectrumError(f"{path}: '{text[0]}' is not a number") from None


# shared elements of benches/noise.sp, by instance path: the edge's blocks on their whole lines (xlines)
# and their lines' metal (xlines.rl*), IREF's shot noise and the supplies' noise
ROW_GROUPS = (
    ("row_bias", r"^\w+\.xlines\.(xbias\.|rlvb)"),
    ("row_vref", r"^\w+\.xlines\.(xvref\.|rlvref$)"),
    ("row_driver", r"^\w+\.xlines\.(xrow\.|rl(rst|tx|rs)$)"),
    ("row_controls", r"^\w+\.xlines\.(xctrl\.|rl(rsth|clkh|injh|injhb)$)"),
    ("row_iref", r"^\w+\.xirefn\."),
    ("row_supplies", r"^\w+\.xvdd[ad]n\."),
)


def row_group(name):
    """The row part's group of a shared element's source, or None for a source of the column's own."""
    for key, pattern in ROW_GROUPS:
        if re.search(pattern, name):
            return key
    if re.search(r"^\w+\.xlines\.", name):
        raise SpectrumError(f"source {name} on the shared lines belongs to no group of the row part")
    return None


def split_parts(parts):
    """(random, row) variances of the estimate's parts: the row part is every shared element's."""
    row = sum(variance for name, variance in parts.items() if name != "adc_ktc" and row_group(name))
    return sum(parts.values()) - row, row


def group(name):
    """Block of a source from its instance path: a shared element's row group, or the column's block."""
    shared = row_group(name)
    if shared:
        return shared
    match = re.search(r"x(pixel|colload|bias|ota|caparray|comparator|inject|ls_up\w*|ls_down)\w*", name)
    if match:
        return match.group(1)
    # the extracted core is flat: its devices are the core's, not split into its leaves
    return "core" if re.search(r"(^|\.)xcore\.", name) else "bench"


def main(argv=None):
    parser = argparse.ArgumentParser(description="High-gain noise estimate from two .noise runs.")
    parser.add_argument("reset", help="ASCII raw file of the reset configuration (reset-sample probe)")
    parser.add_argument("gain8", help="ASCII raw file of the gain-8 configuration (OUT)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--gain", type=float, help="measured high gain, OUT over COL")
    source.add_argument("--gain-file", help="file holding the measured high gain")
    parser.add_argument("--period", type=float, required=True, help="time from reset sample to strobe, s")
    parser.add_argument("--start", type=float, required=True, help="band start (frame rate), Hz")
    parser.add_argument("--temp", type=float, required=True, help="temperature, C")
    parser.add_argument("--adc", type=float, default=1e-12, help="ADC sampling capacitance, F")
    args = parser.parse_args(argv)
    try:
        gain = args.gain if args.gain_file is None else read_gain(args.gain_file)
        total, parts = estimate(args.reset, args.gain8, gain, args.period, args.start, args.temp, args.adc)
    except SpectrumError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    try:
        blocks = group_parts(parts)
        random, row = split_parts(parts)
    except SpectrumError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    for key in sorted(blocks):
        print(f"part_{key}_uV = {math.sqrt(blocks[key]) * 1e6:.2f}")
    print(f"random_uV = {math.sqrt(random) * 1e6:.2f}")
    print(f"row_uV = {math.sqrt(row) * 1e6:.2f}")
    print(f"hg_uV = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
