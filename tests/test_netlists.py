import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

PORTS = {
    "bias_reference": "EN_H READY_H VBN VBP VCTL VSS",
    "peak_detector": "PA PB RUN_H PEAK_H FALL_H VBN VBP VCTL VSS",
    "charge_comparator": "VSTO EN_H FULL_H VBN VBP VCTL VSS",
    "zero_current_sensor": "LY VSTO EN_H AZ_H PBAT_G TRIP_H VBN VBP VCTL VSS",
    "level_up": "IN OUT_H VDD VCTL VSS",
    "level_down": "IN_H OUT VDD VSS",
    "supervisor": "VDD EN_H READY_H ENTRY_DONE_H PBAT_G PINV_G SAFE_H FAULT_H VBN VBP VCTL VSS",
    "safe_entry": ("SAFE_H SAX_H SBX_H SAY_H SBY_H NX_H PA PB SAX_G SBX_G SAY_G SBY_G NX_G NY_G "
                   "SAX_S SBX_S SAY_S SBY_S NX_S DONE_H TAKEN_H VCTL VSS"),
}


def subckt_ports(path, name):
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"{path} has no subcircuit {name}"
    return [word for word in match[1].split() if "=" not in word]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_leaf_cell_ports(cell):
    netlist = ROOT / "build" / "cells" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is not built; run make netlists"
    assert subckt_ports(netlist, cell) == PORTS[cell].split()


def test_power_stage_ports():
    ports = subckt_ports(ROOT / "spice" / "power_stage.sp", "power_stage")
    assert ports == ("PA PB LX LY VSTO VCTL VSS SAX_H SBX_H SAY_H SBY_H NX_H NY_H PBAT_H PINV_H "
                     "SAFE_H TRIP_H PBAT_G PINV_G ENTRY_DONE_H SAFE_TAKEN_H").split()


def test_sequencer_ports():
    netlist = ROOT / "build" / "sequencer.spice"
    assert netlist.exists(), f"{netlist} is not built; run make sequencer"
    ports = subckt_ports(netlist, "sequencer")
    assert ports[:3] == ["VDD", "VSS", "clk"]
    assert ports[-2:] == ["clk_req", "full"]
    assert len(ports) == 32


def test_every_leaf_cell_is_listed():
    listed = set()
    for name in ("macro.toml",):
        config = tomllib.loads((ROOT / "signoff" / "common" / name).read_text())
        listed |= {cell["name"] for cell in config["cell"]}
    drawn = {path.stem for path in (ROOT / "cells").glob("*.sch")}
    assert drawn == listed
