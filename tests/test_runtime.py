# ==================================================================
# test_runtime.py  seconds per bench run
# ==================================================================
import os

import pytest

from melcor import runtime


def make_run(spec, bench, name, start, end):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_known_seconds_per_bench(tmp_path):
    make_run(tmp_path, "ratio", "tt", 1000.0, 1030.0)
    make_run(tmp_path, "ratio", "tt_sample_1", 1000.0, 1010.0)
    make_run(tmp_path, "decide", "tt", 2000.0, 2120.0)
    table = runtime.bench_table(tmp_path)
    assert table["ratio"] == pytest.approx([30.0, 10.0])
    assert table["decide"] == pytest.approx([120.0])
    text = runtime.markdown(table)
    lines = text.splitlines()
    assert lines[2].startswith("| decide | 1 | 120.0 | 120.0 | 2.0 |")
    assert lines[3].startswith("| ratio | 2 | 20.0 | 30.0 | 0.7 |")
    assert lines[-1] == "| all | 3 | | | 2.7 |"


def test_larger_bench_listed_first_either_order(tmp_path):
    make_run(tmp_path, "aaa", "tt", 0.0, 5.0)
    make_run(tmp_path, "zzz", "tt", 0.0, 50.0)
    assert runtime.markdown(runtime.bench_table(tmp_path)).splitlines()[2].startswith("| zzz |")
    other = tmp_path / "other"
    make_run(other, "aaa", "tt", 0.0, 50.0)
    make_run(other, "zzz", "tt", 0.0, 5.0)
    assert runtime.markdown(runtime.bench_table(other)).splitlines()[2].startswith("| aaa |")


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "ratio", "tt", 0.0, 1.0)
    (tmp_path / "ratio" / "tt" / "run.log").unlink()
    with pytest.raises(runtime.FolderError):
        runtime.bench_table(tmp_path)


def test_log_before_deck_fails(tmp_path):
    make_run(tmp_path, "ratio", "tt", 100.0, 50.0)
    with pytest.raises(runtime.FolderError):
        runtime.bench_table(tmp_path)


def test_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(runtime.FolderError):
        runtime.bench_table(tmp_path)
    with pytest.raises(runtime.FolderError):
        runtime.bench_table(tmp_path / "absent")
    assert runtime.main([str(tmp_path / "absent")]) == 1


def test_command_bench_folder(tmp_path):
    folder = tmp_path / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m melcor.loop\n")
    (folder / "command.log").write_text("pm_deg = 64\n")
    os.utime(folder / "command.log.cmd", (100.0, 100.0))
    os.utime(folder / "command.log", (132.0, 132.0))
    assert runtime.bench_table(tmp_path)["loop"] == pytest.approx([32.0])
