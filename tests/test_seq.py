# ==================================================================
# test_seq.py  sequencer bench in Icarus
# ==================================================================
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).parent.parent


def test_sequencer_bench(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on PATH"
    image = tmp_path / "seq_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(ROOT / "rtl/seq.sv"), str(ROOT / "tb/seq_tb.sv")],
                   check=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, run.stdout
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0, run.stdout
    assert passed >= 9


def run_reset_test(tmp_path, source):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on PATH"
    design = tmp_path / "seq.sv"
    design.write_text(source)
    image = tmp_path / "reset_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(design), str(ROOT / "tb/reset_tb.sv")],
                   check=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    counts = {}
    for name in ("reset_unknown", "reset_unsafe"):
        match = re.search(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
        assert match, run.stdout
        counts[name] = int(match.group(1))
    return counts


def test_reset_test_passes_the_sequencer(tmp_path):
    source = (ROOT / "rtl/seq.sv").read_text()
    assert run_reset_test(tmp_path, source) == {"reset_unknown": 0, "reset_unsafe": 0}


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    source = (ROOT / "rtl/seq.sv").read_text()
    line = "      exp_flag  <= 1'b0;\n"
    assert source.count(line) == 1
    counts = run_reset_test(tmp_path, source.replace(line, ""))
    # unknown at the assertion and at each of 128 clocks held in reset, known after release
    assert counts == {"reset_unknown": 129, "reset_unsafe": 0}


def test_reset_test_counts_an_output_reset_to_one(tmp_path):
    source = (ROOT / "rtl/seq.sv").read_text()
    line = "      g8        <= 1'b0;\n"
    assert source.count(line) == 1
    counts = run_reset_test(tmp_path, source.replace(line, "      g8        <= 1'b1;\n"))
    assert counts["reset_unknown"] == 0
    assert counts["reset_unsafe"] >= 129
