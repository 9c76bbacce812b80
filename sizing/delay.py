#!/usr/bin/env python3
"""Inverter delays and switch on-resistance and gate charge at tt, 27 C."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

VDD = 1.8
LENGTH = 0.15
EDGE_PS = 50
INVERTERS = [(0.42, 0.42), (0.42, 0.84), (0.84, 1.68), (1.68, 3.36)]
FIXED_LOAD_FF = 5
SWITCH_WIDTHS = [0.42, 0.84, 1.68]
SWITCH_LEVELS = {"nfet_01v8": [0.0, 0.5, 0.9], "pfet_01v8": [0.9, 1.3, 1.8]}


def junctions(width):
    return (f"ad={0.29 * width:.4f} as={0.29 * width:.4f} "
            f"pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}")


def inverter(name, node_in, node_out, wn, wp):
    return [
        f"x{name}n {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={LENGTH} {junctions(wn)}",
        f"x{name}p {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LENGTH} {junctions(wp)}",
    ]


def delay_deck():
    lines = ["inverter delay", kit.header(), f"vdd vdd 0 {VDD}",
             f"vin in 0 pulse(0 {VDD} 1n {EDGE_PS}p {EDGE_PS}p 2n 4n)"]
    names = []
    for index, (wn, wp) in enumerate(INVERTERS):
        for load in ("fo4", "c5f"):
            tag = f"i{index}{load}"
            names.append((tag, wn, wp, load))
            # a same-size driver shapes the input edge
            lines += inverter(f"{tag}d", "in", f"{tag}a", wn, wp)
            lines += inverter(f"{tag}u", f"{tag}a", f"{tag}y", wn, wp)
            if load == "fo4":
                for copy in range(4):
                    lines += inverter(f"{tag}l{copy}", f"{tag}y", f"{tag}z{copy}", wn, wp)
            else:
                lines.append(f"c{tag} {tag}y 0 {FIXED_LOAD_FF}f")
    half = VDD / 2
    control = [".control", "tran 1p 6n"]
    for tag, *_ in names:
        control.append(f"meas tran {tag}_fall trig v({tag}a) val={half} rise=1 targ v({tag}y) val={half} fall=1")
        control.append(f"meas tran {tag}_rise trig v({tag}a) val={half} fall=1 targ v({tag}y) val={half} rise=1")
    control.append("let result = vector({})".format(len(names) * 2))
    for position, (tag, *_) in enumerate(names):
        control.append(f"let result[{2 * position}] = {tag}_fall")
        control.append(f"let result[{2 * position + 1}] = {tag}_rise")
    control += ["wrdata delay.txt result", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


def switch_deck():
    lines = ["switch on-resistance and gate charge", kit.header()]
    devices = []
    for device, levels in SWITCH_LEVELS.items():
        on, off = (VDD, 0) if device == "nfet_01v8" else (0, VDD)
        for level_index, level in enumerate(levels):
            terminal = f"t{device[0]}{level_index}"
            lines.append(f"v{terminal} {terminal} 0 {level}")
            for width in SWITCH_WIDTHS:
                tag = f"{device[0]}{level_index}w{str(width).replace('.', '')}"
                body = "0" if device == "nfet_01v8" else "vbody"
                # the gate starts on for the operating point, then switches off once
                lines.append(f"vg{tag} g{tag} 0 pwl(0 {on} 1n {on} 1.5n {off})")
                lines.append(f"x{tag} {terminal} g{tag} {terminal} {body} sky130_fd_pr__{device} "
                             f"w={width} l={LENGTH} {junctions(width)}")
                devices.append((tag, device, width, level))
    lines.append(f"vbody vbody 0 {VDD}")
    control = [".control", "op"]
    for tag, device, *_ in devices:
        control.append(f"let g_{tag} = @m.x{tag}.msky130_fd_pr__{device}[gds]")
    control.append("tran 1p 3n")
    for tag, *_ in devices:
        control.append(f"meas tran q_{tag} integ i(vg{tag}) from=0.5n to=3n")
    control.append("let result = vector({})".format(len(devices) * 2))
    for position, (tag, *_) in enumerate(devices):
        control.append(f"let result[{2 * position}] = op1.g_{tag}")
        control.append(f"let result[{2 * position + 1}] = q_{tag}")
    control += ["wrdata switch.txt result", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", devices


def main():
    rows = []

    deck, names = delay_deck()
    data, _ = kit.run(deck, ["delay.txt"])
    values = data["delay.txt"][:, 1]
    for position, (tag, wn, wp, load) in enumerate(names):
        fall, rise = values[2 * position], values[2 * position + 1]
        load_name = "fo4" if load == "fo4" else f"{FIXED_LOAD_FF}fF"
        rows.append(["inverter", f"{wn}/{wp}", load_name, "", fall * 1e12, rise * 1e12, "", ""])

    deck, devices = switch_deck()
    data, _ = kit.run(deck, ["switch.txt"])
    values = data["switch.txt"][:, 1]
    for position, (tag, device, width, level) in enumerate(devices):
        conductance, charge = values[2 * position], values[2 * position + 1]
        rows.append([device, f"{width}", "", level, "", "", 1 / conductance, abs(charge) * 1e15])

    columns = ["kind", "w_um", "load", "terminal_v", "fall_ps", "rise_ps", "ron_ohm", "gate_charge_fc"]
    folder = pathlib.Path(__file__).resolve().parent / "tables"
    kit.write_csv(folder / "delay.csv", "sizing/delay.py", columns, rows,
                  f"; L {LENGTH} um, {VDD} V, input edge from a same-size inverter,"
                  " switch gate swung rail to rail with source and drain at terminal_v")
    print(f"delay: {len(rows)} rows")


if __name__ == "__main__":
    main()
