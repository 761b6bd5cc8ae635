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
    late = dict(signal, **{"v(out)": spec["out"], "v(exp)": LOGIC if spec["gain"] == 8 else 0.0})
    points = [(start + 1e-9, before), (start + 16 * reader.CLOCK, before), (start + 16.5 * reader.CLOCK, signal),
              (start + 39 * reader.CLOCK, signal), (start + 39.5 * reader.CLOCK, late), (start + ROW - 1e-9, late)]
    return [(time, dict(control, **values)) for time, values in points]


def write_rows(path, specs):
    names = ["v(col)", "v(fd)", "v(out)", "v(exp)", "v(vref)", "v(qset)", "v(tm)", "v(fg1)", "v(fg8)",
             "v(vinj)", "v(injen)"]
    lines = ["time " + " ".join(names)]
    for index, spec in enumerate(specs):
        for time, values in row_points(index, spec):
            lines.append(f"{time:.12e} " + " ".join(f"{values[name]:.9f}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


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


def test_column_exact_rows_read_zero(tmp_path):
    specs = [WARMUP] + dark_rows() + [automatic(0.0, 8), automatic(0.03, 8), automatic(0.4, 1), automatic(0.78, 1)]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0.0016, 0.004), (0.004, 0.0016)])
def test_column_worst_error_in_either_order(tmp_path, order):
    # 4 mV off on one row is 0.5 % FS; 1.6 mV on the other is 0.2 %
    specs = [WARMUP] + dark_rows() + [automatic(0.4, 1, order[0]), automatic(0.03, 8, order[1])]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == pytest.approx(0.5, abs=1e-4)


def test_column_offsets_are_taken_per_gain(tmp_path):
    # a dark offset of 20 mV at gain 8 is 2.5 mV pixel-referred: read against the gain-1 dark row it
    # would show as an error
    specs = [WARMUP] + dark_rows(dark1=0.0, dark8=0.02) + [automatic(0.03, 8, dark1=0.0, dark8=0.02)]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("dark1, dark8", [(0.004, 0.020), (0.020, 0.004)])
def test_range_step_from_the_dark_strobe_samples(tmp_path, dark1, dark8):
    # dark offsets against VREF: dark8 / 8 - dark1, pixel-referred, in mV, either way round
    specs = [WARMUP] + dark_rows(dark1, dark8) + [automatic(0.4, 1, dark1=dark1, dark8=dark8)]
    assert figures(tmp_path, "column", specs)["range_step_mV"] == pytest.approx((dark8 / 8 - dark1) * 1000, abs=1e-4)


def test_column_wrong_gain_fails_the_row(tmp_path):
    specs = [WARMUP] + dark_rows() + [automatic(0.03, 1)]
    assert figures(tmp_path, "column", specs)["err_pct_fs"] == 100.0


def test_ramp_counts_clips_and_wrong_decisions(tmp_path):
    clipped = automatic(0.09, 8)
    clipped["out"] = VREF + 0.95
    specs = [WARMUP] + dark_rows() + [automatic(0.03, 8), automatic(0.06, 1), automatic(0.08, 8),
                                      automatic(0.2, 8), clipped, automatic(0.5, 1)]
    result = figures(tmp_path, "ramp", specs)
    # 0.06 and 0.08 lie inside the band; 0.2 at gain 8 is wrong and clipped too
    assert result["wrong_decisions"] == 1
    assert result["clipped"] == 2
    assert result["points"] == 6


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


def test_ratio_refuses_a_row_at_gain_1(tmp_path):
    bad = {"forced": 8, "step": 0.08, "out_gain1": 1.28, "out": 1.28, "gain": 1}
    good = {"forced": 8, "step": 0.02, "out_gain1": 1.22, "out": 1.36, "gain": 8}
    with pytest.raises(reader.WaveformError, match="came out at gain 1"):
        figures(tmp_path, "ratio", [WARMUP, good, bad])


def test_inl_endpoint_fit_of_a_bow(tmp_path):
    # out = x - 0.05 (x/0.8)^2 ... a bow of 12.5 mV at mid-scale against the endpoint line
    specs = [WARMUP]
    for index in range(17):
        x = 0.05 * index
        out = VREF + 0.85 * x - 0.05 * (x / 0.8) * (1 - x / 0.8)
        specs.append({"forced": 1, "level": x, "step": 0.85 * x, "fd_step": x, "out_gain1": out, "out": out,
                      "gain": 1})
    result = figures(tmp_path, "inl", specs)
    assert result["inl_pct_fs"] == pytest.approx(0.0125 / 0.8 * 100, rel=1e-3)
    assert result["fd_gain"] == pytest.approx(0.85, rel=1e-6)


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


def test_missing_dark_row_fails(tmp_path):
    with pytest.raises(reader.WaveformError, match="no dark row at forced gain 8"):
        figures(tmp_path, "column", [WARMUP, dark_rows()[0], automatic(0.4, 1)])


def test_warmup_alone_fails(tmp_path):
    with pytest.raises(reader.WaveformError, match="no complete row"):
        figures(tmp_path, "column", [WARMUP])


def test_garbled_files_fail(tmp_path):
    path = write_rows(tmp_path / "rows.txt", [WARMUP] + dark_rows() + [automatic(0.4, 1)])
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
    path = write_rows(tmp_path / "rows.txt", [WARMUP] + dark_rows() + [automatic(0.4, 1)])
    assert reader.main(["column", str(path)]) == 2
    assert reader.main(["column", str(path), "--logic", "1.2"]) == 0
    assert "err_pct_fs = 0" in capsys.readouterr().out
