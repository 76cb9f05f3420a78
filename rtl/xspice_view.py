"""Sequencer gate-level netlist as a subcircuit of XSPICE digital primitives."""
import re
import sys

# CELL FUNCTIONS
# Each primitive is (kind, inputs, outputs). Kit pins are in capitals, nets
# inside a cell in lowercase, and a leading ~ inverts an input. Functions follow
# the kit's Verilog models (sg13g2_stdcell.v), and drive strengths share one.
CELLS = {
    "inv": [("inverter", ["A"], "Y")],
    "buf": [("buffer", ["A"], "X")],
    "dlygate4sd1": [("buffer", ["A"], "X")],
    "dlygate4sd2": [("buffer", ["A"], "X")],
    "dlygate4sd3": [("buffer", ["A"], "X")],
    "and2": [("and", ["A", "B"], "X")],
    "and3": [("and", ["A", "B", "C"], "X")],
    "and4": [("and", ["A", "B", "C", "D"], "X")],
    "or2": [("or", ["A", "B"], "X")],
    "or3": [("or", ["A", "B", "C"], "X")],
    "or4": [("or", ["A", "B", "C", "D"], "X")],
    "nand2": [("nand", ["A", "B"], "Y")],
    "nand3": [("nand", ["A", "B", "C"], "Y")],
    "nand4": [("nand", ["A", "B", "C", "D"], "Y")],
    "nor2": [("nor", ["A", "B"], "Y")],
    "nor3": [("nor", ["A", "B", "C"], "Y")],
    "nor4": [("nor", ["A", "B", "C", "D"], "Y")],
    "nand2b": [("nand", ["~A_N", "B"], "Y")],
    "nand3b": [("nand", ["~A_N", "B", "C"], "Y")],
    "nor2b": [("nor", ["A", "~B_N"], "Y")],
    "xor2": [("xor", ["A", "B"], "X")],
    "xnor2": [("xnor", ["A", "B"], "Y")],
    "a21o": [("and", ["A1", "A2"], "a"),
             ("or", ["a", "B1"], "X")],
    "a21oi": [("and", ["A1", "A2"], "a"),
              ("nor", ["a", "B1"], "Y")],
    "a22oi": [("and", ["A1", "A2"], "a"),
              ("and", ["B1", "B2"], "b"),
              ("nor", ["a", "b"], "Y")],
    "a221oi": [("and", ["A1", "A2"], "a"),
               ("and", ["B1", "B2"], "b"),
               ("nor", ["a", "b", "C1"], "Y")],
    "o21ai": [("or", ["A1", "A2"], "a"),
              ("nand", ["a", "B1"], "Y")],
    # The consensus term keeps X steady while S moves with both data inputs high.
    "mux2": [("and", ["A0", "~S"], "a"),
             ("and", ["A1", "S"], "b"),
             ("and", ["A0", "A1"], "c"),
             ("or", ["a", "b", "c"], "X")],
    "dfrbpq": [("dff", ["D", "CLK", "~RESET_B"], "Q")],
    "dfrbp": [("dff", ["D", "CLK", "~RESET_B"], "Q Q_N")],
    "tiehi": [("pullup", [], "L_HI")],
    "tielo": [("pulldown", [], "L_LO")],
}
UNSIZED = ("tiehi", "tielo")

# DELAYS
# Rounded from sg13g2_stdcell_typ_1p20V_25C.lib at light load and 0.17 ns input
# slew: 50 to 90 ps for the simple gates, 140 to 160 ps for a221oi and mux2, and
# 160 ps from CLK or RESET_B to Q of dfrbpq_1. A cell of two levels takes two
# gate delays. XSPICE's own default of 1 ns would stretch every path tenfold.
GATE_DELAY = "50p"
FLOP_DELAY = "110p"     # d_dff adds its rise_delay or fall_delay to this
FLOP_EDGE = "50p"

GATE = f"rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} inertial_delay=true"
MODELS = {
    "inverter": f"d_inverter({GATE})",
    "buffer": f"d_buffer({GATE})",
    "and": f"d_and({GATE})",
    "nand": f"d_nand({GATE})",
    "or": f"d_or({GATE})",
    "nor": f"d_nor({GATE})",
    "xor": f"d_xor({GATE})",
    "xnor": f"d_xnor({GATE})",
    "dff": f"d_dff(clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY}"
           f" rise_delay={FLOP_EDGE} fall_delay={FLOP_EDGE} ic=0)",
    "pullup": "d_pullup",
    "pulldown": "d_pulldown",
}


class NetlistError(ValueError):
    pass


# VERILOG READER
IDENT = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET = re.compile(rf"\s*({IDENT})\s*(?:\[\s*(\d+)\s*\])?\s*")
CONSTANT = re.compile(r"\s*1'[bh]([01])\s*")
DECLARATION = re.compile(rf"(input|output|wire) (?:\[(\d+):(\d+)\] )?({IDENT}(?: ?, ?{IDENT})*)")
INSTANCE = re.compile(rf"({IDENT}) ({IDENT}) ?\((.*)\)")
PIN = re.compile(rf"\s*\.({IDENT})\s*\(([^()]*)\)\s*")


def statements(text):
    """(line number, statement) pairs, without comments and attributes."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    for piece in text.split(";"):
        start = line + piece[:len(piece) - len(piece.lstrip())].count("\n")
        line += piece.count("\n")
        words = " ".join(piece.split())
        # endmodule takes no semicolon, so it leads the piece after the last statement
        if words.startswith("endmodule"):
            words = words[len("endmodule"):].strip()
            start = line
        if words:
            yield start, words


def read_netlist(text):
    """Module name, input and output ports, instances and assigns of a flat Yosys netlist."""
    module = None
    ports = []
    widths = {}
    directions = {}
    instances = []
    assigns = []
    references = []

    def net(text):
        constant = CONSTANT.fullmatch(text)
        if constant:
            return int(constant[1])
        match = NET.fullmatch(text)
        if not match:
            raise NetlistError(f"unreadable net: {text.strip()[:40]}")
        name = match[1].lstrip("\\")
        index = None if match[2] is None else int(match[2])
        references.append((line, name, index))
        return name if index is None else f"{name}[{index}]"

    for line, words in statements(text):
        try:
            if words.startswith("module "):
                if module is not None:
                    raise NetlistError("more than one module")
                match = re.fullmatch(rf"module ({IDENT}) ?\((.*)\)", words)
                if not match:
                    raise NetlistError("unreadable module header")
                module = match[1]
                ports = [port.strip() for port in match[2].split(",")]
                continue
            if module is None:
                raise NetlistError("statement outside a module")
            match = DECLARATION.fullmatch(words)
            if match:
                kind, high, low, names = match.groups()
                for name in re.split(r" ?, ?", names):
                    widths[name.lstrip("\\")] = None if high is None else (int(high), int(low))
                    if kind != "wire":
                        directions[name.lstrip("\\")] = kind
                continue
            if words.startswith("inout "):
                raise NetlistError("inout ports are not supported")
            if words.startswith("assign "):
                match = re.fullmatch(r"assign (.+?) ?= ?(.+)", words)
                if not match:
                    raise NetlistError("unreadable assign")
                target = net(match[1])
                if isinstance(target, int):
                    raise NetlistError("assign to a constant")
                assigns.append((line, target, net(match[2])))
                continue
            match = INSTANCE.fullmatch(words)
            if not match:
                raise NetlistError(f"unreadable statement: {words[:60]}")
            cell, name, body = match.groups()
            pins = {}
            for piece in body.split(","):
                pin = PIN.fullmatch(piece)
                if not pin:
                    raise NetlistError(f"unreadable pin connection in {name}: {piece.strip()[:40]}")
                if pin[1] in pins:
                    raise NetlistError(f"pin {pin[1]} of {name} connected twice")
                pins[pin[1]] = net(pin[2]) if pin[2].strip() else None
            instances.append((line, cell, name.lstrip("\\"), pins))
        except NetlistError as error:
            raise NetlistError(f"line {line}: {error}") from None

    if module is None:
        raise NetlistError("no module found")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    for line, name, index in references:
        if name not in widths:
            raise NetlistError(f"line {line}: net {name} is not declared")
        width = widths[name]
        if (index is None) != (width is None) or index is not None and not min(width) <= index <= max(width):
            raise NetlistError(f"line {line}: net {name} used with the wrong width")
    inputs = [(port, widths[port]) for port in ports if directions[port] == "input"]
    outputs = [(port, widths[port]) for port in ports if directions[port] == "output"]
    return module, inputs, outputs, instances, assigns


# SUBCIRCUIT WRITER
def port_bits(name, width):
    """Verilog bits and SPICE pin names of a port, buses from bit 0 up."""
    if width is None:
        return [(name, name)]
    low, high = sorted(width)
    return [(f"{name}[{index}]", f"{name}{index}") for index in range(low, high + 1)]


def cell_function(cell):
    match = re.fullmatch(r"sg13g2_([a-z0-9]+?)(?:_(\d+))?", cell)
    if not match or match[1] not in CELLS or (match[2] is None) != (match[1] in UNSIZED):
        raise NetlistError(f"no XSPICE function for cell {cell}")
    return CELLS[match[1]]


def kit_pins(function):
    """Input and output pins of a cell, from its primitives."""
    inputs = {pin.lstrip("~") for _, pins, _ in function for pin in pins}
    outputs = {pin for _, _, pins in function for pin in pins.split()}
    return ({pin for pin in inputs if pin[0].isupper()},
            {pin for pin in outputs if pin[0].isupper()})


def convert(text, subckt="sequencer_xspice"):
    """SPICE text of the subcircuit for a Yosys netlist."""
    module, inputs, outputs, instances, assigns = read_netlist(text)
    input_bits = [bit for name, width in inputs for bit in port_bits(name, width)]
    output_bits = [bit for name, width in outputs for bit in port_bits(name, width)]
    names = {}
    drivers = {}
    used = set()

    def node(net):
        if isinstance(net, int):
            raise NetlistError("constant on a cell pin, where Yosys places tie cells")
        spice = "d_" + re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))
        if names.setdefault(spice, net) != net:
            raise NetlistError(f"nets {names[spice]} and {net} share the node name {spice}")
        return spice

    def drive(net, what):
        if net in drivers:
            raise NetlistError(f"net {net} driven by {drivers[net]} and {what}")
        drivers[net] = what

    for net, _ in input_bits:
        drive(net, "an input port")

    lines = []
    for line, cell, name, pins in instances:
        try:
            lines += instance(cell, name, pins, node, drive, used)
        except NetlistError as error:
            raise NetlistError(f"line {line}: {error}") from None

    # Yosys writes an assign where one net drives another or a port is constant
    for line, target, source in assigns:
        try:
            drive(target, "an assign")
            label = "a" + node(target)
            if isinstance(source, int):
                lines.append(f"{label} {node(target)} {'pullup' if source else 'pulldown'}")
            else:
                used.add(source)
                lines.append(f"{label} {node(source)} {node(target)} gate_buffer")
        except NetlistError as error:
            raise NetlistError(f"line {line}: {error}") from None

    used.update(net for net, _ in output_bits)
    undriven = sorted(net for net in used if net not in drivers)
    if undriven:
        raise NetlistError(f"nets without a driver: {', '.join(undriven)}")
    return write_subckt(subckt, module, input_bits, output_bits, lines, node)


def instance(cell, name, pins, node, drive, used):
    """Primitive cards of one cell instance."""
    function = cell_function(cell)
    inputs, outputs = kit_pins(function)
    if set(pins) != inputs | outputs:
        raise NetlistError(f"pins of {name} ({cell}) are not the kit's {', '.join(sorted(inputs | outputs))}")
    for pin in sorted(inputs):
        if pins[pin] is None:
            raise NetlistError(f"input {pin} of {name} is not connected")
        used.add(pins[pin])
    flop = function[0][0] == "dff"
    for pin in sorted(outputs):
        if pins[pin] is not None:
            drive(pins[pin], name)
        elif not flop:
            raise NetlistError(f"output {pin} of {name} is not connected")
    base = "a" + re.sub(r"[^A-Za-z0-9_]", "_", name)

    def terminal(pin):
        inverted = "~" if pin.startswith("~") else ""
        pin = pin.lstrip("~")
        if not pin[0].isupper():
            return inverted + node(f"{name}.{pin}")
        return "null" if pins[pin] is None else inverted + node(pins[pin])

    cards = []
    for number, (kind, cell_inputs, cell_outputs) in enumerate(function):
        label = base if len(function) == 1 else f"{base}_{number}"
        ins = [terminal(pin) for pin in cell_inputs]
        outs = [terminal(pin) for pin in cell_outputs.split()]
        if kind == "dff":
            data, clock, reset = ins
            outs += ["null"] * (2 - len(outs))
            cards.append(f"{label} {data} {clock} null {reset} {outs[0]} {outs[1]} flop")
        elif kind in ("pullup", "pulldown"):
            cards.append(f"{label} {outs[0]} {kind}")
        elif kind in ("inverter", "buffer"):
            cards.append(f"{label} {ins[0]} {outs[0]} gate_{kind}")
        else:
            cards.append(f"{label} [{' '.join(ins)}] {outs[0]} gate_{kind}")
    return cards


def write_subckt(subckt, module, input_bits, output_bits, lines, node):
    input_pins = [pin for _, pin in input_bits]
    output_pins = [pin for _, pin in output_bits]
    scalar = [pin for net, pin in input_bits if "[" not in net]
    kinds = sorted({line.split()[-1] for line in lines})

    out = [f"* {module}: gate-level netlist as XSPICE primitives behind bridges,"
           " with kit buffers into the level shifters"]
    out += card(f".subckt {subckt}", ["VDD", "VSS"] + input_pins + output_pins)

    out += ["", "* CORE INPUTS",
            "* One threshold at half the core supply keeps a slow edge from clocking twice."]
    out += card("ain", vector(input_pins) + vector([node(net) for net, _ in input_bits]) + ["core_in"])
    out.append(".model core_in adc_bridge(in_low={vdd_core/2} in_high={vdd_core/2}"
               " rise_delay=10p fall_delay=10p)")
    out += ["", "* flop and gate inputs, about 3 fF each"]
    out += [f"cin_{pin} {pin} VSS 3f" for pin in scalar]

    out += ["", "* GATE-LEVEL NETLIST"]
    out += lines
    out.append("")
    for kind in kinds:
        model = MODELS["dff"] if kind == "flop" else MODELS[kind.removeprefix("gate_")]
        out.append(f".model {kind} {model}")

    out += ["", "* OUTPUT DRIVERS",
            "* Each bridge output drives one kit buffer on transistors, so the shifters see a real edge."]
    out += card("aout", vector([node(net) for net, _ in output_bits])
                + vector([f"b_{pin}" for pin in output_pins]) + ["core_out"])
    out.append(".model core_out dac_bridge(out_low=0 out_high={vdd_core} out_undef={vdd_core/2}")
    out.append("+ t_rise=0.2n t_fall=0.2n)")
    out += [f"xb{pin} {pin} b_{pin} VDD VSS sg13g2_buf_1" for pin in output_pins]
    out.append(f".ends {subckt}")
    return "\n".join(out) + "\n"


def vector(words):
    return ["[" + words[0]] + words[1:-1] + [words[-1] + "]"] if len(words) > 1 else [f"[{words[0]}]"]


def card(head, words, width=100):
    """One SPICE card, continued on + lines."""
    rows, row = [], head
    for word in words:
        if len(row) + len(word) + 1 > width:
            rows.append(row)
            row = "+ " + word
        else:
            row = f"{row} {word}"
    rows.append(row)
    return rows


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: xspice_view.py NETLIST.v OUTPUT.sp")
    source, target = sys.argv[1:]
    try:
        with open(source) as file:
            text = convert(file.read())
    except NetlistError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as file:
        file.write(text)
