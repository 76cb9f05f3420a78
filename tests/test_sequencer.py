import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_testbench(tmp_path, design):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / "sequencer_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, design),
         str(ROOT / "tests" / "sequencer_tb.sv")],
        check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True,
                            capture_output=True, text=True, timeout=300)
    return result.stdout


def figure(log, name):
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed exactly once"
    return int(found[0])


def test_sequencer_testbench_passes(tmp_path):
    log = run_testbench(tmp_path, [ROOT / "rtl" / "sequencer.sv"])
    assert figure(log, "failures") == 0, log
    assert figure(log, "unknown_outputs") == 0, log


def test_gate_level_netlist_passes_the_testbench(tmp_path):
    # the netlist that the whole-macro benches run in Icarus
    netlist = ROOT / "build" / "sequencer_gl.v"
    models = ROOT / "build" / "sg13g2_stdcell_models.v"
    assert netlist.exists() and models.exists(), "run make all first"
    primitives = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"
    log = run_testbench(tmp_path, [ROOT / "rtl" / "timescale.v", netlist, models, primitives])
    assert figure(log, "failures") == 0, log
    assert figure(log, "unknown_outputs") == 0, log
