#!/usr/bin/env python3
import argparse
import json
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def logical_lines(spice_path):
    """Lines of a SPICE file with their continuations joined."""
    lines = []
    with open(spice_path) as spice:
        for line in spice:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def read_pin_orders(spice_path):
    orders = {}
    for line in logical_lines(spice_path):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = [pin for pin in fields[2:] if "=" not in pin]
    return orders


def port_net_name(port, index, width):
    # Buses become the SPICE names of the analog top (dac_bits[8] is b8, code[3] is code3)
    if width == 1:
        return port
    if port == "dac_bits":
        return f"b{index}"
    return f"{port}{index}"


def convert(netlist, top, orders, subckt_name, port_order, wires=None):
    module = netlist["modules"][top]
    names = {}

    # PORT NETS
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                raise ValueError(f"port {port}[{index}] is tied to a constant {bit!r}")
            name = port_net_name(port, index, width)
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name

    missing = [name for name in port_order if name not in names.values()]
    if missing:
        raise ValueError(f"ports not in the netlist: {' '.join(missing)}")
    extra = [name for name in names.values() if name not in port_order]
    if extra:
        raise ValueError(f"netlist ports not in the subcircuit: {' '.join(extra)}")

    def net(bit):
        if not isinstance(bit, int):
            raise ValueError(f"constant {bit!r} on a cell pin; map constants to tie cells first")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # CELLS
    instances = []
    unconnected = 0
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {kind} has no subcircuit in the kit's SPICE netlist")
        connections = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        pins = []
        for pin in orders[kind]:
            if pin.upper() in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin.upper()])
            elif pin.upper() in connections:
                bits = connections[pin.upper()]
                if len(bits) != 1:
                    raise ValueError(f"{cell_name} pin {pin} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                unconnected += 1
                pins.append(f"unconnected{unconnected}")
        unknown = set(connections) - {pin.upper() for pin in orders[kind]}
        if unknown:
            raise ValueError(f"{cell_name} ({kind}) has pins {sorted(unknown)} not in the kit's netlist")
        short = re.sub(r"^sky130_fd_sc_hd__", "", kind)
        instances.append(f"X{number}_{short} {' '.join(pins)} {kind}")

    # ROUTED WIRES
    # Each net's wire capacitance, lumped to vss, coupling included.
    capacitors = []
    for wire, farads in sorted((wires or {}).items()):
        bit = net_bit(module, wire)
        if bit not in names:
            raise ValueError(f"routed net {wire} touches no cell pin or port")
        capacitors.append(f"Cwire{len(capacitors) + 1} {names[bit]} vss {farads:.6g}")

    lines = [f".subckt {subckt_name} {' '.join(['vdd', 'vss'] + port_order)}"]
    lines += instances
    lines += capacitors
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def net_bit(module, wire):
    """The bit of a net named as the routed Verilog names it, bus bits as name[index]."""
    nets = {name.lstrip("\\"): info["bits"] for name, info in module["netnames"].items()}
    if wire in nets and len(nets[wire]) == 1:
        return nets[wire][0]
    match = re.match(r"^(.*)\[(\d+)\]$", wire)
    if match and match.group(1) in nets:
        bits = nets[match.group(1)]
        index = int(match.group(2))
        if index < len(bits):
            return bits[index]
    raise ValueError(f"routed net {wire} is not in the netlist")


def read_spef(path):
    """Total wire capacitance of each net of a SPEF file written without pin capacitance."""
    scale = None
    names = {}
    wires = {}
    section = None
    with open(path) as spef:
        for line in spef:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*DESIGN_FLOW" and '"PIN_CAP NONE"' not in line:
                raise ValueError(f"{path} holds pin capacitance in its net totals")
            if fields[0] == "*C_UNIT":
                scale = float(fields[1]) * {"PF": 1e-12, "FF": 1e-15}[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                section = "names"
            elif fields[0] == "*D_NET":
                if scale is None:
                    raise ValueError(f"{path} gives no *C_UNIT before its nets")
                name = names.get(fields[1], fields[1])
                wires[re.sub(r"\\(.)", r"\1", name)] = float(fields[2]) * scale
                section = None
            elif section == "names":
                if re.match(r"^\*\d+$", fields[0]) and len(fields) == 2:
                    names[fields[0]] = fields[1]
                else:
                    section = None
    if not wires:
        raise ValueError(f"{path} holds no nets")
    return wires


def main():
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist mapped on sky130_fd_sc_hd as a SPICE subcircuit, "
                    "with the routed wire capacitance of a SPEF file if one is given.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="the kit's sky130_fd_sc_hd.spice, for pin orders")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="gansa_logic")
    parser.add_argument("--name", default="gansa_logic_gates")
    parser.add_argument("--ports", required=True,
                        help="signal ports in subcircuit order, after vdd and vss")
    parser.add_argument("--spef", help="the routed netlist's SPEF, for each net's wire capacitance")
    arguments = parser.parse_args()

    with open(arguments.netlist) as source:
        netlist = json.load(source)
    orders = read_pin_orders(arguments.kit_spice)
    try:
        wires = read_spef(arguments.spef) if arguments.spef else None
        text = convert(netlist, arguments.top, orders, arguments.name, arguments.ports.split(), wires)
    except (KeyError, ValueError, OSError) as error:
        sys.exit(f"gates_spice: {error}")
    with open(arguments.output, "w") as target:
        target.write(text)


if __name__ == "__main__":
    main()
