#!/usr/bin/env python3
"""gm/ID tables of the 1.8 V nfet and pfet at tt, 27 C, VDS 0.9 V."""

import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS = [0.15, 0.5, 1, 2, 4]
DEVICES = {
    "nfet_01v8": {"width": 1.0, "sign": 1},
    "pfet_01v8": {"width": 2.0, "sign": -1},
}
VDS = 0.9
VDD = 1.8
STEP = 0.01
QUANTITIES = ["id", "gm", "gds", "cgg"]


def deck(device, width, sign):
    model = f"sky130_fd_pr__{device}"
    lines = [f"gm/ID sweep of {device}", kit.header()]

    # every length shares the gate and drain sources; VGS is swept from 0 to the supply
    if sign > 0:
        lines += [f"vgate gate 0 0", f"vdrain drain 0 {VDS}"]
        source = "0"
    else:
        lines += ["vsupply supply 0 {0}".format(VDD), f"vgate gate 0 {VDD}", f"vdrain drain 0 {VDD - VDS}"]
        source = "supply"
    for index, length in enumerate(LENGTHS):
        lines.append(
            f"xm{index} drain gate {source} {source} {model} w={width} l={length}"
            f" ad={0.29 * width:.4f} as={0.29 * width:.4f}"
            f" pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}"
        )

    saves = [
        f"@m.xm{index}.m{model}[{quantity}]" for index in range(len(LENGTHS)) for quantity in QUANTITIES
    ]
    sweep = f"dc vgate 0 {VDD} {STEP}" if sign > 0 else f"dc vgate {VDD} 0 -{STEP}"
    lines += [
        ".control",
        "save " + " ".join(saves),
        sweep,
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(device, width, sign):
    data, _ = kit.run(deck(device, width, sign), ["sweep.txt"])
    sweep = data["sweep.txt"]
    # wrdata writes a scale column before every vector
    vgate = sweep[:, 0]
    vgs = vgate if sign > 0 else VDD - vgate
    rows = []
    for index, length in enumerate(LENGTHS):
        base = index * len(QUANTITIES)
        values = {q: sweep[:, 2 * (base + k) + 1] for k, q in enumerate(QUANTITIES)}
        for point in range(len(vgs)):
            current = abs(values["id"][point])
            gm = values["gm"][point]
            gds = values["gds"][point]
            cgg = values["cgg"][point]
            if current < 1e-12:
                continue
            rows.append([
                length, width, vgs[point], current, current / width, gm, gds, cgg,
                gm / current, gm / gds if gds > 0 else float("nan"),
                gm / (2 * math.pi * cgg) if cgg > 0 else float("nan"),
            ])
    rows.sort(key=lambda row: (row[0], row[2]))
    return rows


def main():
    folder = pathlib.Path(__file__).resolve().parent / "tables"
    columns = ["l_um", "w_um", "vgs_v", "id_a", "id_per_w_a_um", "gm_s", "gds_s", "cgg_f",
               "gm_id_per_v", "gm_gds", "ft_hz"]
    for device, setting in DEVICES.items():
        rows = table(device, setting["width"], setting["sign"])
        if not rows:
            raise RuntimeError(f"no points for {device}")
        kit.write_csv(folder / f"{device}.csv", "sizing/gmid.py", columns, rows,
                      f"; |VDS| {VDS} V, |VGS| in vgs_v")
        print(f"{device}: {len(rows)} points")


if __name__ == "__main__":
    main()
