import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
    "sg13g2_stdcell" / "verilog"

sys.path.insert(0, str(ROOT / "rtl"))
import cell_models  # noqa: E402
import xspice_view  # noqa: E402


def card_lines(text):
    """Cards of a SPICE text with their + continuations joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


# KNOWN ANSWER
def test_small_netlist_maps_to_primitives():
    text = xspice_view.convert((CASES / "two_gates_one_flop.v").read_text(), subckt="tiny_xspice")
    cards = card_lines(text)
    assert ".subckt tiny_xspice VDD VSS clk reset_n a0 a1 b sel q y" in cards
    assert "a_1_ [~d_a_1 d_b] d__0_ gate_nand" in cards
    assert "a_2__0 [d__0_ d_a_0] d__2__a gate_and" in cards
    assert "a_2__1 [d__2__a d_sel] d_y gate_nor" in cards
    # d_dff ports: data clk set reset out nout, reset active high
    assert "a_3_ d_y d_clk null ~d_reset_n d_q null flop" in cards
    assert len([card for card in cards if card.startswith("a_")]) == 4

    assert "ain [clk reset_n a0 a1 b sel] [d_clk d_reset_n d_a_0 d_a_1 d_b d_sel] core_in" in cards
    assert "aout [d_q d_y] [b_q b_y] core_out" in cards
    assert "xbq q b_q VDD VSS sg13g2_buf_1" in cards
    assert "cin_sel sel VSS 3f" in cards
    assert not any(card.startswith("cin_a") for card in cards)

    models = [card for card in cards if card.startswith(".model")]
    assert {model.split()[1] for model in models} == {
        "core_in", "core_out", "flop", "gate_and", "gate_nand", "gate_nor"}
    for model in models:
        if model.split()[1] in ("flop", "gate_and", "gate_nand", "gate_nor"):
            delays = re.findall(r"(?:rise|fall|clk|set|reset)_delay=([^ )]+)", model)
            assert delays and all(value.endswith("p") for value in delays), model
    assert "d_dff(" in next(model for model in models if model.split()[1] == "flop")


def test_unknown_cell_fails():
    with pytest.raises(xspice_view.NetlistError, match=r"line 24: no XSPICE function for cell sg13g2_mux4_1"):
        xspice_view.convert((CASES / "unknown_cell.v").read_text())


def test_garbled_line_fails():
    with pytest.raises(xspice_view.NetlistError, match=r"line 24: unreadable pin connection in _2_"):
        xspice_view.convert((CASES / "garbled_line.v").read_text())


def test_wrong_pin_name_fails():
    text = (CASES / "two_gates_one_flop.v").read_text().replace(".A_N(a[1])", ".A(a[1])")
    with pytest.raises(xspice_view.NetlistError, match="pins of _1_"):
        xspice_view.convert(text)


def test_undriven_net_fails():
    text = (CASES / "two_gates_one_flop.v").read_text().replace(".Y(_0_)", ".Y(_9_)")
    text = text.replace("wire _0_;", "wire _0_;\n  wire _9_;")
    with pytest.raises(xspice_view.NetlistError, match="without a driver: _0_"):
        xspice_view.convert(text)


# KIT MODELS
def evaluate(function, values):
    """Outputs of a combinational cell's primitives, for pin values 0 and 1."""
    nets = dict(values)

    def read(pin):
        return 1 - nets[pin[1:]] if pin.startswith("~") else nets[pin]

    for kind, pins, output in function:
        bits = [read(pin) for pin in pins]
        result = {"inverter": lambda: 1 - bits[0], "buffer": lambda: bits[0],
                  "and": lambda: int(all(bits)), "nand": lambda: 1 - int(all(bits)),
                  "or": lambda: int(any(bits)), "nor": lambda: 1 - int(any(bits)),
                  "xor": lambda: sum(bits) % 2, "xnor": lambda: 1 - sum(bits) % 2,
                  "pullup": lambda: 1, "pulldown": lambda: 0}[kind]()
        nets[output] = result
    return nets


def kit_cells():
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    found = []
    for name, body in re.findall(r"^module\s+(sg13g2_\w+)\s*\((.*?)^endmodule", text, re.M | re.S):
        try:
            function = xspice_view.cell_function(name)
        except xspice_view.NetlistError:
            continue
        inputs = re.findall(r"^\s*input\s+([^;]+);", body, re.M)
        outputs = re.findall(r"^\s*output\s+([^;]+);", body, re.M)
        split = lambda lines: [pin.strip() for line in lines for pin in line.split(",")]
        found.append((name, function, split(inputs), split(outputs)))
    return found


FLOP_STEPS = [  # (D, CLK, RESET_B)
    (1, 0, 0), (1, 1, 0), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 1, 1),
    (1, 1, 1), (1, 0, 1), (1, 1, 1), (1, 1, 0), (0, 1, 1), (0, 0, 1), (1, 0, 1), (1, 1, 1),
]


def flop_model(function, steps):
    """Q after each step of a d_dff with the table's pin mapping."""
    (kind, (data, clock, reset), outputs), = function
    assert kind == "dff"
    q, last_clock, trace = 0, None, []
    for d, clk, reset_b in steps:
        nets = {"D": d, "CLK": clk, "RESET_B": reset_b}
        read = lambda pin: 1 - nets[pin[1:]] if pin.startswith("~") else nets[pin]
        if read(reset):
            q = 0
        elif last_clock == 0 and read(clock) == 1:
            q = read(data)
        last_clock = read(clock)
        trace.append({outputs.split()[0]: q, **({outputs.split()[1]: 1 - q} if " " in outputs else {})})
    return trace


def test_cell_functions_match_the_kit_models(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    cells = kit_cells()
    bases = {re.fullmatch(r"sg13g2_([a-z0-9]+?)(?:_\d+)?", name)[1] for name, *_ in cells}
    assert bases == set(xspice_view.CELLS), "a table entry has no kit cell"

    bench = ["`timescale 1ns / 1ps", "module cells_tb;"]
    expected = []
    for number, (name, function, inputs, outputs) in enumerate(cells):
        bench.append(f"  reg [{max(len(inputs), 1) - 1}:0] in{number} = 0;")
        bench.append(f"  wire [{len(outputs) - 1}:0] out{number};")
        pins = [f".{pin}(in{number}[{index}])" for index, pin in enumerate(inputs)]
        pins += [f".{pin}(out{number}[{index}])" for index, pin in enumerate(outputs)]
        bench.append(f"  {name} cell{number} ({', '.join(pins)});")
    bench.append("  initial begin")
    for number, (name, function, inputs, outputs) in enumerate(cells):
        if function[0][0] == "dff":
            steps = [dict(zip(("D", "CLK", "RESET_B"), step)) for step in FLOP_STEPS]
            for step, outputs_now in zip(steps, flop_model(function, FLOP_STEPS)):
                bits = "".join(str(step[pin]) for pin in reversed(inputs))
                bench.append(f"    in{number} = {len(inputs)}'b{bits}; #1;")
                bench.append(f'    $display("{name} %b %b", in{number}, out{number});')
                expected.append(f"{name} {bits} " + "".join(str(outputs_now[pin]) for pin in reversed(outputs)))
            continue
        for values in itertools.product((0, 1), repeat=len(inputs)):
            nets = evaluate(function, dict(zip(inputs, values)))
            bits = "".join(str(value) for value in reversed(values)) or "0"
            bench.append(f"    in{number} = {max(len(inputs), 1)}'b{bits}; #1;")
            bench.append(f'    $display("{name} %b %b", in{number}, out{number});')
            expected.append(f"{name} {bits} " + "".join(str(nets[pin]) for pin in reversed(outputs)))
    bench += ["    $finish;", "  end", "endmodule"]

    models = tmp_path / "models.v"
    models.write_text(cell_models.strip((KIT_VERILOG / "sg13g2_stdcell.v").read_text()))
    (tmp_path / "cells_tb.v").write_text("\n".join(bench) + "\n")
    image = tmp_path / "cells_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tmp_path / "cells_tb.v"), str(models),
                    str(KIT_VERILOG / "sg13g2_udp.v")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    printed = [line for line in result.stdout.splitlines() if line.startswith("sg13g2_")]
    assert len(printed) == len(expected)
    wrong = [f"{got} (expected {want})" for got, want in zip(printed, expected) if got != want]
    assert not wrong, "\n".join(wrong[:20])


# SEQUENCER
def test_sequencer_view_has_the_icarus_view_ports():
    netlist = ROOT / "build" / "sequencer_gl.v"
    assert netlist.exists(), "run make all first"
    text = xspice_view.convert(netlist.read_text())
    ports = card_lines(text)[1].split()[2:]
    icarus = card_lines((ROOT / "benches" / "sequencer_icarus.sp").read_text())
    subckt = next(card for card in icarus if card.startswith(".subckt sequencer_icarus"))
    assert ports == subckt.split()[2:]
