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
