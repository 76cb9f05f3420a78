import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_testbench(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "tests" / "sequencer_tb.sv")],
        check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True,
                            capture_output=True, text=True, timeout=300)
    return result.stdout


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed exactly once"
    return int(found[0])


def test_sequencer_testbench_passes(tmp_path):
    log = run_testbench(tmp_path)
    assert figure(log, "failures") == 0, log
    assert figure(log, "unknown_outputs") == 0, log
