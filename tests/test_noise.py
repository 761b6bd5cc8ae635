# ==================================================================
# test_noise.py  CDS noise weighting: known answers, bad spectra
# ==================================================================
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from spectra import raw_text

from melcor.noise import (BOLTZMANN, SpectrumError, cds_weight, charge_weight, estimate, read_raw, row_group,
                          sampled_variance, source_totals, split_parts)

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 4.4e-6


def flat(frequencies, value):
    return [value] * len(frequencies)


def log_grid(start, stop, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_weights_at_dc_and_at_half_the_sample_rate():
    assert charge_weight(0.0, PERIOD) == pytest.approx(1.0)
    assert cds_weight(0.0, PERIOD) == pytest.approx(0.0, abs=1e-12)
    half = 0.5 / PERIOD
    assert charge_weight(half, PERIOD) == pytest.approx(3.4 ** 2)
    assert cds_weight(half, PERIOD) == pytest.approx(4.0)


def test_white_source_at_the_charge_weights():
    # a = 2.2 e, b = 1.2 e over 10 MHz: (2.2^2 + 1.2^2) e^2 B, the cosine averaging out
    frequencies = log_grid(10.0, 1e7)
    density = 10e-9
    variance = sampled_variance(frequencies, flat(frequencies, 2.2 * density), flat(frequencies, 1.2 * density),
                                PERIOD, 10.0)
    assert variance == pytest.approx((2.2 ** 2 + 1.2 ** 2) * density ** 2 * (1e7 - 10.0), rel=0.02)


def test_white_pixel_source_is_doubled_by_the_cds():
    frequencies = log_grid(10.0, 1e7)
    density = 10e-9
    variance = sampled_variance(frequencies, flat(frequencies, density), flat(frequencies, density), PERIOD, 10.0)
    assert variance == pytest.approx(2.0 * density ** 2 * (1e7 - 10.0), rel=0.02)


def test_offset_like_source_has_weight_one_and_pixel_side_cancels():
    # a source confined below 1 kHz (f T < 0.005): weight |2.2 - 1.2|^2 = 1 for the OTA, ~0 for the pixel
    frequencies = log_grid(1.0, 1e9)
    density = [1e-6 if f <= 1e3 else 0.0 for f in frequencies]
    ota = sampled_variance(frequencies, [2.2 * d for d in density], [1.2 * d for d in density], PERIOD, 1.0)
    assert ota == pytest.approx(1e-12 * 1e3, rel=0.05)
    pixel = sampled_variance(frequencies, density, density, PERIOD, 1.0)
    assert pixel < 1e-3 * ota


def test_band_start_and_swapped_samples():
    frequencies = log_grid(1.0, 1e7)
    a = flat(frequencies, 2e-8)
    b = flat(frequencies, 1e-8)
    assert sampled_variance(frequencies, a, b, PERIOD, 1.0) == pytest.approx(
        sampled_variance(frequencies, b, a, PERIOD, 1.0))
    assert sampled_variance(frequencies, a, b, PERIOD, 1e3) < sampled_variance(frequencies, a, b, PERIOD, 1.0)


@pytest.mark.parametrize("a, b, start, message", [
    ([1.0, -1.0], [1.0, 1.0], 1.0, "negative or not finite"),
    ([1.0, float("nan")], [1.0, 1.0], 1.0, "negative or not finite"),
    ([1.0, 1.0], [1.0], 1.0, "two points at least"),
    ([1.0, 1.0], [1.0, 1.0], 1e9, "outside the spectra"),
])
def test_bad_spectra_fail(a, b, start, message):
    with pytest.raises(SpectrumError, match=message):
        sampled_variance([1.0, 10.0], a, b, PERIOD, start)


def test_source_totals_keep_device_sums_only():
    vectors = {
        "onoise_spectrum": [1.0],
        "onoise_r1": [2.0], "onoise_r1_thermal": [1.0], "onoise_r1_1overf": [1.0],
        "onoise_r10": [3.0],
        "onoise_n.xm1.nsg13_hv_nmos": [4.0], "onoise_n.xm1.nsg13_hv_nmos_flicker": [1.0],
    }
    assert source_totals(vectors) == {"r1": [2.0], "r10": [3.0], "n.xm1.nsg13_hv_nmos": [4.0]}


RESET = [("onoise_spectrum", 1.56e-8), ("onoise_r1", 1e-8), ("onoise_r1_thermal", 1e-8),
         ("onoise_n.xota.xm1.nsg13_hv_pmos", 1.2e-8), ("onoise_n.xota.xm1.nsg13_hv_pmos_flicker", 1e-9)]
GAIN8 = [("onoise_spectrum", 1.9e-7), ("onoise_r1", 8e-8), ("onoise_r1_thermal", 8e-8),
         ("onoise_n.xota.xm1.nsg13_hv_pmos", 17.6e-8), ("onoise_n.xota.xm1.nsg13_hv_pmos_flicker", 1e-9)]


@pytest.fixture
def spectra(tmp_path):
    reset = tmp_path / "reset.raw"
    reset.write_text(raw_text(RESET))
    gain8 = tmp_path / "gain8.raw"
    gain8.write_text(raw_text(GAIN8))
    lines = reset.read_text().splitlines()
    garbled = tmp_path / "garbled.raw"
    values = lines.index("Values:")
    garbled.write_text("\n".join(lines[:values + 2] + ["\t1.0e-08x"] + lines[values + 3:]) + "\n")
    short = tmp_path / "short.raw"
    short.write_text("\n".join(lines[:-3]) + "\n")
    complex_data = tmp_path / "complex.raw"
    complex_data.write_text(reset.read_text().replace("Flags: real", "Flags: complex"))
    no_scale = tmp_path / "no_scale.raw"
    no_scale.write_text(reset.read_text().replace("\t0\tfrequency\tfrequency grid=3", "\t0\ttime\ttime"))
    return {"reset": reset, "gain8": gain8, "garbled": garbled, "short": short, "complex": complex_data,
            "no_scale": no_scale, "missing": tmp_path / "missing.raw", "header": gain8}


def test_raw_reader_keeps_names_with_spaces(tmp_path):
    path = tmp_path / "spaces.raw"
    path.write_text(raw_text([("onoise_n.xr.nr1", 2e-9), ("onoise_n.xr.nr1_body 1/f noise", 1e-9)], grid=[1.0, 10.0]))
    frequencies, vectors = read_raw(path)
    assert frequencies == [1.0, 10.0]
    assert vectors["onoise_n.xr.nr1_body 1/f noise"] == [1e-9, 1e-9]
    assert source_totals(vectors) == {"n.xr.nr1": [2e-9, 2e-9]}


def test_estimate_from_files(spectra):
    # two sources on a flat 1 Hz .. 10 MHz grid; gain 8
    total, parts = estimate(spectra["reset"], spectra["gain8"], 8.0, PERIOD, 1.0, 27.0, 1e-12)
    assert set(parts) == {"r1", "n.xota.xm1.nsg13_hv_pmos", "adc_ktc"}
    ktc = 1.380649e-23 * 300.15 / 1e-12 / 64
    assert parts["adc_ktc"] == pytest.approx(ktc)
    # r1: a = 8e-8/8 = 1e-8, b = 1e-8 (pixel side); OTA: a = 17.6e-8/8 = 2.2e-8, b = 1.2e-8
    band = 1e7 - 1.0
    assert parts["r1"] == pytest.approx(2 * 1e-16 * band, rel=0.02)
    assert parts["n.xota.xm1.nsg13_hv_pmos"] == pytest.approx((2.2 ** 2 + 1.2 ** 2) * 1e-16 * band, rel=0.02)
    assert total == pytest.approx(math.sqrt(sum(parts.values())))


@pytest.mark.parametrize("reset, message", [
    ("missing", "cannot read spectra"),
    ("garbled", "not a number"),
    ("short", "values where"),
    ("complex", "complex data"),
    ("no_scale", "not frequency"),
])
def test_bad_files_fail(spectra, reset, message):
    with pytest.raises(SpectrumError, match=message):
        estimate(spectra[reset], spectra["gain8"], 8.0, PERIOD, 1.0, 27.0, 1e-12)


def test_bad_gain_fails(spectra):
    with pytest.raises(SpectrumError, match="is not a gain"):
        estimate(spectra["reset"], spectra["gain8"], float("nan"), PERIOD, 1.0, 27.0, 1e-12)


def test_command_prints_figures(spectra):
    run = subprocess.run([sys.executable, "-m", "melcor.noise", str(spectra["reset"]),
                          str(spectra["gain8"]), "--gain", "8", "--period", str(PERIOD),
                          "--start", "1", "--temp", "27"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.strip().splitlines())
    assert float(figures["hg_uV"]) == pytest.approx(
        1e6 * math.sqrt((2 + 6.28) * 1e-16 * (1e7 - 1) + 1.380649e-23 * 300.15 / 1e-12 / 64), rel=0.02)
    assert "part_ota_uV" in figures
    bad = subprocess.run([sys.executable, "-m", "melcor.noise", str(spectra["garbled"]),
                          str(spectra["gain8"]), "--gain", "8", "--period", str(PERIOD),
                          "--start", "1", "--temp", "27"], cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and "hg_uV" not in bad.stdout


def test_reset_ktc_known_answer():
    # switch noise 4kTR through R and Cf, seen only in the reset sample as charge over Cin
    kelvin = 300.15
    resistance, feedback, cin = 22e3, 1e-12, 1e-12
    frequencies = [10 ** (1 + index / 50) for index in range(0, 451)]
    pole = 1 / (2 * math.pi * resistance * feedback)
    b = [math.sqrt(4 * BOLTZMANN * kelvin * resistance) / math.hypot(1, f / pole) * feedback / cin
         for f in frequencies]
    a = [0.0] * len(frequencies)
    variance = sampled_variance(frequencies, a, b, 4.4e-6, 30.0)
    expected = math.sqrt(BOLTZMANN * kelvin * feedback) / cin
    assert abs(math.sqrt(variance) / expected - 1) < 0.02
    assert abs(expected - 64.4e-6) < 0.5e-6


def test_extracted_core_devices_are_the_cores():
    from melcor.noise import group
    assert group("xcol.xcore.x12.nsg13_hv_pmos") == "core"
    assert group("xcol.xcore.xota.xminn.nsg13_hv_pmos") == "ota"
    assert group("rvref") == "bench"


# ---- the row part: shared elements on their whole lines ----
LINE = "onoise_n.xlines.xbias.xmbnl.nsg13_hv_nmos"
OWN = "onoise_n.xcol.xpixel.xfollow.nsg13_hv_nmos"


def write_pair(tmp_path, reset, gain8):
    paths = []
    for name, columns in (("reset.raw", reset), ("gain8.raw", gain8)):
        path = tmp_path / name
        path.write_text(raw_text(columns))
        paths.append(path)
    return paths


def test_row_part_of_a_white_line_source(tmp_path):
    # VBNL's line noise, 3 nV/rtHz white, reaches both samples through the column load at 1.6 V/V
    # (a pixel-side source: 4 sin^2, twice its variance above 1/T); the column's own follower, 10 nV/rtHz
    # pixel-referred, is the random part. Gain 8: the strobe spectra are 8 times the pixel-referred ones.
    density, transfer, own = 3e-9, 1.6, 10e-9
    reset = [(LINE, density * transfer), (OWN, own)]
    gain8 = [(LINE, 8 * density * transfer), (OWN, 8 * own)]
    reset_path, gain8_path = write_pair(tmp_path, reset, gain8)
    total, parts = estimate(reset_path, gain8_path, 8.0, PERIOD, 1.0, 27.0, 1e-12)
    random, row = split_parts(parts)
    band = 1e7 - 1.0
    assert row == pytest.approx(2 * (density * transfer) ** 2 * band, rel=0.02)
    ktc = BOLTZMANN * 300.15 / 1e-12 / 64
    assert random == pytest.approx(2 * own ** 2 * band + ktc, rel=0.02)
    assert random + row == pytest.approx(total ** 2)


def test_row_part_of_an_ota_side_line_source(tmp_path):
    # VREF's noise enters the strobe 1.24 times and the reset sample 1.12 times: (1.24^2 + 1.12^2) e^2 B,
    # not the pixel side's 2 e^2 B; swapped, the same
    density = 5e-9
    name = "onoise_r.xlines.xvref.xn.rn"
    for late, early in ((1.24, 1.12), (1.12, 1.24)):
        reset_path, gain8_path = write_pair(tmp_path, [(name, early * density)], [(name, 8 * late * density)])
        total, parts = estimate(reset_path, gain8_path, 8.0, PERIOD, 1.0, 27.0, 1e-12)
        random, row = split_parts(parts)
        assert row == pytest.approx((1.24 ** 2 + 1.12 ** 2) * density ** 2 * (1e7 - 1.0), rel=0.02)


@pytest.mark.parametrize("name, key", [
    ("n.xlines.xbias.xmbnl.nsg13_hv_nmos", "row_bias"),
    ("r.xlines.rlvbnl", "row_bias"),
    ("r.xlines.xvref.xn.rn", "row_vref"),
    ("r.xlines.rlvref", "row_vref"),
    ("n.xlines.xrow.xmsp.nsg13_hv_pmos", "row_driver"),
    ("r.xlines.rlrs", "row_driver"),
    ("n.xlines.xctrl.xmcn.nsg13_hv_nmos", "row_controls"),
    ("r.xlines.rlrsth", "row_controls"),
    ("r.xirefn.rn", "row_iref"),
    ("r.xvddan.rn", "row_supplies"),
    ("r.xvdddn.rn", "row_supplies"),
    ("n.xcol.xcolload.xmsink.nsg13_hv_nmos", None),
    ("n.xcol.xcore.x12.nsg13_hv_pmos", None),
    ("r.xcadc.r1", None),
])
def test_row_groups(name, key):
    assert row_group(name) == key


def test_unknown_line_source_fails(tmp_path):
    # a source on the shared lines that belongs to no group must not fall into the random part
    name = "onoise_n.xlines.xspare.xm1.nsg13_hv_nmos"
    reset_path, gain8_path = write_pair(tmp_path, [(name, 1e-9)], [(name, 8e-9)])
    with pytest.raises(SpectrumError, match="no group of the row part"):
        split_parts(estimate(reset_path, gain8_path, 8.0, PERIOD, 1.0, 27.0, 1e-12)[1])
    run = subprocess.run([sys.executable, "-m", "melcor.noise", str(reset_path), str(gain8_path), "--gain", "8",
                          "--period", str(PERIOD), "--start", "1", "--temp", "27"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "row_uV" not in run.stdout


def test_command_prints_the_split(tmp_path):
    reset_path, gain8_path = write_pair(tmp_path, [(LINE, 4.8e-9), (OWN, 1e-8)], [(LINE, 8 * 4.8e-9), (OWN, 8e-8)])
    run = subprocess.run([sys.executable, "-m", "melcor.noise", str(reset_path), str(gain8_path), "--gain", "8",
                          "--period", str(PERIOD), "--start", "1", "--temp", "27"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = {key: float(value) for key, value in (line.split(" = ") for line in run.stdout.strip().splitlines())}
    assert figures["row_uV"] == pytest.approx(1e6 * math.sqrt(2 * 4.8e-9 ** 2 * (1e7 - 1)), rel=0.02)
    assert figures["part_row_bias_uV"] == pytest.approx(figures["row_uV"])
    assert figures["hg_uV"] ** 2 == pytest.approx(figures["row_uV"] ** 2 + figures["random_uV"] ** 2, rel=1e-3)
    # a missing spectrum fails and prints no split
    missing = subprocess.run([sys.executable, "-m", "melcor.noise", str(tmp_path / "none.raw"), str(gain8_path),
                              "--gain", "8", "--period", str(PERIOD), "--start", "1", "--temp", "27"],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0 and "row_uV" not in missing.stdout and "random_uV" not in missing.stdout


# ---- the noise bench's Cp divider, on ideal circuits ----
CP_START = "* ---- Cp / Cin: the divider"
CP_MARKER = "* ---- the bench's Cp block ----"


def cp_block(text):
    """The bench's Cp lines: from their heading to the reset that hands the figure to BPROBE."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(CP_START)]
    assert len(starts) == 1, "benches/noise.sp has no single Cp block"
    end = lines.index("reset", starts[0])
    return "\n".join(lines[starts[0]:end + 1])


def run_cp_case(name, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = (CASES / name).read_text()
    assert CP_MARKER in deck
    path = tmp_path / name
    path.write_text(deck.replace(CP_MARKER, cp_block((ROOT / "benches" / "noise.sp").read_text())))
    run = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0 and "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    figure = re.search(r"^cp_over_cin = (\S+)$", run.stdout, re.MULTILINE)
    assert figure, run.stdout
    return float(figure.group(1)), run.stdout


def test_cp_divider_known_answer(tmp_path):
    # 60 fF to ground and 80 fF to a tail at half VG: Cp / Cin = 0.1 (0.14 with the tail counted whole,
    # 0.2 or -0.1 for a factor of 2 or a sign); alterparam and reset hand it to the probe's parameter
    figure, out = run_cp_case("cp_divider_known.sp", tmp_path)
    assert figure == pytest.approx(0.1, rel=0.005)
    handed = re.search(r"probe parameter after reset = (\S+)", out)
    assert handed and float(handed.group(1)) == pytest.approx(figure, rel=1e-4)
    assert "cp_bad set" not in out


def test_cp_divider_out_of_range_trips(tmp_path):
    figure, out = run_cp_case("cp_divider_large.sp", tmp_path)
    assert figure == pytest.approx(1.54, rel=0.005)
    assert "cp_bad set" in out
