#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
BUFFER_CELL = "sky130_fd_sc_hd__buf_2"


class NetlistError(Exception):
    pass


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit_pins(path):
    """Pin order of every .subckt in the kit's standard-cell SPICE."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit cells {path}: {error.strerror}") from None

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in kit cells {path}")
    return pins


def read_module(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} has no modules")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: {key} of {top} is garbled")
    return module


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]+", "_", text).strip("_") or "n"


def bit_names(name, entry):
    """Names of a port's or net's bits, LSB first, as name_INDEX for a bus."""
    bits = entry.get("bits")
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"net {name} has no bits")
    if len(bits) == 1 and not entry.get("offset") and not entry.get("upto"):
        return [spice_name(name)]
    offset = entry.get("offset", 0)
    indices = range(offset, offset + len(bits))
    if entry.get("upto"):
        indices = reversed(indices)
    return [f"{spice_name(name)}_{index}" for index in indices]


class Netlist:
    def __init__(self, module, kit_pins, ports, power, ground):
        self.module = module
        self.kit_pins = kit_pins
        self.power = power
        self.ground = ground
        self.names = {}          # bit number to net name
        self.taken = {power, ground}
        self.instances = []
        self.instance_names = set()
        self.floating = 0
        self.port_list = ports
        self.bind_ports(ports)
        self.name_internal_nets()

    # PORTS

    def bind_ports(self, wanted):
        found = {}
        for name, entry in self.module.get("ports", {}).items():
            if not isinstance(entry, dict) or entry.get("direction") not in ("input", "output", "inout"):
                raise NetlistError(f"port {name} is garbled")
            for bit_name, bit in zip(bit_names(name, entry), entry["bits"]):
                found[bit_name] = (entry["direction"], bit)

        missing = [name for name in wanted if name not in found]
        if missing:
            raise NetlistError(f"port missing from the netlist: {' '.join(missing)}")
        extra = [name for name in found if name not in wanted]
        if extra:
            raise NetlistError(f"port not in the port list: {' '.join(extra)}")

        # inputs first, so an output that only repeats an input gets a buffer
        ordered = sorted(wanted, key=lambda name: found[name][0] != "input")
        for name in ordered:
            direction, bit = found[name]
            self.taken.add(name)
            if bit in ("0", "1"):
                if direction != "output":
                    raise NetlistError(f"input port {name} is a constant")
                self.add_tie(name, bit)
            elif not isinstance(bit, int):
                raise NetlistError(f"port {name} is undriven ({bit})")
            elif bit in self.names:
                if direction != "output":
                    raise NetlistError(f"input port {name} shorts {self.names[bit]}")
                self.add_instance(f"buffer_{name}", BUFFER_CELL,
                                  {"A": self.names[bit], "X": name})
            else:
                self.names[bit] = name

    def add_tie(self, port, bit):
        spare = self.new_floating()
        pins = {"HI": port, "LO": spare} if bit == "1" else {"HI": spare, "LO": port}
        self.add_instance(f"tie_{port}", TIE_CELL, pins)

    # INTERNAL NETS

    def name_internal_nets(self):
        # prefer a visible name, then the shorter one, for a bit known by several
        candidates = {}
        for name, entry in sorted(self.module.get("netnames", {}).items()):
            if not isinstance(entry, dict):
                raise NetlistError(f"net {name} is garbled")
            hidden = bool(entry.get("hide_name")) or name.startswith("$")
            for bit_name, bit in zip(bit_names(name, entry), entry["bits"]):
                if isinstance(bit, int) and bit not in self.names:
                    rank = (hidden, len(bit_name), bit_name)
                    if bit not in candidates or rank < candidates[bit]:
                        candidates[bit] = rank

        for bit, (hidden, _, bit_name) in sorted(candidates.items()):
            self.names[bit] = self.unique(f"n{bit}" if hidden else bit_name)

    def unique(self, name):
        candidate = name
        suffix = 1
        while candidate in self.taken:
            candidate = f"{name}_{suffix}"
            suffix += 1
        self.taken.add(candidate)
        return candidate

    def new_floating(self):
        self.floating += 1
        return self.unique(f"unused_{self.floating}")

    def net(self, bit, where):
        if bit == "0":
            return self.ground
        if bit == "1":
            return self.power
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is undriven ({bit})")
        if bit not in self.names:
            self.names[bit] = self.unique(f"n{bit}")
        return self.names[bit]

    # CELLS

    def add_cells(self):
        for name, cell in self.module.get("cells", {}).items():
            if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
                raise NetlistError(f"cell {name} is garbled")
            kind = cell.get("type")
            if kind not in self.kit_pins:
                raise NetlistError(f"unknown cell {kind} ({name})")

            pins = {}
            for pin, bits in cell["connections"].items():
                if not isinstance(bits, list) or len(bits) > 1:
                    raise NetlistError(f"pin {pin} of {name} is not one bit")
                if bits:
                    pins[pin] = self.net(bits[0], f"pin {pin} of {name}")

            instance = spice_name(name) if not name.startswith("$") else "cell"
            self.add_instance(instance, kind, pins, cell.get("port_directions", {}))

    def add_instance(self, label, kind, pins, directions=None):
        order = self.kit_pins.get(kind)
        if order is None:
            raise NetlistError(f"unknown cell {kind}")
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise NetlistError(f"{kind} has no pin {' '.join(unknown)}")

        nets = []
        for pin in order:
            if pin in POWER_PINS:
                nets.append(self.power)
            elif pin in GROUND_PINS:
                nets.append(self.ground)
            elif pin in pins:
                nets.append(pins[pin])
            elif (directions or {}).get(pin) == "output":
                nets.append(self.new_floating())
            else:
                raise NetlistError(f"pin {pin} of {label} ({kind}) is not connected")

        name = f"x{label}"
        suffix = 1
        while name.lower() in self.instance_names:
            name = f"x{label}_{suffix}"
            suffix += 1
        self.instance_names.add(name.lower())
        self.instances.append(f"{name} {' '.join(nets)} {kind}")

    def text(self, top):
        header = f".subckt {top} {' '.join(self.port_list)} {self.power} {self.ground}"
        return "\n".join([header, *self.instances, f".ends {top}", ""])


def convert(json_path, spice_path, top, ports, kit, power="vddd", ground="vssd"):
    kit_pins = read_kit_pins(kit)
    module = read_module(json_path, top)
    netlist = Netlist(module, kit_pins, ports, power, ground)
    netlist.add_cells()

    # write whole or not at all, so make never sees a half netlist
    output = Path(spice_path)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(netlist.text(top))
    partial.replace(output)
    return len(netlist.instances)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", required=True, help="port order, buses as name_INDEX")
    parser.add_argument("--kit", default=default_kit(), help="kit standard-cell SPICE")
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vssd")
    args = parser.parse_args(argv)

    if args.kit is None:
        parser.error("PDK_ROOT is not set and no --kit given")
    try:
        count = convert(args.json, args.spice, args.top, args.ports.split(), args.kit,
                        args.power, args.ground)
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1
    print(f"netlist: {args.spice}: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
