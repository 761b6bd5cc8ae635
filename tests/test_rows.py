# ==================================================================
# test_rows.py  row reader and bench figures: known answers, bad input
# ==================================================================
import pytest

from melcor import rows as reader

ROW = reader.ROW
VREF = 1.2
LOGIC = 1.2
COL_RESET = 2.2


def row_points(index, spec):
    """Time points of one row: flat levels around every instant the reader samples."""
    start = index * ROW
    tm = spec.get("forced", 0) != 0 or spec.get("inject", False)
    control = {
        "v(qset)": spec.get("level", 0.0),
        "v(vinj)": spec.get("vinj", 0.0),
        "v(tm)": LOGIC if tm else 0.0,
        "v(fg1)": LOGIC if spec.get("forced") == 1 else 0.0,
        "v(fg8)": LOGIC if spec.get("forced") == 8 else 0.0,
        "v(injen)": LOGIC if spec.get("inject") else 0.0,
        "v(vref)": VREF,
    }
    step = spec["step"]
    fd_step = spec.get("fd_step", step / 0.85)
    before = {"v(col)": COL_RESET, "v(fd)": 3.3, "v(out)": VREF, "v(exp)": 0.0}
    signal = {"v(col)": COL_RESET - step, "v(fd)": 3.3 - fd_step, "v(out)": spec["out_gain1"], "v(exp)": 0.0}
    late = dict(signal, **{"v(col)": COL_RESET - step - spec.get("late", 0.0), "v(out)": spec["out"],
                           "v(exp)": LOGIC if spec["gain"] == 8 else 0.0})
    points = [(start + 1e-9, before), (start + 16 * reader.CLOCK, before), (start + 16.5 * reader.CLOCK, signal),
              (start + 39 * reader.CLOCK, signal), (start + 39.5 * reader.CLOCK, late), (start + ROW - 1e-9, late)]
    return [(time, dict(control, **values)) for time, values in points]


COLUMN_NAMES = ["v(col)", "v(fd)", "v(out)", "v(exp)", "v(vref)", "v(qset)", "v(tm)", "v(fg1)", "v(fg8)",
                "v(vinj)", "v(injen)"]
# a core bench has no FD and no injection level
CORE_NAMES = [name for name in COLUMN_NAMES if name not in ("v(fd)", "v(vinj)")]


def write_runs(path, runs, names=COLUMN_NAMES):
    """One wrdata block a run, each with its header, as a deck with two transients appends them."""
    lines = []
    for specs in runs:
        lines.append("time " + " ".join(names))
        for index, spec in enumerate(specs):
            for time, values in row_points(index, spec):
                lines.append(f"{time:.12e} " + " ".join(f"{values[name]:.9f}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_rows(path, specs):
    return write_runs(path, [specs])


def automatic(step, gain, error=0.0, dark1=0.004, dark8=0.02):
    out = (dark8 if gain == 8 else dark1) + VREF + gain * (step + error)
    return {"step": step, "out_gain1": VREF + dark1 + step, "out": out, "gain": gain}


def dark_rows(dark1=0.004, dark8=0.02):
    return [{"forced": 1, "step": 0.0, "out_gain1": VREF + dark1, "out": VREF + dark1, "gain": 1},
            {"forced": 8, "step": 0.0, "out_gain1": VREF + dark1, "out": VREF + dark8, "gain": 8}]


WARMUP = {"step": 0.0, "out_gain1": VREF, "out": VREF, "gain": 8}


def figures(tmp_path, bench, specs):
    rows = reader.read_rows(reader.read_waveforms(write_rows(tmp_path / "rows.txt", specs)), LOGIC)
    return reader.FIGURES[bench](rows)


def run_figures(tmp_path, bench, runs):
    path = write_runs(tmp_path / "rows.txt", runs)
    rows = [row for run, columns in enumerate(reader.read_runs(path)) for row in reader.read_rows(columns, LOGIC, run)]
    return reader.FIGURES[bench](rows)


FULL = automatic(0.8, 1)


def test_column_exact_rows_read_zero(tmp_path):
    specs = [WARMUP] + dark_rows() + [automatic(0.0, 8), automatic(0.03, 8), automatic(0.4, 1), FULL]
    result = figures(tmp_path, "column", specs)
    assert result["err_pct_fs"] == pytest.approx(0.0, abs=1e-6)
    assert result["swing_V"] == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("order", [(0.0016, 0.004), (0.004, 0.0016)])
def test_column_worst_error_in_either_order(tmp_path, order):
    # 4 mV off on one row is 0.5 % FS; 1.6 mV on the other is 0.2 %
    specs = [WARMUP] + dark_rows() + [automatic(0.4, 1, order[0]), automatic(0.03, 8, order[1]), FULL]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == pytest.approx(0.5, abs=1e-4)


def test_column_offsets_are_taken_per_gain(tmp_path):
    # a dark offset of 20 mV at gain 8 is 2.5 mV pixel-referred: read against the gain-1 dark row it
    # would show as an error
    specs = [WARMUP] + dark_rows(dark1=0.0, dark8=0.02) + [automatic(0.03, 8, dark1=0.0, dark8=0.02),
                                                          automatic(0.8, 1, dark1=0.0, dark8=0.02)]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dark1, dark8", [(0.004, 0.020), (0.020, 0.004)])
def test_range_step_from_the_dark_strobe_samples(tmp_path, dark1, dark8):
    # dark offsets against VREF: dark8 / 8 - dark1, pixel-referred, in mV, either way round
    specs = [WARMUP] + dark_rows(dark1, dark8) + [automatic(0.8, 1, dark1=dark1, dark8=dark8)]
    assert figures(tmp_path, "column", specs)["range_step_mV"] == pytest.approx((dark8 / 8 - dark1) * 1000, abs=1e-4)


def test_column_wrong_gain_fails_the_row(tmp_path):
    specs = [WARMUP] + dark_rows() + [automatic(0.03, 1), FULL]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == 100.0


def test_column_short_of_full_scale_fails(tmp_path):
    specs = [WARMUP] + dark_rows() + [automatic(0.03, 8), automatic(0.78, 1)]
    with pytest.raises(reader.WaveformError, match="reach 780.0 mV of the 800.0 mV"):
        figures(tmp_path, "column", specs)


def test_column_swing_is_the_step_less_the_dark_step(tmp_path):
    # every row carries a 5 mV dark step: 0.805 V raw is 0.8 V of signal
    darks = [dict(row, step=0.005) for row in dark_rows()]
    specs = [WARMUP] + darks + [automatic(0.805, 1)]
    assert figures(tmp_path, "column", specs)["swing_V"] == pytest.approx(0.8, abs=1e-6)
    specs = [WARMUP] + darks + [automatic(0.8, 1)]
    with pytest.raises(reader.WaveformError, match="reach 795.0 mV"):
        figures(tmp_path, "column", specs)


def forced8(step, deviation=0.0, dark8=0.02):
    """A forced-gain-8 row; deviation is pixel-referred, off the gain-8 line."""
    return {"forced": 8, "step": step, "out_gain1": VREF + 0.004 + step,
            "out": VREF + dark8 + 8 * (step + deviation), "gain": 8}


RAMP = [automatic(0.03, 8), automatic(0.045, 8), automatic(0.055, 8), automatic(0.085, 1), automatic(0.4, 1),
        FULL]
TOP8 = [forced8(0.10), forced8(0.106), forced8(0.112)]


def test_ramp_exact_rows_read_no_clip(tmp_path):
    result = figures(tmp_path, "ramp", [WARMUP] + dark_rows() + RAMP + TOP8)
    assert result["clipped"] == 0
    assert result["wrong_decisions"] == 0
    assert result["swing_V"] == pytest.approx(0.8, abs=1e-6)
    assert result["g8_top_mV"] == pytest.approx(112.0, abs=1e-3)
    assert result["g8_dev_mV"] == pytest.approx(0.0, abs=1e-3)
    # gain-1 rows 0.085, 0.4, 0.8; gain-8: the dark row, three forced and three automatic
    assert result["points"] == 10


@pytest.mark.parametrize("deviation, clipped", [(-0.0012, 1), (-0.0008, 0), (0.0012, 1)])
def test_ramp_gain8_tolerance_is_one_percent_of_its_range(tmp_path, deviation, clipped):
    # 1 % of the 0.1 V gain-8 range is 1 mV at the pixel, 8 mV at OUT; either sign
    specs = [WARMUP] + dark_rows() + RAMP + TOP8[:2] + [forced8(0.112, deviation)]
    result = figures(tmp_path, "ramp", specs)
    assert result["clipped"] == clipped
    assert result["g8_dev_mV"] == pytest.approx(abs(deviation) * 1000, abs=1e-3)


def test_ramp_gain8_judged_to_the_first_point_past_the_top(tmp_path):
    # the top in use is 70 + 25 + 16.9 mV; a point past the first beyond it is not judged
    specs = [WARMUP] + dark_rows() + RAMP + TOP8 + [forced8(0.125, -0.01)]
    assert figures(tmp_path, "ramp", specs)["clipped"] == 0
    specs = [WARMUP] + dark_rows() + RAMP + TOP8[:2] + [forced8(0.125, -0.01)]
    assert figures(tmp_path, "ramp", specs)["clipped"] == 1


def test_ramp_gain8_short_of_its_top_fails(tmp_path):
    specs = [WARMUP] + dark_rows() + RAMP + [forced8(0.1), forced8(0.11)]
    with pytest.raises(reader.WaveformError, match="forced-gain-8 rows reach 110.0 mV of the 111.9 mV"):
        figures(tmp_path, "ramp", specs)


def test_ramp_counts_clips_and_wrong_decisions(tmp_path):
    clipped = automatic(0.5, 1)
    clipped["out"] = VREF + 0.95
    wrong = automatic(0.2, 8)
    wrong["out"] = VREF + 0.95
    specs = [WARMUP] + dark_rows() + [automatic(0.03, 8), automatic(0.06, 1), automatic(0.08, 8),
                                      wrong, clipped, FULL] + TOP8
    result = figures(tmp_path, "ramp", specs)
    # 0.06 and 0.08 lie inside the band; 0.2 at gain 8 is wrong, and its strobe sample stops at
    # VREF + 0.95 V, far off the gain-8 line; 0.5 at gain 1 left the linear range
    assert result["wrong_decisions"] == 1
    assert result["clipped"] == 2


def test_ramp_gain1_past_the_full_scale_is_not_judged(tmp_path):
    past = automatic(0.85, 1)
    past["out"] = VREF + 0.95
    specs = [WARMUP] + dark_rows() + RAMP + [past] + TOP8
    assert figures(tmp_path, "ramp", specs)["clipped"] == 0


@pytest.mark.parametrize("bad_run", [0, 1])
def test_ramp_second_run_judged_alike(tmp_path, bad_run):
    # a second transient (VDDA 3.0 V) with forced-gain-8 rows only, on its own line
    first = [WARMUP] + dark_rows() + RAMP + TOP8
    second = [WARMUP, forced8(0.0, dark8=0.03), forced8(0.03, dark8=0.03), forced8(0.106, dark8=0.03),
              forced8(0.112, dark8=0.03)]
    runs = [first, second]
    runs[bad_run] = runs[bad_run][:-1] + [forced8(0.112, -0.002, dark8=0.02 if bad_run == 0 else 0.03)]
    result = run_figures(tmp_path, "ramp", runs)
    assert result["clipped"] == 1
    assert result["g8_dev_mV"] == pytest.approx(2.0, abs=1e-3)


def test_ramp_second_run_short_of_its_top_fails(tmp_path):
    first = [WARMUP] + dark_rows() + RAMP + TOP8
    second = [WARMUP, forced8(0.0), forced8(0.03), forced8(0.1)]
    with pytest.raises(reader.WaveformError, match="reach 100.0 mV"):
        run_figures(tmp_path, "ramp", [first, second])


def test_ramp_forced8_row_at_gain1_fails(tmp_path):
    bad = dict(forced8(0.112), gain=1)
    with pytest.raises(reader.WaveformError, match="came out at gain 1"):
        figures(tmp_path, "ramp", [WARMUP] + dark_rows() + RAMP + TOP8[:2] + [bad])


def test_ratio_known_answer(tmp_path):
    def forced8(step):
        return {"forced": 8, "step": step, "out_gain1": VREF + 0.003 + 0.99 * step,
                "out": VREF + 0.03 + 7.92 * step, "gain": 8}
    result = figures(tmp_path, "ratio", [WARMUP, forced8(0.02), forced8(0.08)])
    assert result["gain_ratio"] == pytest.approx(8.0, abs=1e-5)
    assert result["gain1"] == pytest.approx(0.99, abs=1e-6)
    assert result["gain8"] == pytest.approx(7.92, abs=1e-5)
    # intercepts 30 mV / 7.92 against 3 mV / 0.99, pixel-referred
    assert result["range_step_mV"] == pytest.approx((0.03 / 7.92 - 0.003 / 0.99) * 1000, abs=1e-3)


def test_ratio_strobe_slope_takes_col_moving_after_the_comparator_sample(tmp_path):
    # COL falls 0.1 and 0.3 mV further after clock 36; the outputs follow COL at the strobe
    def forced8(step, late):
        return {"forced": 8, "step": step, "late": late, "out_gain1": VREF + 0.003 + 0.99 * step,
                "out": VREF + 0.03 + 7.92 * (step + late), "gain": 8}
    for rows in ([forced8(0.02, 0.0001), forced8(0.08, 0.0003)], [forced8(0.08, 0.0003), forced8(0.02, 0.0001)]):
        result = figures(tmp_path, "ratio", [WARMUP] + rows)
        assert result["gain_ratio_strobe"] == pytest.approx(8.0, abs=1e-5)
        # the slope over the clock-36 step reads the extra 0.2 mV over 60 mV
        assert result["gain_ratio"] == pytest.approx(8.0 * (1 + 0.0002 / 0.06), abs=1e-5)


def test_ratio_gap_to_vth_is_the_nearer_row_in_either_order(tmp_path):
    # gain-1 outputs 10 and 103 mV above VREF at the comparator clock: 60 and 33 mV from VTH
    def forced8(step):
        return {"forced": 8, "step": step, "out_gain1": VREF + 0.003 + step, "out": VREF + 0.02 + 8 * step,
                "gain": 8}
    for rows in ([forced8(0.007), forced8(0.1)], [forced8(0.1), forced8(0.007)]):
        assert figures(tmp_path, "ratio", [WARMUP] + rows)["vth_gap_mV"] == pytest.approx(33.0, abs=1e-6)


def test_core_bench_rows_without_fd_and_injection_level(tmp_path, capsys):
    # a core bench writes no FD and no VINJ, and judges from row 0 (no warm-up row)
    def forced8(step):
        return {"forced": 8, "step": step, "out_gain1": VREF + 0.003 + 0.99 * step,
                "out": VREF + 0.03 + 7.92 * step, "gain": 8}
    path = write_runs(tmp_path / "rows.txt", [[forced8(0.01), forced8(0.1)]], CORE_NAMES)
    assert reader.main(["ratio", str(path), "--logic", "1.2", "--first-row", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gain_ratio"]) == pytest.approx(8.0, abs=1e-5)
    # from row 1 on, one row is left
    assert reader.main(["ratio", str(path), "--logic", "1.2"]) == 2
    assert "needs two rows" in capsys.readouterr().err
    # the nonlinearity and the injection need what a core bench does not write
    assert reader.main(["inl", str(path), "--logic", "1.2", "--first-row", "0"]) == 2
    assert "missing v(fd)" in capsys.readouterr().err
    assert reader.main(["inject", str(path), "--logic", "1.2", "--first-row", "0"]) == 2
    assert "missing v(vinj)" in capsys.readouterr().err
    rows = reader.read_rows(reader.read_runs(path)[0], LOGIC, first=0)
    with pytest.raises(reader.WaveformError, match="needs FD's waveform"):
        reader.inl_curve([dict(row, forced=1, gain=1) for row in rows])


def test_ratio_refuses_a_row_at_gain_1(tmp_path):
    bad = {"forced": 8, "step": 0.08, "out_gain1": 1.28, "out": 1.28, "gain": 1}
    good = {"forced": 8, "step": 0.02, "out_gain1": 1.22, "out": 1.36, "gain": 8}
    with pytest.raises(reader.WaveformError, match="came out at gain 1"):
        figures(tmp_path, "ratio", [WARMUP, good, bad])


def inl_row(step, out, level, dark_step=0.0):
    """A forced-gain-1 row: column step (with the dark step), FD step step / 0.85, strobe sample."""
    return {"forced": 1, "level": level, "step": step + dark_step, "fd_step": step / 0.85,
            "out_gain1": out, "out": out, "gain": 1}


def bow(step):
    # 12.5 mV of bow at mid-scale against the 0..0.8 V endpoints
    return VREF + step - 0.05 * (step / 0.8) * (1 - step / 0.8)


def test_inl_endpoint_fit_of_a_bow(tmp_path):
    # rows at 0, 50 .. 800 mV of column step, then two past the full scale that clip hard: not judged
    specs = [WARMUP] + [inl_row(0.05 * index, bow(0.05 * index), 0.05 * index, 0.005) for index in range(17)]
    specs += [inl_row(0.85, VREF + 0.81, 0.85, 0.005), inl_row(0.9, VREF + 0.81, 0.9, 0.005)]
    result = figures(tmp_path, "inl", specs)
    assert result["inl_pct_fs"] == pytest.approx(0.0125 / 0.8 * 100, rel=1e-3)
    assert result["fd_gain"] == pytest.approx(0.85, rel=1e-6)
    assert result["swing_V"] == pytest.approx(0.9, abs=1e-6)
    assert "lag_mV" not in result


def test_inl_curve_residuals_of_a_bow(tmp_path):
    # the bow sags below the endpoint line: -12.5 mV (-1.5625 % FS) at 0.4 V, 0 at both ends
    specs = [WARMUP] + [inl_row(0.05 * index, bow(0.05 * index), 0.05 * index, 0.005) for index in range(17)]
    path = write_rows(tmp_path / "rows.txt", specs)
    curve = reader.inl_curve(reader.read_rows(reader.read_waveforms(path), LOGIC))
    steps = [step for step, _ in curve["residuals"]]
    assert steps == pytest.approx([0.05 * index for index in range(16)], abs=1e-9)
    residuals = dict((round(step, 3), residual) for step, residual in curve["residuals"])
    assert residuals[0.4] == pytest.approx(-0.0125 / 0.8 * 100, rel=1e-3)
    assert residuals[0.0] == pytest.approx(0.0, abs=1e-9)
    assert residuals[0.2] == pytest.approx(-0.05 * 0.25 * 0.75 / 0.8 * 100, rel=1e-3)


def test_inl_endpoint_interpolated_at_the_full_scale(tmp_path):
    # rows 70 mV apart miss 0.8 V: the endpoint lies between 0.77 and 0.84 V, on the straight
    # curve beyond; a bow of 12.5 mV at 0.4 V (no row there) reads at 0.42 V as 12.4 mV
    def curve(step):
        return bow(step) if step <= 0.8 else VREF + step
    specs = [WARMUP] + [inl_row(0.07 * index, curve(0.07 * index), 0.07 * index) for index in range(13)]
    result = figures(tmp_path, "inl", specs)
    expected = 0.05 * (0.42 / 0.8) * (1 - 0.42 / 0.8)
    # the interpolated endpoint: half way from 0.77 V (bow 1.4 mV) to 0.84 V (none) is off by 0.7 mV
    assert result["inl_pct_fs"] == pytest.approx(expected / 0.8 * 100, rel=0.05)


def test_inl_short_of_full_scale_fails(tmp_path):
    specs = [WARMUP] + [inl_row(0.05 * index, VREF + 0.05 * index, 0.05 * index) for index in range(16)]
    with pytest.raises(reader.WaveformError, match="reach 750.0 mV of the 800.0 mV"):
        figures(tmp_path, "inl", specs)


@pytest.mark.parametrize("lags", [(0.001, -0.003), (-0.003, 0.001)])
def test_inl_lag_rows_read_apart_in_either_order(tmp_path, lags):
    # a dark row after a lit row is a lag probe: its step less the first dark row's, kept out of the fit
    rows = [inl_row(0.1 * index, VREF + 0.1 * index, 0.1 * index, 0.005) for index in range(9)]
    probes = [inl_row(lag, VREF + lag, 0.0, 0.005) for lag in lags]
    specs = [WARMUP] + rows[:5] + [probes[0]] + rows[5:] + [probes[1]]
    result = figures(tmp_path, "inl", specs)
    assert result["lag_mV"] == pytest.approx(-3.0, abs=1e-4)
    assert result["inl_pct_fs"] == pytest.approx(0.0, abs=1e-4)


def test_inl_needs_a_dark_row(tmp_path):
    specs = [WARMUP] + [inl_row(0.1 * index, VREF + 0.1 * index, 0.1 * index) for index in range(1, 9)]
    with pytest.raises(reader.WaveformError, match="no dark row at forced gain 1"):
        figures(tmp_path, "inl", specs)


def test_inject_procedure_against_direct_ratio(tmp_path):
    specs = [WARMUP]
    for gain, slope in ((1, 0.95), (8, 7.6)):
        for vinj in (0.1, 0.2, 0.3, 0.4, 0.5):
            step = 0.18 * vinj
            specs.append({"forced": gain, "inject": True, "vinj": vinj, "step": step,
                          "out_gain1": VREF + step, "out": VREF + 0.01 + slope * step, "gain": gain})
    result = figures(tmp_path, "inject", specs)
    assert result["ratio_proc"] == pytest.approx(8.0, abs=1e-5)
    assert result["ratio_direct"] == pytest.approx(8.0, abs=1e-5)
    assert result["ratio_err_pct"] == pytest.approx(0.0, abs=1e-4)


def test_inject_sees_a_step_that_does_not_follow_vinj(tmp_path):
    # the gain-8 steps run 1% smaller than VINJ suggests: the procedure reads 1% low against direct
    specs = [WARMUP]
    for gain, scale in ((1, 1.0), (8, 0.99)):
        for vinj in (0.1, 0.2, 0.3, 0.4, 0.5):
            step = 0.18 * vinj * scale
            specs.append({"forced": gain, "inject": True, "vinj": vinj, "step": step,
                          "out_gain1": VREF + step, "out": VREF + gain * step, "gain": gain})
    assert figures(tmp_path, "inject", specs)["ratio_err_pct"] == pytest.approx(1.0, abs=1e-3)


def inject_specs(slope8, step8_scale=1.0, stuck8=None):
    """Five injected rows a gain: gain-1 slope 0.95 of the step, gain-8 slope8; the gain-8 steps
    scaled by step8_scale, and the gain-8 output at VINJ stuck8 held at the row before."""
    specs = [WARMUP]
    for gain, slope in ((1, 0.95), (8, slope8)):
        for vinj in (0.1, 0.2, 0.3, 0.4, 0.5):
            step = 0.18 * vinj
            out = VREF + 0.01 + slope * step
            if gain == 8 and vinj == stuck8:
                out = specs[-1]["out"]
            specs.append({"forced": gain, "inject": True, "vinj": vinj, "gain": gain, "out_gain1": VREF + step,
                          "out": out, "step": step * (step8_scale if gain == 8 else 1.0)})
    return specs


@pytest.mark.parametrize(
    "specs, message",
    [
        (inject_specs(3.8), "injection records: ratio 4 "),
        (inject_specs(7.6, stuck8=0.4), "injection records: gain 8: rms residual"),
        (inject_specs(7.6, step8_scale=0.5), "column steps: ratio 16 "),
    ],
)
def test_inject_fails_when_the_procedure_refuses(tmp_path, capsys, specs, message):
    with pytest.raises(reader.WaveformError, match=message):
        figures(tmp_path, "inject", specs)
    path = write_rows(tmp_path / "rows.txt", specs)
    assert reader.main(["inject", str(path), "--logic", "1.2"]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_missing_dark_row_fails(tmp_path):
    with pytest.raises(reader.WaveformError, match="no dark row at forced gain 8"):
        figures(tmp_path, "column", [WARMUP, dark_rows()[0], FULL])


def test_warmup_alone_fails(tmp_path):
    with pytest.raises(reader.WaveformError, match="no complete row"):
        figures(tmp_path, "column", [WARMUP])


def test_garbled_files_fail(tmp_path):
    path = write_rows(tmp_path / "rows.txt", [WARMUP] + dark_rows() + [FULL])
    lines = path.read_text().splitlines()

    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(reader.WaveformError, match="missing v\\(injen\\)"):
        reader.read_waveforms(missing)

    text = tmp_path / "text.txt"
    text.write_text("\n".join(lines[:3] + [lines[3].replace(" ", " x", 1)] + lines[4:]) + "\n")
    with pytest.raises(reader.WaveformError, match="is not a number"):
        reader.read_waveforms(text)

    backwards = tmp_path / "backwards.txt"
    backwards.write_text("\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n")
    with pytest.raises(reader.WaveformError, match="time goes backwards"):
        reader.read_waveforms(backwards)

    nan = tmp_path / "nan.txt"
    nan.write_text("\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0] + " nan"] + lines[4:]) + "\n")
    with pytest.raises(reader.WaveformError, match="not finite"):
        reader.read_waveforms(nan)

    with pytest.raises(reader.WaveformError, match="cannot read"):
        reader.read_waveforms(tmp_path / "absent.txt")


def test_command_fails_without_logic_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    path = write_rows(tmp_path / "rows.txt", [WARMUP] + dark_rows() + [FULL])
    assert reader.main(["column", str(path)]) == 2
    assert reader.main(["column", str(path), "--logic", "1.2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["err_pct_fs"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["swing_V"]) == pytest.approx(0.8, abs=1e-9)


def test_second_run_only_where_a_bench_has_one(tmp_path, capsys):
    specs = [WARMUP] + dark_rows() + [FULL]
    path = write_runs(tmp_path / "rows.txt", [specs, specs])
    with pytest.raises(reader.WaveformError, match="2 runs where one is due"):
        reader.read_waveforms(path)
    assert reader.main(["column", str(path), "--logic", "1.2"]) == 2
    assert "2 runs where one is due" in capsys.readouterr().err


def test_garbled_second_run_fails(tmp_path):
    first = [WARMUP] + dark_rows() + RAMP + TOP8
    path = write_runs(tmp_path / "rows.txt", [first, [WARMUP, forced8(0.0), forced8(0.03), forced8(0.112)]])
    lines = path.read_text().splitlines()
    second = next(index for index, line in enumerate(lines) if index and line.startswith("time"))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:second] + [lines[second].rsplit(" ", 1)[0]] + lines[second + 1:]) + "\n")
    with pytest.raises(reader.WaveformError, match="missing v\\(injen\\)"):
        reader.read_runs(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n".join(lines[:second + 1]) + "\n")
    with pytest.raises(reader.WaveformError, match="no waveforms"):
        reader.read_runs(empty)
