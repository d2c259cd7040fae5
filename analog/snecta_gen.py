# =============================================================================
# snecta_gen.py : IP top netlist from sar_core and the routed logic
# =============================================================================
# Writes, from the routed netlist and its SPEF:
#   snecta.spice      the subcircuit snecta with the IP pins (generated, not
#                     hand-written): the routed cells that drive sar_core at
#                     transistor level with their routed wire loads, the rest
#                     of the logic under d_cosim
#   snecta_logic.v    the routed logic less those cells, for d_cosim
#   snecta_cosim.sv   its wrapper with one input and two output vectors

import argparse
import re
import sys
from pathlib import Path

KIT = "sky130_fd_sc_hd"

# sar_core's control inputs, in the order of its subcircuit
BUSES = ("set", "bitp", "bitn")
ANALOG_OUTPUTS = ["sample", "cmp_clk"] + [f"{bus}[{bit}]" for bus in BUSES for bit in range(8, -1, -1)]
ANALOG_INPUT = "cmp"

# Icarus's d_cosim bridge passes at most 32 bits a port.
VECTOR_BITS = 32


class NetlistError(Exception):
    """A routed netlist, SPEF or Liberty that the IP top cannot be built from."""


# ------------------------------------------------------------------------------
# Routed netlist
# ------------------------------------------------------------------------------

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\d+\])?|\d+'[bhd][0-9a-fA-FxzXZ]+)"


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def emit(token):
    """A net as Verilog text: an escaped name keeps the space that ends it."""
    token = token.strip()
    return token + " " if token.startswith("\\") else token


def net_name(token):
    """A net as one plain string: escapes dropped, bit selects kept."""
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    return re.sub(r"\s+", "", token)


def parse_netlist(text):
    """Ports, declarations and cell instances of the one module in a structural netlist."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"{len(modules)} modules in the routed netlist, one expected")
    name, _, body = modules[0]

    declarations = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        if re.match(r"(input|output|inout|wire)\b", statement):
            declarations.append(statement)
            continue
        if statement.startswith("assign"):
            raise NetlistError(f"an assign in the routed netlist: {statement}")
        match = re.fullmatch(rf"(\w+)\s+({IDENTIFIER})\s*\((.*)\)", statement, flags=re.DOTALL)
        if not match:
            raise NetlistError(f"unparsed statement: {statement[:80]}")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in re.findall(rf"\.(\w+)\s*\(\s*({NET})?\s*\)", connections):
            pins[pin] = net.strip() if net else ""
        left = re.sub(rf"\.(\w+)\s*\(\s*({NET})?\s*\)", "", connections).replace(",", "").strip()
        if left:
            raise NetlistError(f"unparsed connections of {instance.strip()}: {left[:80]}")
        instances.append({"cell": cell, "name": instance.strip(), "pins": pins})
    return name, declarations, instances


# ------------------------------------------------------------------------------
# Kit views
# ------------------------------------------------------------------------------

def output_pins(liberty_text, cells):
    """Output pin names of each kit cell, from its Liberty."""
    found = {}
    for cell in cells:
        start = liberty_text.find(f'cell ("{cell}")')
        if start < 0:
            raise NetlistError(f"{cell} is not in the Liberty")
        end = liberty_text.find("\n    cell (", start + 1)
        block = liberty_text[start:end if end > 0 else len(liberty_text)]
        pins = re.findall(r'pin \("(\w+)"\)\s*\{[^{}]*?direction\s*:\s*"?output"?', block, flags=re.DOTALL)
        if not pins:
            raise NetlistError(f"{cell} has no output pin in the Liberty")
        found[cell] = set(pins)
    return found


def spice_ports(spice_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.+)$", spice_text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"{cell} is not in the kit's SPICE")
    return match.group(1).split()


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------

def spef_capacitance(text, nets):
    """Total capacitance in farads of each named net."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, flags=re.MULTILINE)
    if not unit:
        raise NetlistError("the SPEF has no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1],
                            flags=re.MULTILINE))
    found = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, flags=re.MULTILINE):
        name = names.get(key, key).replace("\\", "")
        found[name] = float(total) * scale
    missing = [net for net in nets if net_name(net) not in found]
    if missing:
        raise NetlistError(f"the SPEF has no net {', '.join(missing)}")
    return {net: found[net_name(net)] for net in nets}


# ------------------------------------------------------------------------------
# Split the logic at the analog pins
# ------------------------------------------------------------------------------

def node(net):
    """A port net as a SPICE node of sar_core: set[8] becomes set8."""
    return re.sub(r"\[(\d+)\]", r"\1", net_name(net))


def split(instances, outputs_of):
    """The cells that drive the analog outputs and the cell that cmp feeds."""
    drivers = {}
    for port in ANALOG_OUTPUTS:
        touching = [(instance, pin) for instance in instances for pin, net in instance["pins"].items()
                    if net_name(net) == port]
        driving = [(instance, pin) for instance, pin in touching if pin in outputs_of[instance["cell"]]]
        if len(driving) != 1 or len(touching) != 1:
            raise NetlistError(f"{port} must be driven by exactly one cell and feed nothing else in the logic "
                               f"({len(driving)} drivers, {len(touching)} pins)")
        drivers[port] = driving[0]

    fed = [(instance, pin) for instance in instances for pin, net in instance["pins"].items()
           if net_name(net) == ANALOG_INPUT]
    if len(fed) != 1 or fed[0][1] in outputs_of[fed[0][0]["cell"]]:
        raise NetlistError(f"{ANALOG_INPUT} must feed exactly one cell input ({len(fed)} pins)")
    return drivers, fed[0]


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def logic_module(declarations, instances, removed, logic_outputs, logic_input):
    """The routed module, renamed, less the removed cells, with their inputs as ports."""
    keep = [instance for instance in instances if instance["name"] not in removed]
    analog = set(ANALOG_OUTPUTS) | {ANALOG_INPUT}
    lines = ["module snecta_logic (clk, rst_n, from_cmp, " +
             ", ".join(port for port, _ in logic_outputs) + ", code, valid);"]
    lines += ["  input clk;", "  input rst_n;", "  input from_cmp;"]
    lines += [f"  output {port};" for port, _ in logic_outputs]
    lines += ["  output [9:0] code;", "  output valid;"]
    for declaration in declarations:
        kind, rest = declaration.split(None, 1)
        if kind in ("input", "output", "inout"):
            continue
        lines.append(f"  {kind} {rest} ;")
    lines.append(f"  assign {emit(logic_input)} = from_cmp;")
    for port, net in logic_outputs:
        lines.append(f"  assign {port} = {emit(net)};")
    for instance in keep:
        for net in instance["pins"].values():
            if net and net_name(net) in analog:
                raise NetlistError(f"{instance['name']} still touches an analog pin")
        pins = ", ".join(f".{pin}({emit(net)})" for pin, net in instance["pins"].items())
        lines.append(f"  {instance['cell']} {emit(instance['name'])} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cosim_module(logic_outputs):
    """Vector wrapper: in_vec = {clk, rst_n, cmp}; out vectors of at most 32 bits, highest index first."""
    names = [port for port, _ in logic_outputs]
    chunks = [names[i:i + VECTOR_BITS] for i in range(0, len(names), VECTOR_BITS)]
    ports = ["input logic [2:0] in_vec"]
    ports += [f"output logic [{len(chunk) - 1}:0] ctl_vec{index}" for index, chunk in enumerate(chunks)]
    ports.append("output logic [10:0] code_vec")
    lines = ["`timescale 1ns / 1ps", "", "module snecta_cosim (", "    " + ",\n    ".join(ports), ");", ""]
    lines += [f"    logic {name};" for name in names]
    lines += ["    logic [9:0] code;", "    logic       valid;", ""]
    connections = [".clk(in_vec[2])", ".rst_n(in_vec[1])", ".from_cmp(in_vec[0])"]
    connections += [f".{name}({name})" for name in names]
    connections += [".code(code)", ".valid(valid)"]
    lines += ["    snecta_logic logic_core (", "        " + ",\n        ".join(connections), "    );", ""]
    for index, chunk in enumerate(chunks):
        lines.append(f"    always_comb ctl_vec{index} = {{{', '.join(chunk)}}};")
    lines += ["    always_comb code_vec = {code, valid};", "", "endmodule"]
    return "\n".join(lines) + "\n", chunks


def spice_top(drivers, fed, logic_outputs, chunks, wires, kit_spice, vvp):
    pin_nodes = {name: f"to_{index}" for index, (name, _) in enumerate(logic_outputs)}
    lines = [
        "* " + "=" * 78,
        "* snecta.spice : Snecta IP top, generated by analog/snecta_gen.py",
        "* " + "=" * 78,
        "* Generated from the routed logic; remade by make ip. Do not edit.",
        "",
        ".model snecta_to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}",
        ".model snecta_to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        f'.model snecta_logic     d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "",
        ".subckt snecta vinp vinn vref vrefmid clk rst_n",
        "+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss",
        "",
        "* " + "-" * 78,
        "* Logic under d_cosim",
        "* " + "-" * 78,
        "",
        "abridge_in [clk rst_n from_cmp] [d_clk d_rst_n d_cmp] snecta_to_logic",
    ]
    outputs = []
    for chunk in chunks:
        outputs += [f"d_{name}" for name in chunk]
    codes = [f"d_code{bit}" for bit in range(9, -1, -1)] + ["d_valid"]
    # d_cosim takes one list of outputs, in the order of the wrapper's ports
    lines.append(f"alogic [d_clk d_rst_n d_cmp] [{' '.join(outputs + codes)}] snecta_logic")
    lines.append(f"abridge_out [{' '.join(outputs)}] [{' '.join(pin_nodes[name] for name, _ in logic_outputs)}]"
                 " snecta_to_analog")
    lines.append(f"abridge_code [{' '.join(codes)}] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0"
                 " valid] snecta_to_analog")

    lines += ["", "* " + "-" * 78, "* Routed cells on the analog pins, transistor level", "* " + "-" * 78, ""]
    for port, (instance, out_pin) in drivers.items():
        mapping = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
        for pin, net in instance["pins"].items():
            mapping[pin] = f"{node(port)}_out" if pin == out_pin else pin_nodes[f"to_{node(port)}_{pin}"]
        ports = spice_ports(kit_spice, instance["cell"])
        lines.append(f"x{net_name(instance['name']):<12} " + " ".join(mapping[p] for p in ports) + f" {instance['cell']}")
    instance, in_pin = fed
    mapping = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd", in_pin: "cmp"}
    for pin, net in instance["pins"].items():
        if pin != in_pin:
            mapping[pin] = "from_cmp"
    ports = spice_ports(kit_spice, instance["cell"])
    lines.append(f"x{net_name(instance['name']):<12} " + " ".join(mapping[p] for p in ports) + f" {instance['cell']}")

    lines += ["", "* Routed wire of each analog pin net, lumped"]
    for net, farads in wires.items():
        side = node(net) if net == ANALOG_INPUT else f"{node(net)}_out"
        lines.append(f"cwire_{node(net):<8} {side:<12} vss {farads * 1e15:.3f}f")

    lines += ["", "* Each control pin of sar_core takes its charge through a met4 link of",
              "* 0.1 ohm, whose current the benches read."]
    for port in ANALOG_OUTPUTS:
        lines.append(f"rpin_{node(port):<8} {node(port) + '_out':<12} {node(port):<8} "
                     "sky130_fd_pr__res_generic_m4 w=2 l=4")

    lines += ["", "* " + "-" * 78, "* Analog top", "* " + "-" * 78, "",
              "xcore vinp vinn vref vrefmid sample cmp_clk",
              "+ set8 set7 set6 set5 set4 set3 set2 set1 set0",
              "+ bitp8 bitp7 bitp6 bitp5 bitp4 bitp3 bitp2 bitp1 bitp0",
              "+ bitn8 bitn7 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0",
              "+ cmp vdd vss sar_core", "", ".ends snecta"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def build(netlist, spef, liberty, kit_spice, out):
    _, declarations, instances = parse_netlist(Path(netlist).read_text())
    cells = sorted({instance["cell"] for instance in instances})
    outputs_of = output_pins(Path(liberty).read_text(), cells)
    drivers, fed = split(instances, outputs_of)

    logic_outputs = []
    for port, (instance, out_pin) in drivers.items():
        for pin, net in instance["pins"].items():
            if pin != out_pin:
                logic_outputs.append((f"to_{node(port)}_{pin}", net))
    fed_instance, fed_pin = fed
    fed_outputs = [net for pin, net in fed_instance["pins"].items() if pin != fed_pin]
    if len(fed_outputs) != 1:
        raise NetlistError(f"the cell that cmp feeds has {len(fed_outputs)} other pins, one expected")

    removed = {instance["name"] for instance, _ in drivers.values()} | {fed_instance["name"]}
    wires = spef_capacitance(Path(spef).read_text(), ANALOG_OUTPUTS + [ANALOG_INPUT])

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "snecta_logic.v").write_text(logic_module(declarations, instances, removed, logic_outputs,
                                                     fed_outputs[0]))
    cosim, chunks = cosim_module(logic_outputs)
    (out / "snecta_cosim.sv").write_text(cosim)
    vvp = (out / "snecta_cosim.vvp").resolve()
    (out / "snecta.spice").write_text(spice_top(drivers, fed, logic_outputs, chunks, wires,
                                                Path(kit_spice).read_text(), vvp))

    table = [f"{port:<10} {instance['cell']:<28} {wires[port] * 1e15:7.3f} fF"
             for port, (instance, _) in drivers.items()]
    table.append(f"{ANALOG_INPUT:<10} {fed_instance['cell']:<28} {wires[ANALOG_INPUT] * 1e15:7.3f} fF")
    (out / "analog_pins.txt").write_text("\n".join(table) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        build(arguments.netlist, arguments.spef, arguments.liberty, arguments.kit_spice, arguments.out)
    except (NetlistError, OSError) as error:
        print(f"snecta_gen: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
