#!/usr/bin/env python3
"""Write a mapped Yosys JSON netlist as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}

# Every net that reaches a cell input gets a wire load to ground: a stub at the driver and one branch
# for each input pin. Each is about 7 um of met1 at 0.14 fF/um, the typical spacing of cells placed
# in a block of about 35 um a side such as this controller.
WIRE_STUB_FF = 1.0
WIRE_PIN_FF = 1.0


class NetlistError(Exception):
    pass


def read_kit_ports(paths):
    ports = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            tokens = line.split()
            if len(tokens) < 2 or tokens[0].lower() != ".subckt":
                continue
            pins = [t for t in tokens[2:] if "=" not in t]
            ports[tokens[1]] = pins
    if not ports:
        raise NetlistError(f"no subcircuits found in {', '.join(map(str, paths))}")
    return ports


def spice_name(name):
    # gate_n[3] becomes GATE_N3 so that bus bits match the hand-written pin lists
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.upper()


def port_bits(module):
    bits = []
    for name, port in module["ports"].items():
        wire = port["bits"]
        if len(wire) == 1:
            bits.append((spice_name(name), port["direction"], wire[0]))
        else:
            for index, bit in enumerate(wire):
                bits.append((spice_name(f"{name}[{index}]"), port["direction"], bit))
    return bits


def net_names(module, ports, reserved):
    names = {}
    for name, _direction, bit in ports:
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {name} share one net")
        names[bit] = name

    taken = set(names.values()) | set(reserved)
    for name, wire in sorted(module.get("netnames", {}).items()):
        if wire.get("hide_name"):
            continue
        for index, bit in enumerate(wire["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            label = spice_name(name if len(wire["bits"]) == 1 else f"{name}[{index}]")
            candidate, suffix = label, 0
            while candidate in taken:
                suffix += 1
                candidate = f"{label}_{suffix}"
            names[bit] = candidate
            taken.add(candidate)
    return names


def convert(netlist, kit_ports, top, power, ground, source):
    try:
        module = netlist["modules"][top]
    except (KeyError, TypeError):
        raise NetlistError(f"module {top} is not in the netlist")
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError(f"module {top} has no cells")

    ports = port_bits(module)
    names = net_names(module, ports, (power, ground))
    supplies = {"power": power, "ground": ground}

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on a cell pin, map it to a tie cell")
        return names.get(bit, f"n{bit}")

    header = [power, ground] + [name for name, _direction, _bit in ports]
    if len(set(header)) != len(header):
        raise NetlistError(f"subcircuit pins repeat: {' '.join(header)}")

    instances = []
    fanout = {}
    for index, (name, cell) in enumerate(cells.items(), start=1):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {kind} ({name}) is not in the kit's SPICE")
        connections = cell["connections"]
        directions = dict(netlist["modules"].get(kind, {}).get("ports", {}))
        directions = {pin: port["direction"] for pin, port in directions.items()}
        directions.update(cell.get("port_directions", {}))
        pins = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY_PINS:
                pins.append(supplies[SUPPLY_PINS[pin]])
                continue
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"pin {pin} of {kind} ({name}) is unconnected")
                pins.append(f"nc_{index}_{pin}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {kind} ({name}) is {len(bits)} bits wide")
            pins.append(net(bits[0]))
            if directions.get(pin) not in ("input", "output"):
                raise NetlistError(f"pin {pin} of {kind} ({name}) has no direction")
            if directions[pin] == "input":
                fanout[pins[-1]] = fanout.get(pins[-1], 0) + 1
        extra = set(connections) - set(kit_ports[kind])
        if extra:
            raise NetlistError(f"{kind} ({name}) has pins {sorted(extra)} that the kit lacks")
        instances.append(f"x{index} {' '.join(pins)} {kind}")

    # ngspice folds case, so names that differ only in case would join nets
    spellings = {}
    nets = header + [pin for line in instances for pin in line.split()[1:-1]]
    for pin in nets:
        spellings.setdefault(pin.lower(), set()).add(pin)
    for variants in spellings.values():
        if len(variants) > 1:
            raise NetlistError(f"net names {' and '.join(sorted(variants))} collide")

    lines = [f"* generated by scripts/yosys_to_spice.py from {source} ({netlist.get('creator', 'Yosys')})"]
    lines.append(f".subckt {top} {' '.join(header[:12])}")
    for start in range(12, len(header), 12):
        lines.append(f"+ {' '.join(header[start:start + 12])}")
    lines += instances
    for number, (name, pins) in enumerate(fanout.items(), start=1):
        lines.append(f"cw{number} {name} {ground} {WIRE_STUB_FF + WIRE_PIN_FF * pins:g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", nargs="+", required=True, help="kit SPICE files with the cells' port order")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="VIN")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(args.netlist).read_text())
        text = convert(netlist, read_kit_ports(args.kit), args.top, args.power, args.ground, args.netlist)
    except (OSError, ValueError, KeyError, TypeError, AttributeError, NetlistError) as error:
        print(f"yosys_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
