"""Long Poisson hit trains on the channel model at each corner, with its parameters fitted there.

Usage: python3 model/trains.py OUT [--frames N] [--noise-frames N] [--workers N]
Fits each corner through the model bench (signoff sim), then runs the trains and writes
OUT/trains.csv and a summary, OUT/trains.txt.
"""

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
OCCUPANCIES = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5]
FRAME_NS = 5.0


def fitted_parameters(corner, out):
    """Runs the model bench at one corner and reads the parameters that it fitted."""
    folder = out / corner
    result = subprocess.run(["signoff", "sim", "signoff/channel.toml", "model", "--corner", corner,
                             "--out", str(folder)], capture_output=True, text=True)
    (out / f"model_{corner}.log").write_text(result.stdout + result.stderr)
    params = folder / "spec" / "model" / corner / "model_params.txt"
    if not params.exists():
        raise fit.FitError(f"the model bench wrote no parameters at {corner}; see {out}/model_{corner}.log")
    names = [line.partition(" = ")[0] for line in params.read_text().splitlines()]
    if not names:
        raise fit.FitError(f"{params} is empty")
    values = fit.read_printed(params, names)
    qmin = fit.read_printed(params.parent / "command.log", ["qmin_error_pct"])["qmin_error_pct"]
    return values, f"{qmin:+.2f}"


def train(binary, parameters, occupancy, random_phase, frames, seed):
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += ["+train", f"+occupancy={occupancy}", f"+random_phase={int(random_phase)}",
                  f"+frames={frames}", f"+seed={seed}", f"+hit_seed={seed + 1000}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError(f"a train stopped: {result.stderr.strip()}")
    figures = {}
    for name in ("frames", "hit_frames", "hits", "fires"):
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise fit.FitError(f"a train printed no {name}")
        figures[name] = int(found[0])
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("--frames", type=int, default=200_000)
    parser.add_argument("--noise-frames", type=int, default=1_000_000)
    parser.add_argument("--workers", type=int, default=6)
    options = parser.parse_args()
    out = options.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    binary = out / "model.vvp"
    if subprocess.run(["iverilog", "-g2012", "-o", str(binary), "model/pcp_channel_model.sv",
                       "model/tb_model.sv"]).returncode != 0:
        raise fit.FitError("the model does not compile")

    # FIT AT EACH CORNER
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        fitted = dict(zip(CORNERS, pool.map(lambda corner: fitted_parameters(corner, out), CORNERS)))

    # TRAINS
    cases = []
    for corner in CORNERS:
        cases.append((corner, 0.0, False, options.noise_frames))
        for occupancy in OCCUPANCIES:
            for random_phase in (False, True):
                cases.append((corner, occupancy, random_phase, options.frames))
    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        runs = [pool.submit(train, binary, fitted[corner][0], occupancy, random_phase, frames, 1 + index)
                for index, (corner, occupancy, random_phase, frames) in enumerate(cases)]
        results = [run.result() for run in runs]

    # RESULTS
    rows = []
    for (corner, occupancy, random_phase, _), figures in zip(cases, results):
        row = {"corner": corner, "occupancy": occupancy,
               "phase": "random" if random_phase else "bench", **figures}
        if figures["hits"]:
            row["counts_per_hit"] = figures["fires"] / figures["hits"]
            row["counts_per_hit_frame"] = figures["fires"] / figures["hit_frames"]
        else:
            row["noise_counts_per_s"] = figures["fires"] / (figures["frames"] * FRAME_NS * 1e-9)
        rows.append(row)
    names = ["corner", "occupancy", "phase", "frames", "hit_frames", "hits", "fires",
             "counts_per_hit", "counts_per_hit_frame", "noise_counts_per_s"]
    with open(out / "trains.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, names, restval="")
        writer.writeheader()
        writer.writerows(rows)

    lines = ["qmin error against the transistors: " + ", ".join(
        f"{corner} {fitted[corner][1]} %" for corner in CORNERS), ""]
    for row in rows:
        if row["hits"]:
            lines.append(f"{row['corner']:8} {100 * row['occupancy']:5.1f} % {row['phase']:6} "
                         f"{row['hits']:8d} hits  {row['counts_per_hit']:.4f} counts/hit  "
                         f"{row['counts_per_hit_frame']:.4f} counts/hit frame")
        else:
            lines.append(f"{row['corner']:8} no hits {row['frames']:8d} frames  "
                         f"{row['fires']} counts  {row['noise_counts_per_s']:.3g} counts/s")
    (out / "trains.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    fit.run(main, "trains")
