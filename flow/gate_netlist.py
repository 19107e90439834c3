#!/usr/bin/env python3
# writes generated netlists: build/gates/sequencer_hold.spice and build/gates/sequencer_core.spice
import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build/gates"
SUPPLIES = ("VDD", "VSS")
ISOLATION_CELLS = ("sg13g2_nor2_1", "sg13g2_nor2_2")
MOS_DEVICE = re.compile(r"^x\S*(\s+\S+){4}\s+sg13_(lv|hv)_[np]mos\b", re.IGNORECASE)


class NetlistError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    if not folder.is_dir():
        raise NetlistError(f"{folder}: no such folder")
    return folder


@dataclass
class Block:
    top: str
    source: str
    prepare: list = field(default_factory=list)
    isolated: dict = field(default_factory=dict)
    isolation_control: str = ""
    isolation_sources: tuple = ()


BLOCKS = [
    Block(
        top="sequencer_hold",
        source="rtl/sequencer_hold.sv",
        # the isolating term is kept as a net of its own, so that abc can't fold it into the gates
        prepare=["setattr -set keep 1 w:isolate"],
        isolated={name: name + "_b" for name in ("sw", "park", "stim", "rev", "lift", "busy")},
        isolation_control="isolate",
        isolation_sources=("pd", "core_rst_n"),
    ),
    Block(top="sequencer_core", source="rtl/sequencer_core.sv"),
]


def read_port_orders(text):
    """Port order of every .subckt in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError("no .subckt line in the cell library")
    return orders


def read_gate_only_pins(text):
    """For each .subckt, the ports that reach nothing but MOS gates."""
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    cell = None
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell, ports = words[1], [word for word in words[2:] if "=" not in word]
            pins[cell] = set(ports)
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and not words[0].startswith("*"):
            gate = MOS_DEVICE.match(line)
            terminals = words[1:5] if gate else words[1:3]
            for position, node in enumerate(terminals):
                if not (gate and position == 1):
                    pins[cell].discard(node)
    return pins


def top_module(netlist, top):
    try:
        module = netlist["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"no module {top} in the netlist") from None
    if not isinstance(module.get("ports"), dict) or not isinstance(module.get("cells", {}), dict):
        raise NetlistError(f"module {top} has no port or cell table")
    return module


def read_netlist(path, top):
    try:
        netlist = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    return top_module(netlist, top)


def bit_index(port, position):
    width = len(port["bits"])
    offset = port.get("offset", 0)
    return offset + (width - 1 - position if port.get("upto") else position)


def port_nodes(module):
    """(node, bit, direction) of every port bit, buses most significant bit first."""
    nodes = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            entries = [(name, bits[0])]
        else:
            entries = [(f"{name}{bit_index(port, position)}", bit) for position, bit in enumerate(bits)]
            entries.sort(key=lambda entry: -int(re.search(r"\d+$", entry[0]).group()))
        nodes += [(node, bit, port["direction"]) for node, bit in entries]
    return nodes


def node_names(module):
    """A SPICE node name for every bit: port names first, then public net names, else n<bit>."""
    names = {}
    taken = set()
    for node, bit, direction in port_nodes(module):
        if isinstance(bit, str):
            raise NetlistError(f"port bit {node} is the constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} are one net, so the subcircuit needs a buffer")
        if node.lower() in taken:
            raise NetlistError(f"two ports are both named {node}")
        names[bit] = node
        taken.add(node.lower())
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            node = re.sub(r"\W", "_", name if width == 1 else f"{name}{bit_index(net, position)}").lower()
            if node and node not in taken and not re.fullmatch(r"n\d+|open\d+_\w+", node):
                names[bit] = node
                taken.add(node)
    return names, taken


def cell_lines(module, port_orders, names, taken):
    """One instance line per cell, pins in the kit's order and the supplies on vdd and vss."""
    lines = []
    counts = {}
    for number, (name, cell) in enumerate(module.get("cells", {}).items(), 1):
        kind = cell["type"]
        if kind not in port_orders:
            raise NetlistError(f"cell {name} is a {kind}, which the kit's SPICE library does not hold")
        directions = cell.get("port_directions", {})
        connections = cell.get("connections", {})
        unknown = set(connections) - set(port_orders[kind])
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) has pins {', '.join(sorted(unknown))} that the kit's cell lacks")
        nodes = []
        for pin in port_orders[kind]:
            if pin in SUPPLIES:
                nodes.append(pin.lower())
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of cell {name} ({kind}) is unconnected")
                node = f"open{number}_{pin.lower()}"
                taken.add(node)
                nodes.append(node)
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {name} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of cell {name} ({kind}) is the constant {bit}, not a tie cell")
            if bit not in names:
                node = f"n{bit}"
                if node in taken:
                    raise NetlistError(f"node name {node} is taken twice")
                names[bit] = node
                taken.add(node)
            nodes.append(names[bit])
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    return lines, counts


def check_drivers(module):
    """Every net has one driver, and every output port is driven by a cell."""
    drivers = {}
    for node, bit, direction in port_nodes(module):
        if direction == "input":
            drivers[bit] = [f"port {node}"]
    for name, cell in module.get("cells", {}).items():
        for pin, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(pin) == "output":
                for bit in bits:
                    drivers.setdefault(bit, []).append(f"{name}.{pin}")
    for bit, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"a net has {len(sources)} drivers: {', '.join(sources)}")
    for node, bit, direction in port_nodes(module):
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"output {node} has no driver")
    return drivers


def loads(module, bit):
    found = []
    for name, cell in module.get("cells", {}).items():
        for pin, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(pin) != "output" and bit in bits:
                found.append((name, cell["type"], pin))
    return found


def net_bit(module, name):
    """The one bit of a port or a public net."""
    net = module["ports"].get(name) or module.get("netnames", {}).get(name)
    if net is None or len(net["bits"]) != 1:
        raise NetlistError(f"no one-bit net {name}")
    return net["bits"][0]


def driver_cells(module):
    drivers = {}
    for name, cell in module.get("cells", {}).items():
        for pin, bits in cell.get("connections", {}).items():
            if cell.get("port_directions", {}).get(pin) == "output":
                for bit in bits:
                    drivers[bit] = name
    return drivers


def check_isolation(module, isolated, control, sources):
    """Each isolated output comes from a two-input NOR of its own input and the control net, which is all
    that input drives, and the control comes from a gate of the sources alone."""
    ports = module["ports"]
    cells = module.get("cells", {})
    drivers = driver_cells(module)
    control_bit = net_bit(module, control)
    source = drivers.get(control_bit)
    if source is None:
        raise NetlistError(f"{control} is not driven by a cell")
    inputs = {bit for pin, bits in cells[source]["connections"].items()
              if cells[source].get("port_directions", {}).get(pin) == "input" for bit in bits}
    if inputs != {net_bit(module, name) for name in sources}:
        raise NetlistError(f"{control} does not come from {' and '.join(sources)} alone")
    output_bits = {bit for port in ports.values() if port["direction"] == "output" for bit in port["bits"]}
    for output, input_name in isolated.items():
        if output not in ports or input_name not in ports:
            raise NetlistError(f"no ports {output} and {input_name}")
        for out_bit, in_bit in zip(ports[output]["bits"], ports[input_name]["bits"], strict=True):
            name = drivers.get(out_bit)
            if name is None:
                raise NetlistError(f"output {output} is not driven by a cell")
            cell = cells[name]
            if cell["type"] not in ISOLATION_CELLS:
                raise NetlistError(f"output {output} is driven by a {cell['type']}, not by a two-input NOR")
            pins = {pin: cell["connections"][pin][0] for pin in ("A", "B")}
            if sorted(pins.values(), key=str) != sorted([control_bit, in_bit], key=str):
                raise NetlistError(f"the NOR that drives {output} does not take {input_name} and {control}")
            own = [(name, cell["type"], pin) for pin, bit in pins.items() if bit == in_bit]
            if loads(module, in_bit) != own or in_bit in output_bits:
                raise NetlistError(f"input {input_name} reaches more than the NOR that drives {output}")


def check_gate_inputs(module, gate_only):
    """Every cell input reaches only MOS gates, so a driven input can't feed an unpowered rail."""
    for name, cell in module.get("cells", {}).items():
        for pin in cell.get("connections", {}):
            on_gates = pin in gate_only.get(cell["type"], set())
            if cell.get("port_directions", {}).get(pin) == "input" and not on_gates:
                raise NetlistError(f"input {pin} of {cell['type']} reaches a source or drain")


def to_spice(module, top, port_orders, note):
    """The module as one subcircuit of kit cell instances, with vdd and vss as its last ports."""
    check_drivers(module)
    names, taken = node_names(module)
    ports = [node for node, _, _ in port_nodes(module)]
    for supply in SUPPLIES:
        if supply.lower() in {port.lower() for port in ports}:
            raise NetlistError(f"a port is named {supply.lower()}, which is the supply's node")
    taken |= {supply.lower() for supply in SUPPLIES}
    lines, counts = cell_lines(module, port_orders, names, taken)
    tally = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
    text = [f"* {note}", f"* {sum(counts.values())} cells: {tally}", f".subckt {top} {' '.join(ports)} vdd vss"]
    text += lines
    text.append(f".ends {top}")
    return "\n".join(text) + "\n", counts


def yosys_script(block, liberty, json_path):
    steps = [
        f"read_liberty -lib {liberty}",
        f"read_slang {block.source} --top {block.top}",
        f"hierarchy -check -top {block.top}",
        *block.prepare,
        f"synth -flatten -top {block.top}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        # an output that is an input or another output gets a buffer of its own
        "insbuf -buf sg13g2_buf_1 A X",
        "opt_clean -purge",
        "check -assert",
        f"write_json {json_path}",
    ]
    return "\n".join(steps) + "\n"


def synthesise(block, liberty, folder):
    """Run Yosys on one block, leaving its script, log and JSON netlist in folder."""
    script = folder / f"{block.top}.ys"
    json_path = folder / f"{block.top}.json"
    log = folder / f"{block.top}.yosys.log"
    script.write_text(yosys_script(block, liberty, json_path))
    environment = dict(os.environ, TMPDIR="/tmp")
    with log.open("w") as file:
        result = subprocess.run(["yosys", "-q", "-s", str(script)], cwd=ROOT, stdout=file, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode:
        raise NetlistError(f"yosys failed on {block.source} (exit {result.returncode}), see {log}")
    return read_netlist(json_path, block.top)


def yosys_version():
    result = subprocess.run(["yosys", "-V"], capture_output=True, text=True)
    if result.returncode:
        raise NetlistError("yosys -V failed")
    return result.stdout.split("(")[0].strip()


def convert(module, block, port_orders, gate_only, note):
    """Checks of one mapped block, then its subcircuit."""
    if block.isolated:
        check_isolation(module, block.isolated, block.isolation_control, block.isolation_sources)
    check_gate_inputs(module, gate_only)
    return to_spice(module, block.top, port_orders, note)


def build(output):
    kit = kit_folder()
    liberty = kit / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    library = (kit / "spice/sg13g2_stdcell.spice").read_text()
    port_orders = read_port_orders(library)
    gate_only = read_gate_only_pins(library)
    version = yosys_version()
    output.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        module = synthesise(block, liberty, output)
        note = (f"generated by flow/gate_netlist.py from {block.source} with {version} on the typical "
                f"sg13g2_stdcell Liberty, do not edit")
        text, counts = convert(module, block, port_orders, gate_only, note)
        path = output / f"{block.top}.spice"
        path.write_text(text)
        print(f"{block.top}: {sum(counts.values())} cells in {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the sequencer's two halves into kit cell netlists.")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        build(arguments.out)
    except (NetlistError, OSError) as error:
        sys.exit(f"gate_netlist: {error}")


if __name__ == "__main__":
    main()
