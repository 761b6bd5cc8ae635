# ==================================================================
# test_equivalence.py  short against whole: floors, tolerance, bad runs
# ==================================================================
import pytest

from melcor import equivalence

RATIO = {"figure": "gain_ratio", "whole": "ratio", "short": "ratio_core", "corners": ("tt",),
         "pixel": equivalence._ratio_pixel, "rows": None}
DECIDE = {"figure": "trip_err_mV", "whole": "decide", "short": "decide_core",
          "corners": ("ff_hot",), "pixel": equivalence._decide_pixel, "rows": 8}


def _run(folder, bench, setting, corner, run_log="", post_log=None, exit_code=0, time="5.5 0.5 6.2\n"):
    name = f"{bench}.{setting}.{corner}"
    (folder / f"{name}.log").write_text(f"{bench} {corner}: ...\nexit {exit_code}\n")
    (folder / f"{name}.time").write_text(time)
    run = folder / name / "spec" / bench / f"{corner}_at"
    run.mkdir(parents=True)
    (run / "run.log").write_text(run_log)
    if post_log is not None:
        (run / "post.log").write_text(post_log)


def _ratio_runs(folder, whole, short):
    """whole: {setting: (gain_ratio, gain_ratio_strobe)}, short: {setting: gain_ratio}."""
    for setting, (raw, strobe) in whole.items():
        _run(folder, "ratio", setting, "tt", "No. of Data Rows : 3\n",
             f"# run 0 row 1\ngain_ratio = {raw}\ngain_ratio_strobe = {strobe}\n")
    for setting, raw in short.items():
        _run(folder, "ratio_core", setting, "tt", "", f"gain_ratio = {raw}\ngain_ratio_strobe = {raw}\n")


def test_ratio_floor_tolerance_and_pixel_part(tmp_path):
    # whole: strobe-read 7.9830 tight, 7.9836 at ci (0.0006), 7.9828 at half step (0.0002)
    # short: 7.9829 tight, 7.9826 at ci (0.0003), 7.9833 at half step (0.0004)
    _ratio_runs(tmp_path, {"tight": (7.9858, 7.9830), "ci": (7.9870, 7.9836), "step": (7.9855, 7.9828)},
                {"tight": 7.9829, "ci": 7.9826, "step": 7.9833})
    row = equivalence.compare(tmp_path, RATIO, "tt")
    assert row["difference"] == pytest.approx(-0.0029, abs=1e-9)
    assert row["pixel"] == pytest.approx(-0.0028, abs=1e-9)
    assert row["residue"] == pytest.approx(-0.0001, abs=1e-9)
    assert row["whole_floor"] == pytest.approx((0.0006, 0.0002, 0.0006), abs=1e-9)
    assert row["short_floor"] == pytest.approx((0.0003, 0.0004, 0.0004), abs=1e-9)
    assert row["tolerance"] == pytest.approx(0.0010, abs=1e-9)
    assert row["equal"]
    assert len(row["runs"]) == 6 and row["runs"][0]["cpu"] == pytest.approx(6.0)


def test_ratio_outside_the_tolerance_is_not_equal(tmp_path):
    _ratio_runs(tmp_path, {"tight": (7.9858, 7.9850), "ci": (7.9858, 7.9851), "step": (7.9858, 7.9850)},
                {"tight": 7.9829, "ci": 7.9829, "step": 7.9830})
    row = equivalence.compare(tmp_path, RATIO, "tt")
    assert row["tolerance"] == pytest.approx(0.0002, abs=1e-9)
    assert not row["equal"]


def _decide_runs(folder, whole, short):
    """whole: {setting: (trip_err_mV, dark_mV)}, short: {setting: trip_err_mV}."""
    for setting, (trip, dark) in whole.items():
        _run(folder, "decide", setting, "ff_hot",
             f"final = 0.0625\ndark_mV = {dark}\ntrip_mV = 70\ntrip_err_mV = {trip}\n")
    for setting, trip in short.items():
        _run(folder, "decide_core", setting, "ff_hot", f"final               =  7.000000e-02\ntrip_mV = 70\n"
             f"trip_err_mV = {trip}\n")


def test_decide_adds_the_dark_step_and_both_bisection_steps(tmp_path):
    _decide_runs(tmp_path, {"tight": (-12.0, 2.5), "ci": (-12.1, 2.5), "step": (-12.0, 2.4)},
                 {"tight": -9.4, "ci": -9.4, "step": -9.3})
    row = equivalence.compare(tmp_path, DECIDE, "ff_hot")
    assert row["difference"] == pytest.approx(2.6, abs=1e-9)
    assert row["pixel"] == pytest.approx(2.5, abs=1e-9)
    assert row["residue"] == pytest.approx(0.1, abs=1e-9)
    # the whole's floor is that of trip plus dark: -9.5 against -9.6 and -9.6
    assert row["whole_floor"] == pytest.approx((0.1, 0.1, 0.1), abs=1e-9)
    # 17.5 mV / 128 at 70 / 62.5 = 1.12 and at 1 of column step a volt of level
    assert row["resolution"] == pytest.approx(17.5 / 128 * 2.12, abs=1e-9)
    assert row["tolerance"] == pytest.approx(0.1 + 0.1 + 17.5 / 128 * 2.12, abs=1e-9)
    assert row["equal"]


def test_a_missing_failed_or_garbled_run_fails(tmp_path):
    _decide_runs(tmp_path, {"tight": (-12.0, 2.5), "ci": (-12.1, 2.5)}, {"tight": -9.4, "ci": -9.4, "step": -9.3})
    with pytest.raises(equivalence.EquivalenceError, match="decide.step.ff_hot.log: the run is missing"):
        equivalence.compare(tmp_path, DECIDE, "ff_hot")
    _run(tmp_path, "decide", "step", "ff_hot", "trip_err_mV = -12.0\n", exit_code=1)
    with pytest.raises(equivalence.EquivalenceError, match="exit 1"):
        equivalence.compare(tmp_path, DECIDE, "ff_hot")


def test_a_run_without_its_figure_or_time_fails(tmp_path):
    _decide_runs(tmp_path, {"tight": (-12.0, 2.5), "ci": (-12.1, 2.5), "step": (-12.0, 2.4)},
                 {"tight": -9.4, "ci": -9.4})
    _run(tmp_path, "decide_core", "step", "ff_hot", "final = 0.07\ntrip_mV = 70\ntrip_err_mV = nan?\n")
    with pytest.raises(equivalence.EquivalenceError, match="no figure trip_err_mV"):
        equivalence.compare(tmp_path, DECIDE, "ff_hot")
    (tmp_path / "decide_core.step.ff_hot.log").unlink()
    (tmp_path / "decide_core.step.ff_hot.time").unlink()
    import shutil
    shutil.rmtree(tmp_path / "decide_core.step.ff_hot")
    _run(tmp_path, "decide_core", "step", "ff_hot", "final = 0.07\ntrip_mV = 70\ntrip_err_mV = -9.3\n", time="9.0\n")
    with pytest.raises(equivalence.EquivalenceError, match="not user, system and wall seconds"):
        equivalence.compare(tmp_path, DECIDE, "ff_hot")


def test_main_writes_the_table_and_fails_where_not_equal(tmp_path, capsys):
    _ratio_runs(tmp_path, {"tight": (7.9858, 7.9850), "ci": (7.9858, 7.9851), "step": (7.9858, 7.9850)},
                {"tight": 7.9829, "ci": 7.9829, "step": 7.9830})
    _decide_runs(tmp_path, {"tight": (-12.0, 2.5), "ci": (-12.1, 2.5), "step": (-12.0, 2.4)},
                 {"tight": -9.4, "ci": -9.4, "step": -9.3})
    rows = [equivalence.compare(tmp_path, RATIO, "tt"), equivalence.compare(tmp_path, DECIDE, "ff_hot")]
    text = equivalence.render(rows, "2026-12-24", "make equivalence")
    assert "| gain_ratio | tt | 7.9858 | 7.9829 | -0.00290 | -0.00080 | -0.00210 |" in text
    assert "| trip_err_mV | ff_hot | -12 | -9.4 | +2.60000 | +2.50000 | +0.10000 |" in text
    assert "| ratio.tight.tt | 6.0 | 6.2 |" in text
    assert "| all | 72.0 | |" in text
    assert equivalence.main([str(tmp_path / "missing"), str(tmp_path / "t.md"), "--date", "2026-12-24"]) == 2
    assert "the run is missing" in capsys.readouterr().err
