#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

POWER_PINS = ("VDD", "VSS")
RESERVED = {"0", "gnd"}


def read_pin_orders(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    orders = {}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    return orders


def bit_indices(wire, width):
    offset = wire.get("offset", 0)
    if wire.get("upto", 0):
        return [offset + width - 1 - position for position in range(width)]
    return [offset + position for position in range(width)]


def legal_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n_" + name
    return name


class NetNames:
    def __init__(self, taken):
        self.by_bit = {}
        self.used = {name.lower() for name in taken} | RESERVED
        self.floating = 0

    def claim(self, bit, name):
        if bit in self.by_bit:
            return
        candidate = name
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{name}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        self.by_bit[bit] = candidate

    def floating_net(self):
        self.floating += 1
        name = f"unconnected_{self.floating}"
        self.used.add(name)
        return name


def fail(message):
    sys.exit(f"spice_netlist: {message}")


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as one SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("cells", help="SPICE file of the standard cells, for pin orders")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    module = design["modules"].get(args.top)
    if module is None:
        fail(f"module {args.top} not in {args.json}")
    pin_orders = read_pin_orders(args.cells)

    # PORT NETS
    ports = []
    port_bits = set()
    for port_name, port in module["ports"].items():
        bits = port["bits"]
        wire = module["netnames"].get(port_name, {})
        if len(bits) == 1 and "offset" not in wire:
            named = [(bits[0], legal_name(port_name))]
        else:
            named = sorted(zip(bit_indices(wire, len(bits)), bits))
            named = [(bit, f"{legal_name(port_name)}{index}") for index, bit in named]
        for bit, name in named:
            if isinstance(bit, str):
                fail(f"port {name} is tied to constant {bit}")
            if bit in port_bits:
                fail(f"port {name} shares its node with another port")
            port_bits.add(bit)
            ports.append((bit, name))

    nets = NetNames([name for _, name in ports] + [args.power, args.ground])
    for bit, name in ports:
        nets.by_bit[bit] = name

    # INTERNAL NETS
    # Named wires first so that registers keep readable names, then the rest by number.
    for net_name, net in sorted(module["netnames"].items()):
        if net.get("hide_name", 0):
            continue
        for index, bit in zip(bit_indices(net, len(net["bits"])), net["bits"]):
            if isinstance(bit, int):
                label = legal_name(net_name) if len(net["bits"]) == 1 else f"{legal_name(net_name)}_{index}"
                nets.claim(bit, label)

    # INSTANCES
    instances = []
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        cell_type = cell["type"]
        order = pin_orders.get(cell_type)
        if order is None:
            fail(f"cell {cell_name} has type {cell_type}, which is not in {args.cells}")
        if not [pin for pin in order if pin not in POWER_PINS]:
            fail(f"cell {cell_name} is a {cell_type}, which has no signal pins")

        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(args.power)
                continue
            if pin == "VSS":
                nodes.append(args.ground)
                continue
            connection = cell["connections"].get(pin)
            if not connection:
                if cell.get("port_directions", {}).get(pin) != "output":
                    fail(f"input {pin} of {cell_name} ({cell_type}) is unconnected")
                nodes.append(nets.floating_net())
                continue
            bit = connection[0]
            if isinstance(bit, str):
                fail(f"pin {pin} of {cell_name} ({cell_type}) is tied to constant {bit}")
            nets.claim(bit, f"n{bit}")
            nodes.append(nets.by_bit[bit])
        instances.append(f"Xcell{number} {' '.join(nodes)} {cell_type}")

    # WRITE
    port_list = " ".join([name for _, name in ports] + [args.power, args.ground])
    text = [
        f"* Generated by synth/spice_netlist.py from the Yosys netlist of {args.top}, do not edit.",
        f".subckt {args.top} {port_list}",
        *instances,
        f".ends {args.top}",
        "",
    ]
    Path(args.output).write_text("\n".join(text))


if __name__ == "__main__":
    main()
