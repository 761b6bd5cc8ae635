# ==================================================================
# test_datasheet_plots.py  datasheet curves: known answers, bad input
# ==================================================================
import math
import pathlib
import shutil

import pytest
from spectra import raw_text

from melcor import datasheet_plots as plots
from melcor import noise, rows

CASES = pathlib.Path(__file__).parent / "cases"


# ---- row timing ----
@pytest.fixture(scope="module")
def trace_text():
    """tb/seq_row.sv's lines around rtl/seq.sv, run in Icarus here."""
    return plots.run_sequencer()


def test_trace_of_the_automatic_and_tester_rows(trace_text):
    trace = plots.read_trace(trace_text)
    assert set(trace) == {"automatic", "tester"}
    automatic, tester = trace["automatic"], trace["tester"]
    assert plots.edges(automatic["g1_n"]) == [(39, 1), (63, 0)]
    assert plots.edges(automatic["g8"]) == [(40, 1), (62, 0)]
    assert plots.edges(automatic["exp_flag"]) == [(39, 1)]
    assert plots.edges(automatic["sample"]) == [(60, 1), (61, 0)]
    assert plots.edges(automatic["inj"]) == []
    assert plots.edges(tester["inj"]) == [(4, 1), (17, 0)]
    assert plots.edges(tester["pix_tx"]) == [(17, 1), (22, 0)]
    assert plots.edges(tester["g8"]) == [(40, 1), (62, 0)]


def test_edges_in_both_directions():
    assert plots.edges([0, 1, 1, 0, 0, 1]) == [(1, 1), (3, 0), (5, 1)]
    assert plots.edges([1, 1, 1]) == []


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("automatic 40 0 1 0 1 1 1 1", "automatic 40 0 1 0 1 1 1 x", 1), "garbled"),
    (lambda text: text.replace("automatic 12 ", "automatic 13 ", 1), "out of order"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("tester 63")), "63 clocks"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("mode")), "no header"),
    (lambda text: text.replace(" exp_flag", "", 1), "lacks exp_flag"),
    (lambda text: text.splitlines()[0], "no row"),
])
def test_garbled_traces_fail(trace_text, change, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_trace(change(trace_text))


# ---- transfer ----
def row(forced, level, step, out, gain, previous_level=0.0):
    return {"run": 0, "index": 0, "forced": forced, "inject": False, "level": level, "previous_level": previous_level,
            "vinj": 0.0, "step": step, "fd_step": step / 0.85, "out_gain1": 1.2 + step, "out": out, "vref": 1.2,
            "gain": gain}


def flat(points):
    return [value for point in points for value in point]


def test_transfer_takes_each_gain_from_its_own_dark_row():
    inl = [row(1, 0.0, 0.004, 1.205, 1), row(1, 0.3, 0.304, 1.505, 1), row(1, 0.6, 0.604, 1.805, 1),
           row(1, 0.9, 0.904, 2.105, 1), row(1, 0.0, 0.024, 1.225, 1, previous_level=0.9)]
    ramp = [row(1, 0.0, 0.003, 1.206, 1), row(8, 0.0, 0.002, 1.240, 8), row(8, 0.1, 0.102, 2.040, 8),
            row(8, 0.05, 0.052, 1.640, 8), row(0, 0.03, 0.032, 1.480, 8), row(0, 0.4, 0.403, 1.606, 1)]
    points = plots.transfer(inl, ramp)
    assert flat(points["gain1"]) == pytest.approx([0.0, 0.005, 0.3, 0.305, 0.6, 0.605, 0.9, 0.905])
    assert flat(points["gain8"]) == pytest.approx([0.0, 0.040, 0.05, 0.440, 0.1, 0.840])
    assert flat(points["automatic"]) == pytest.approx([0.03, 0.280, 8, 0.4, 0.406, 1])
    ramp[2]["gain"] = 1
    with pytest.raises(plots.PlotError, match="came out at gain 1"):
        plots.transfer(inl, ramp)


# ---- settling and the flip charge ----
def settle_columns():
    return rows.read_runs(CASES / "settle_known.txt", plots.SETTLE_NEEDED)[0]


def test_settling_error_takes_the_input_drift_out():
    # OUT settles by 0.8 V with 0.4 us and follows COL's drift of 1 mV in 10 us eightfold
    result = plots.settling(settle_columns())
    swing = 0.8 + 0.008 + 5e-6
    assert result["swing"] == pytest.approx(swing, rel=1e-6)
    assert result["error_2us_pct"] == pytest.approx(0.8 * math.exp(-5) / swing * 100, rel=1e-4)
    time, out, error = next(point for point in result["curve"] if abs(point[0] - 2e-6) < 1e-12)
    assert error == pytest.approx(-0.8 * math.exp(-5) / swing * 100, rel=1e-4)
    assert out == pytest.approx(1.2 + 0.8 * (1 - math.exp(-5)) + 0.0016, rel=1e-9)


def test_flip_charge_kick_and_residue():
    # a 1 uA triangle 200 ns wide into the source: 100 fC; VREF up 10 mV, then 5 uV low at the strobe
    charge = plots.flip_charge(settle_columns())
    assert charge["charge_fC"] == pytest.approx(100.0, rel=1e-6)
    assert charge["kick_mV"] == pytest.approx(10.0, rel=1e-6)
    assert charge["residue_uV"] == pytest.approx(-5.0, rel=1e-3)


def test_settling_outside_the_run_fails(tmp_path):
    columns = settle_columns()
    with pytest.raises(plots.PlotError, match="not inside the run"):
        plots.settling(columns, flip=30e-6)
    with pytest.raises(plots.PlotError, match="not inside the run"):
        plots.flip_charge(columns, window=(19e-6, 25e-6))
    short = tmp_path / "short.txt"
    short.write_text((CASES / "settle_known.txt").read_text().replace("i(vvref)", "v(other)"))
    with pytest.raises(rows.WaveformError, match="missing i\\(vvref\\)"):
        rows.read_runs(short, plots.SETTLE_NEEDED)


# ---- noise by block ----
# a pixel-side and an amplifier-side source, flat; the spectra are written here, not committed
NOISE_RESET = [("onoise_spectrum", 1.6e-8),
               ("onoise_n.xcol.xpixel.xfollow.nsg13_hv_nmos", 1e-8),
               ("onoise_n.xcol.xpixel.xfollow.nsg13_hv_nmos_idid", 1e-8),
               ("onoise_n.xcol.xcore.x12.nsg13_hv_pmos", 1.2e-8),
               ("onoise_n.xcol.xcore.x12.nsg13_hv_pmos_idid", 1.2e-8)]
NOISE_GAIN8 = [("onoise_spectrum", 1.9e-7),
               ("onoise_n.xcol.xpixel.xfollow.nsg13_hv_nmos", 8e-8),
               ("onoise_n.xcol.xpixel.xfollow.nsg13_hv_nmos_idid", 8e-8),
               ("onoise_n.xcol.xcore.x12.nsg13_hv_pmos", 1.76e-7),
               ("onoise_n.xcol.xcore.x12.nsg13_hv_pmos_idid", 1.76e-7)]


@pytest.fixture
def noise_folder(tmp_path):
    """A noise bench's run folder: tests/cases/noise_groups with its two spectra written."""
    folder = tmp_path / "noise"
    shutil.copytree(CASES / "noise_groups", folder)
    (folder / "noise_reset.raw").write_text(raw_text(NOISE_RESET))
    (folder / "noise_gain8.raw").write_text(raw_text(NOISE_GAIN8))
    return folder


def test_noise_blocks_end_at_the_printed_parts(noise_folder):
    grid, densities, running, printed = plots.noise_blocks(noise_folder)
    assert set(densities) == {"pixel", "core"}
    top = grid.index(1e6 * 10 ** 0.5) if 1e6 * 10 ** 0.5 in grid else len(grid) - 1
    # above 10/T the cross term is dropped: a^2 + b^2 (pixel 1 + 1, core 2.2^2 + 1.2^2, times 1e-16)
    assert densities["pixel"][top] == pytest.approx(2e-16, rel=1e-6)
    assert densities["core"][top] == pytest.approx(6.28e-16, rel=1e-6)
    # at the frame rate a pixel-side source cancels and an amplifier-side one has weight 1
    assert densities["pixel"][0] < 1e-20
    assert densities["core"][0] == pytest.approx(1e-16, rel=1e-3)
    assert math.sqrt(running["core"][-1]) * 1e6 == pytest.approx(printed["part_core_uV"], abs=0.01)
    assert printed["hg_uV"] == 90.87


def test_noise_blocks_refuse_a_run_that_disagrees(noise_folder):
    folder = noise_folder
    log = folder / "post.log"
    log.write_text(log.read_text().replace("part_core_uV = 78.85", "part_core_uV = 157.70"))
    with pytest.raises(plots.PlotError, match="core: 78.85 uV from the spectra, 157.7 printed"):
        plots.noise_blocks(folder)
    log.write_text("hg_uV = 90.87\n")
    with pytest.raises(plots.PlotError, match="prints no part"):
        plots.noise_blocks(folder)
    (folder / "post.log.cmd").write_text("python3 -m melcor.noise a b --start 30\n")
    with pytest.raises(plots.PlotError, match="no --period"):
        plots.noise_blocks(folder)
    (folder / "high_gain.txt").write_text("eight\n")
    shutil.copy(CASES / "noise_groups" / "post.log.cmd", folder / "post.log.cmd")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.noise_blocks(folder)


def test_group_densities_integrate_to_the_estimate(noise_folder):
    folder = noise_folder
    grid, densities = noise.group_densities(folder / "noise_reset.raw", folder / "noise_gain8.raw", 8.0,
                                            4.4e-6, 30.0)
    total, parts = noise.estimate(folder / "noise_reset.raw", folder / "noise_gain8.raw", 8.0, 4.4e-6, 30.0,
                                  27.0, 1e-12)
    blocks = noise.group_parts(parts)
    for block, density in densities.items():
        assert noise.running_integral(grid, density)[-1] == pytest.approx(blocks[block], rel=1e-12)


# ---- run folders ----
def test_logic_level_from_the_deck(tmp_path):
    assert plots.logic_level(CASES / "noise_groups") == 1.08
    (tmp_path / "run.sp").write_text("* no supply\n")
    with pytest.raises(plots.PlotError, match="sets no vddd"):
        plots.logic_level(tmp_path)
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.logic_level(tmp_path / "absent")


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    status = plots.main([str(tmp_path / "absent"), str(tmp_path), "--name", "x", "--settle",
                         str(CASES / "settle_known.txt"), "--settle-name", "y", "--routed",
                         str(tmp_path / "absent.png")])
    assert status == 2
    assert "cannot read" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# ---- routed sequencer ----
def test_routed_picture_is_halved(tmp_path):
    from matplotlib import image
    import numpy
    source = tmp_path / "routed.png"
    image.imsave(source, numpy.zeros((400, 300, 3)))
    picture = plots.read_picture(source)
    plots.draw_routed(picture, tmp_path / "seq_layout.png")
    assert image.imread(tmp_path / "seq_layout.png").shape[:2] == (200, 150)


def test_routed_picture_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no picture"):
        plots.read_picture(tmp_path / "absent.png")
    garbled = tmp_path / "garbled.png"
    garbled.write_text("not a picture")
    with pytest.raises(plots.PlotError, match="no picture"):
        plots.read_picture(garbled)
    from matplotlib import image
    import numpy
    tiny = tmp_path / "tiny.png"
    image.imsave(tiny, numpy.zeros((20, 20, 3)))
    with pytest.raises(plots.PlotError, match="not a picture"):
        plots.read_picture(tiny)
