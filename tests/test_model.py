# ==================================================================
# test_model.py  model bench measurements and the Icarus model
# ==================================================================
import math
import pathlib
import shutil
import subprocess

import pytest

from melcor import model

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
CORE_NEEDED = ("v(col)", "v(out)", "v(cmp)")


# ---- block-run extraction ----
def test_core_figures_known_answer():
    """model_core_known.txt: OUT = VREF + 20 mV + 7.9 d + 0.5 d^2 at gain 8, VREF + 3 mV + d - 0.01 d^2
    at gain 1, clip levels 3.12 and 0.18 V, decisions flip between OUT 1.265 and 1.266 V."""
    figures = model.core_figures(model.read_table(CASES / "model_core_known.txt", CORE_NEEDED), 1.2)
    assert figures["gain8"] == pytest.approx(7.9, abs=1e-6)
    assert figures["square8"] == pytest.approx(0.5, abs=1e-6)
    assert figures["offset8_core"] == pytest.approx(0.020, abs=1e-9)
    assert figures["gain1"] == pytest.approx(1.0, abs=1e-6)
    assert figures["square1"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["offset1_core"] == pytest.approx(0.003, abs=1e-9)
    assert figures["out_max"] == pytest.approx(3.12)
    assert figures["out_min"] == pytest.approx(0.18)
    assert figures["trip"] == pytest.approx(1.2655, abs=1e-9)


def test_trip_must_flip_once():
    columns = model.read_table(CASES / "model_core_bounce.txt", CORE_NEEDED)
    with pytest.raises(model.BenchError, match="flip once"):
        model.core_figures(columns, 1.2)


def test_flip_level_falling_is_refused():
    with pytest.raises(model.BenchError):
        model.flip_level([(1.0, True), (1.1, False)])
    assert model.flip_level([(1.0, False), (1.1, False), (1.2, True)]) == pytest.approx(1.15)


def test_core_table_with_a_missing_waveform_fails():
    with pytest.raises(model.BenchError, match="missing"):
        model.read_table(CASES / "model_core_known.txt", CORE_NEEDED + ("v(vth)",))


def test_quadratic_fit_known_answer():
    points = [(x, 0.02 + 7.9 * x + 0.5 * x * x) for x in (0, 0.025, 0.05, 0.075, 0.1)]
    assert model.fit_quadratic(points) == pytest.approx((0.02, 7.9, 0.5), abs=1e-9)
    with pytest.raises(model.BenchError):
        model.fit_quadratic(points[:2])


def test_follower_table_and_inverse():
    table = model.follower_table(model.read_table(CASES / "model_follower_known.txt", ("v(fd)", "v(col)"), "v-sweep"))
    assert table[0][0] == pytest.approx(1.6)
    assert table[-1][0] == pytest.approx(3.6)
    # slope 0.8 less the curvature's 0.02 (FD - 2.6): 0.8 at FD 2.6, about 0.789 at FD 3.13
    slope = (model.follow(table, 3.18) - model.follow(table, 3.08)) / 0.1
    assert slope == pytest.approx(0.8 - 0.02 * 0.53, abs=2e-4)
    fd = model.fd_for_step(table, 3.18, 0.3)
    assert model.follow(table, 3.18) - model.follow(table, fd) == pytest.approx(0.3, abs=1e-9)
    assert fd < 3.18


def test_sweep_read_as_a_transient_fails():
    with pytest.raises(model.BenchError, match="first column is not time"):
        model.read_table(CASES / "model_follower_known.txt", ("v(fd)", "v(col)"))


def test_falling_follower_fails():
    columns = model.read_table(CASES / "model_follower_falling.txt", ("v(fd)", "v(col)"), "v-sweep")
    with pytest.raises(model.BenchError):
        model.follower_table(columns)


def test_dark_offset_known_answer():
    """A dark row with 3 mV of column step at gain 8 whose OUT reads 1.2 + 20 mV + 8 x 3 mV."""
    table = [(2.0, 0.8), (3.3, 1.84)]
    params = {"vref": 1.2, "gain1": 1.0, "gain8": 8.0, "square1": 0.0, "square8": 0.0,
              "offset1": 0.0, "offset8": 0.0}
    fd_strobe = 3.18 - 0.003 / 0.8
    offset = model.dark_offset(1.2 + 0.020 + 8 * 0.003, 3.18, fd_strobe, table, params, 8)
    assert offset == pytest.approx(0.020, abs=1e-9)
    offset = model.dark_offset(1.2 + 0.001 + 0.003, 3.18, fd_strobe, table, params, 1)
    assert offset == pytest.approx(0.001, abs=1e-9)


def test_core_kind():
    assert model.core_kind((CASES / "model_core_extracted.spice").read_text())[0] == "extracted"
    assert model.core_kind((CASES / "model_core_schematic.spice").read_text())[0] == "schematic"
    with pytest.raises(model.BenchError):
        model.core_kind((CASES / "model_no_core.spice").read_text())


def test_params_round_trip_and_garbled(tmp_path):
    params, table = model.read_params(CASES / "model_params_known.txt")
    assert params["gain8"] == 7.9 and table == [(2.0, 0.8), (3.3, 1.84)]
    path = tmp_path / "params.txt"
    model.write_params(path, params, table, ["corner tt"])
    assert model.read_params(path) == (params, table)
    assert path.read_text().startswith("# corner tt\n")
    for name in ("model_params_garbled.txt", "model_params_unknown.txt", "model_params_missing.txt"):
        with pytest.raises(model.BenchError):
            model.read_params(CASES / name)
    with pytest.raises(OSError):
        model.read_params(CASES / "model_params_absent.txt")


# ---- model-run figures ----
def test_agreement_picks_the_worst_in_both_orders():
    transistors = [(1, 1.300, 8), (2, 1.500, 8), (3, 1.280, 1), (4, 1.700, 1)]
    above = [(1, 1.301, 1), (2, 1.503, 1), (3, 1.280, 0), (4, 1.702, 0)]
    below = [(1, 1.299, 1), (2, 1.4965, 1), (3, 1.280, 0), (4, 1.698, 0)]
    worst, row, disagree = model.agreement(transistors, above, band_rows=set())
    assert (worst, row, disagree) == (pytest.approx(0.003), 2, 0)
    worst, row, disagree = model.agreement(transistors, below, band_rows=set())
    assert (worst, row, disagree) == (pytest.approx(0.0035), 2, 0)
    # a flag that differs counts outside the band only
    flipped = [(1, 1.300, 0), (2, 1.500, 1), (3, 1.280, 1), (4, 1.700, 0)]
    assert model.agreement(transistors, flipped, band_rows={3})[2] == 1
    with pytest.raises(model.BenchError):
        model.agreement(transistors, above[:3], band_rows=set())
    with pytest.raises(model.BenchError):
        model.agreement(transistors, [(2, 1.3, 1)] + above[1:], band_rows=set())


def test_truth_plan_band_rows_take_the_transistors_gain():
    def row(index, level, step, gain):
        return {"index": index, "level": level, "forced": 0, "step": step, "gain": gain,
                "fd_reset": 3.18, "fd_strobe": 3.18 - step / 0.8}
    rows = [row(1, 0.0, 0.003, 8), row(2, 0.03, 0.040, 8), row(3, 0.05, 0.050, 8), row(4, 0.08, 0.095, 1),
            row(5, 0.09, 0.100, 1)]
    plan, band, dark_step = model.truth_plan(rows)
    assert dark_step == pytest.approx(0.003)
    # dark-subtracted: 0, 37, 47, 92, 97 mV; the band is 45 to 95 mV
    assert band == {3, 4}
    assert [gain for _, _, gain in plan] == [0, 0, 8, 1, 0]
    assert plan[1][1] == pytest.approx(3.18 - 0.040 / 0.8)
    with pytest.raises(model.BenchError):
        model.truth_plan(rows[1:])


def test_dynamic_range_known_answer():
    params = {"out_min": 1.1, "out_max": 2.1}
    steps = [0.0, 0.05, 0.4, 0.8, 0.85]
    strobes = [(0, 1.2, 1), (1, 1.6, 1), (2, 1.6, 0), (3, 2.0, 0), (4, 2.05, 0)]
    assert model.full_scale(steps, strobes, params) == pytest.approx(0.8)
    clipped = strobes[:3] + [(3, 2.1, 0), (4, 2.1, 0)]
    assert model.full_scale(steps, clipped, params) == pytest.approx(0.4)
    assert model.dynamic_range_db(0.8, 200e-6) == pytest.approx(72.0412, abs=1e-4)
    with pytest.raises(model.BenchError):
        model.dynamic_range_db(0.8, 0.0)


def test_noise_rms_known_answer():
    # alternate +-1.6 mV at OUT: 1.6 mV rms (sample deviation over 10 rows), 200 uV at gain 8
    strobes = [(k, 1.2 + (0.0016 if k % 2 else -0.0016), 1) for k in range(10)]
    expected = 0.0016 * math.sqrt(10 / 9) / 8
    assert model.noise_rms(strobes, 8.0) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(model.BenchError):
        model.noise_rms(strobes[:9] + [(9, 1.2, 0)], 8.0)


def test_strobe_file_garbled(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1.2 1\n1 nan 0\n")
    with pytest.raises(model.BenchError):
        model.read_strobes(path)
    path.write_text("0 1.2 2\n")
    with pytest.raises(model.BenchError):
        model.read_strobes(path)


# ---- the model in Icarus ----
@pytest.fixture(scope="module")
def image(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    return model.compile_model(str(tmp_path_factory.mktemp("model")))


def read_rows(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            rows.append((float(fields[0]), float(fields[1]), int(fields[2]) if len(fields) > 2 else 0))
    return rows


def test_model_default_parameters(image, tmp_path):
    """Design values: follower 0.85 V/V, gains 1 and 8, no offsets, trip 70 mV of column step."""
    strobes = model.run_model(image, str(tmp_path), "known", read_rows(CASES / "model_rows_known.txt"), None)
    outs = {row: (out, flag) for row, out, flag in strobes}
    # 30 mV of FD at gain 8, forced and automatic: VREF + 8 x 30 mV x 0.85
    assert outs[1] == (pytest.approx(1.2 + 8 * 0.030 * 0.85, abs=1e-6), 1)
    assert outs[2] == (pytest.approx(1.2 + 8 * 0.030 * 0.85, abs=1e-6), 1)
    # 200 mV of FD decides gain 1
    assert outs[3] == (pytest.approx(1.2 + 0.200 * 0.85, abs=1e-6), 0)
    assert outs[4] == (pytest.approx(1.2 + 0.030 * 0.85, abs=1e-6), 0)


def test_model_parameter_file(image, tmp_path):
    strobes = model.run_model(image, str(tmp_path), "known", read_rows(CASES / "model_rows_known.txt"),
                              str(CASES / "model_params_known.txt"))
    outs = {row: out for row, out, _ in strobes}
    assert outs[1] == pytest.approx(1.2 + 0.020 + 7.9 * 0.030 * 0.8, abs=1e-6)
    assert outs[3] == pytest.approx(1.2 + 0.003 + 0.200 * 0.8, abs=1e-6)


def test_model_noise_is_seeded(image, tmp_path):
    rows = [(3.18, 3.18, 8)] * 200
    first = model.run_model(image, str(tmp_path), "a", rows, str(CASES / "model_params_known.txt"), noise_seed=3)
    again = model.run_model(image, str(tmp_path), "b", rows, str(CASES / "model_params_known.txt"), noise_seed=3)
    quiet = model.run_model(image, str(tmp_path), "c", rows, str(CASES / "model_params_known.txt"))
    assert first == again
    assert len({out for _, out, _ in quiet}) == 1
    # 200 uV rms at the pixel: within 20 % over 200 rows
    assert model.noise_rms(first, 7.9) == pytest.approx(200e-6, rel=0.2)


def test_model_refuses_bad_files(image, tmp_path):
    rows = read_rows(CASES / "model_rows_known.txt")
    for name in ("model_params_garbled.txt", "model_params_unknown.txt", "model_params_absent.txt"):
        with pytest.raises(model.BenchError):
            model.run_model(image, str(tmp_path), "bad", rows, str(CASES / name))
    run = subprocess.run(["vvp", "-n", image, "+melcor_rows=" + str(CASES / "model_rows_garbled.txt"),
                          "+melcor_out=" + str(tmp_path / "out.txt")], capture_output=True, text=True)
    assert run.returncode != 0


def test_model_injection(image, tmp_path):
    """Design values: 30 mV of VINJ lowers FD by 0.51 x 30 mV until the next pixel reset."""
    rows = []
    for line in (CASES / "model_rows_inject.txt").read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            rows.append(tuple(fields))
    path = tmp_path / "rows.txt"
    path.write_text("\n".join(" ".join(fields) for fields in rows) + "\n")
    run = subprocess.run(["vvp", "-n", image, f"+melcor_rows={path}", f"+melcor_out={tmp_path / 'out.txt'}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    strobes = model.read_strobes(tmp_path / "out.txt")
    step = 0.51 * 0.030 * 0.85
    assert strobes[1][1:] == (pytest.approx(1.2 + 8 * step, abs=1e-6), 1)
    assert strobes[2][1:] == (pytest.approx(1.2 + step, abs=1e-6), 0)
    assert strobes[3][1:] == (pytest.approx(1.2 + 8 * step, abs=1e-6), 1)
    assert strobes[4][1:] == (pytest.approx(1.2, abs=1e-9), 1)


# ---- deck assembly ----
def test_assemble_inlines_the_bench_library_it_includes(tmp_path):
    """model_dark.sp includes testbed.spice, which includes sequencer.spice: every bench library file
    is inlined, the cosimulation image named in the run folder."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    target = model.assemble(str(ROOT / "benches" / "model_dark.sp"), str(tmp_path / "header.spice"),
                            str(tmp_path / "cells.spice"), str(tmp_path), "dark.sp")
    text = pathlib.Path(target).read_text()
    assert "benches/lib/" not in "\n".join(line for line in text.splitlines() if line.lower().startswith(".include"))
    assert 'sim_args=["./seq_cosim.vvp"]' in text
    assert "$ROOT" not in text


def test_a_silent_cosimulation_voids_a_block_run():
    log = ("Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 7/0.\n"
           "No. of Data Rows : 8702\n")
    assert len(model.failed_lines(log)) == 1
    assert model.failed_lines("Error: no such vector\ndoAnalyses: TRAN:  Timestep too small\nok\n") == \
        ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small"]
    assert model.failed_lines("Reducing trtol to 1 for xspice 'A' devices\n") == []
