# ==================================================================
# test_crossings.py  crossings writer: runs read, limits quoted, markers kept
# ==================================================================
from melcor.crossings import BEGIN, END, fill, quote, read_run, render


def _run(folder, bench, corner, text, time="61.5 1.5 70.0\n"):
    (folder / f"{bench}.{corner}.log").write_text(text)
    (folder / f"{bench}.{corner}.time").write_text(time)


def test_reads_figures_exit_and_cpu(tmp_path):
    _run(tmp_path, "ratio", "x_fs_cold",
         "ratio x_fs_cold: gain1=1.0002, gain8=7.9877, gain_ratio=7.9863, range_step_mv=-0.32\nexit 0\n")
    run = read_run(tmp_path, "ratio", "x_fs_cold")
    assert run["state"] == "ran"
    assert run["figures"]["gain_ratio"] == "7.9863"
    assert run["cpu"] == 63.0


def test_a_run_that_stopped_says_so(tmp_path):
    _run(tmp_path, "decide", "x_fs_cold", "error: timestep too small\nexit 1\n")
    run = read_run(tmp_path, "decide", "x_fs_cold")
    assert run["state"] == "exit 1"
    assert "timestep too small" in run["tail"]
    assert read_run(tmp_path, "loop", "x_fs_cold")["state"] == "not run"


def test_quotes_the_limits_as_written():
    assert quote({"min": 7.88, "max": 8.12}) == "at least 7.88, at most 8.12"
    assert quote({"max": 0.1, "unit": "%"}) == "at most 0.1 %"


def test_render_names_every_crossing_and_fill_keeps_the_rest(tmp_path):
    _run(tmp_path, "loop", "x_fs_cold", "loop x_fs_cold: pm_deg=66.1\nexit 0\n")
    block = render(tmp_path, "2026-12-23", ["x_fs_cold"], ["loop"], "make crossings")
    assert "| x_fs_cold | fs, -40 C, VDDA 3.6 V, VDDD 1.08 V, typical passives |" in block
    assert "| loop | pm_deg | stability | at least 60 deg |" in block
    assert "| loop | pm_deg 66.1 | 63.0 | ran |" in block
    assert "the column benches simulate the extracted core" in block
    document = f"# Title\n\n{BEGIN}\nSTALE\n{END}\n\n## Outcome\nkept\n"
    result = fill(document, block)
    assert "STALE" not in result and result.endswith("## Outcome\nkept\n")
