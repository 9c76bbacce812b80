import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from frames import COMMON, hit_phase, read_param  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import frames  # noqa: E402

CONFIG = "signoff/channel.toml"
DEFAULT_VALUES = "build/signoff/channel/spec/values.csv"
DEFAULT_TABLE = "doc/datasheet_table.rst"
DEFAULT_WORK = "build/datasheet"


class DatasheetError(Exception):
    pass


# ELECTRICAL TABLE

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# The discriminator core is simulated from its layout on every bench that holds the discriminator.
# The noise bench also loads the shaper with it, but its row is an estimate from .noise on the
# schematic front end, so it is tagged schematic.
SOURCES = {
    **dict.fromkeys(["train", "hits", "inject", "inject_exit", "power", "hits_vdd_up", "hits_vdd_down", "hits_vth_raised",
                     "startup_into_reset", "hits_4ns", "disc_burst", "offset", "drift", "cmfb_loop", "az_loop",
                     "az_start", "frame_hygiene"], "extracted"),
    **dict.fromkeys(["noise", "charge", "csa_loop", "startup"], "schematic"),
    "model": "model",
    **dict.fromkeys(["rtl_bench", "rtl_reset", "flow"], "logic"),
}


def read_config(path):
    """Corner names and [[spec]] rows of a sign-off configuration, included files first."""
    corners, rows = [], []

    def load(file, seen):
        if file in seen:
            raise DatasheetError(f"{file} includes itself")
        try:
            with open(file, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise DatasheetError(f"cannot read {file}: {error.strerror}") from error
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(ROOT / name, seen + (file,))
        corners.extend(corner["name"] for corner in data.get("corner", []))
        rows.extend(data.get("spec", []))

    load(Path(path), ())
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no {TYPICAL} corner")
    return corners, rows


def read_values(path, corners):
    """{row: [(where, value)]} from a sign-off run's values.csv; value is None where none was printed."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text = fields[0].strip(), fields[1].strip(), fields[2].strip()
        if not row:
            raise DatasheetError(f"{path}:{number}: no row name")
        if not text:
            values.setdefault(row, []).append((where, None))
            continue
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if corner_of(where) not in corners:
            raise DatasheetError(f"{path}:{number}: {where!r} names no corner of the configuration")
        values.setdefault(row, []).append((where, value))
    return values


def corner_of(where):
    """The corner at the start of a where field, as in 'ss_cold temp=70' or 'tt, 3sigma of 30 samples'."""
    words = where.replace(",", " ").split()
    return words[0] if words else ""


def number(value):
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def table_rows(rows, values):
    """One line per specification row: name, minimum, typical, maximum, unit, limit, met, source."""
    names = [spec["name"] for spec in rows]
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise DatasheetError(f"rows not in the configuration: {', '.join(unknown)}")

    lines = []
    for spec in rows:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {name}: no source is known for bench {bench}")
        measured = [(where, value) for where, value in values.get(name, []) if value is not None]
        label = name
        if spec.get("samples"):
            statistics = {where.partition(",")[2].strip() for where, _ in measured}
            label = ", ".join([name] + sorted(text for text in statistics if text))
        if spec.get("stretch"):
            label += " (stretch)"
        unit = spec.get("unit", "")
        limit = limit_text(spec)
        if not measured:
            lines.append([label, "", "", "", unit, limit, "not measured", SOURCES[bench]])
            continue

        figures = [value for _, value in measured]
        typical = [value for where, value in measured if corner_of(where) == TYPICAL]
        low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
        met = all(low <= value <= high for value in figures)
        lines.append([label, number(min(figures)), span(typical) if typical else "", number(max(figures)),
                      unit, limit, "yes" if met else "no", SOURCES[bench]])
    return lines


def render_table(lines, source):
    """A reStructuredText simple table under a comment naming the script and the values file."""
    titles = ["Row", "Minimum", "Typical (tt)", "Maximum", "Unit", "Limit", "Met", "Source"]
    widths = [max(len(cell) for cell in column) for column in zip(titles, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [f".. Generated by doc/datasheet.py from {source}.", "", rule, row(titles), rule]
    text += [row(cells) for cells in lines]
    text += [rule, ""]
    return "\n".join(text)


def make_table(values_path, table_path, config=CONFIG):
    corners, rows = read_config(ROOT / config)
    text = render_table(table_rows(rows, read_values(values_path, corners)), values_path)
    Path(table_path).write_text(text)


# RUNS
# Every signoff sim run has its own --out folder under the work folder, and a log beside it.

CORNERS = ["tt", "ss_cold", "ff_hot"]
WORKERS = 3
OFFSET_SAMPLES = 30
LONE_CHARGES_AC = [100, 140, 160, 200, 250, 300]
MODEL_CHARGES_AC = np.arange(50.0, 302.5, 2.5)
THRESHOLD_MV = read_param(COMMON, "vth") * 1e3
NOISE_READ_HZ = 100e6
HIT_STARTS_NS = [frame + hit_phase() * 1e9 for frame in (75, 90, 95, 100)]   # lone hit and burst of benches/hits_pattern.inc
HIT_WIDTH_NS = 1.8


def signoff_sim(bench, corner, out, samples=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    log = out.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode

    # signoff sim exits 1 when a row is missed, which several of these benches are. A run that
    # failed leaves its outputs missing, and the readers stop there.
    if status not in (0, 1):
        raise DatasheetError(f"{' '.join(command)} ended with status {status}; see {log}")
    return out


def run_folder(out, bench, name):
    return out / "spec" / bench / name


def lone_hit(charge_ac, header, netlist, work):
    # bench takes the project root from the working directory as it is imported, so it is imported
    # only after main has moved there
    import bench

    folder = bench.simulate("benches/model_lone.sp", work / "lone" / f"q{charge_ac:g}", header, netlist,
                            {"charge_ac": f"{charge_ac:g}"})
    return fit.read_printed(folder / "run.log", ["detected", "delay_ns"])


def run_all(work):
    """Every simulation of the plots, three at a time; the lone-hit decks wait for the model bench."""
    futures = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures["offset"] = pool.submit(signoff_sim, "offset", TYPICAL, work / "offset_tt", OFFSET_SAMPLES)
        futures["model"] = pool.submit(signoff_sim, "model", TYPICAL, work / "model")
        for corner in CORNERS:
            futures[f"hits_{corner}"] = pool.submit(signoff_sim, "hits", corner, work / f"hits_{corner}")
        for corner in CORNERS:
            futures[f"noise_{corner}"] = pool.submit(signoff_sim, "noise", corner, work / f"noise_{corner}")

        lone = {}
        try:
            model = run_folder(futures["model"].result(), "model", TYPICAL)
            header, netlist = (model / "header.spice").resolve(), (model / "cells.spice").resolve()
            for path in (header, netlist, model / "model_params.txt"):
                if not path.exists():
                    raise DatasheetError(f"the model bench left no {path}; see {work / 'model.log'}")
            lone = {charge: pool.submit(lone_hit, charge, header, netlist, work) for charge in LONE_CHARGES_AC}
        finally:
            failures = []
            for name, future in list(futures.items()) + [(f"lone {q:g} aC", f) for q, f in lone.items()]:
                try:
                    future.result()
                except (DatasheetError, fit.FitError, OSError) as error:
                    failures.append(f"{name}: {error}")
            if failures:
                raise DatasheetError("\n".join(failures))
    return {charge: future.result() for charge, future in lone.items()}


# CHANNEL MODEL

PROBE = """`timescale 1ns / 1ps
module datasheet_probe;
  logic started = 1'b0;
  always @(tb_model.diode_na)
    if (!started && tb_model.diode_na > 0.0) begin
      started = 1'b1;
      $display("hit_start_ns = %0.4f", $realtime);
    end
  always @(posedge tb_model.hit) $display("hit_rise_ns = %0.4f", $realtime);
endmodule
"""


def model_delays(work, parameters_path, charges):
    """(charge, delay in ns or None where the model does not detect) at each charge, noise off."""
    probe = work / "model_probe.sv"
    probe.write_text(PROBE)
    binary = work / "model_probe.vvp"
    status = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "model/pcp_channel_model.sv",
                             "model/tb_model.sv", str(probe)], capture_output=True, text=True)
    if status.returncode != 0:
        raise DatasheetError(f"the model does not compile: {status.stderr.strip()}")

    try:
        lines = parameters_path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {parameters_path}: {error.strerror}") from error
    parameters = {}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if not separator or not name or not value:
            raise DatasheetError(f"{parameters_path}: unreadable line {line!r}")
        parameters[name] = value

    # $value$plusargs takes the first match, so the fitted noise is replaced rather than followed by a zero
    parameters["noise_rms_mv"] = "0"
    arguments = [f"+{name}={value}" for name, value in parameters.items()]

    delays = []
    for charge in charges:
        result = subprocess.run(["vvp", "-n", str(binary)] + arguments + [f"+charge_ac={charge:g}"],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"the model run at {charge:g} aC stopped: {result.stderr.strip()}")
        detected = re.findall(r"^detected = ([01])$", result.stdout, re.MULTILINE)
        start = [float(text) for text in re.findall(r"^hit_start_ns = (\S+)$", result.stdout, re.MULTILINE)]
        rises = [float(text) for text in re.findall(r"^hit_rise_ns = (\S+)$", result.stdout, re.MULTILINE)]
        if len(detected) != 1 or len(start) != 1:
            raise DatasheetError(f"the model run at {charge:g} aC printed no detection or no hit start")
        later = [rise - start[0] for rise in rises if rise > start[0]]
        if detected[0] == "1" and not later:
            raise DatasheetError(f"the model detects {charge:g} aC but hit never rises")
        delays.append((charge, min(later) if detected[0] == "1" else None))
    return delays


# PLOTS

STYLE = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def save(figure, path, *axes_list, which="major"):
    for axes in axes_list:
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, which=which)
    figure.tight_layout(pad=0.4)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_hits(work, path):
    figure, (shaper_axes, hit_axes) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    figures = {}
    for corner in CORNERS:
        folder = run_folder(work / f"hits_{corner}", "hits", corner)
        waves = frames.read_wrdata(folder / "hits.txt", ["hit", "shaper_out"])
        printed = fit.read_printed(folder / "run.log", ["peak_mv"])
        printed.update(fit.read_printed(folder / "post.log", ["delay_frame15_ns", "delay_ns", "burst_wrong_frames"]))
        figures[corner] = printed
        time, shaper = waves["shaper_out"]
        shaper_axes.plot(time * 1e9, shaper * 1e3, color=STYLE[corner], lw=0.8,
                         label=f"{corner}: lone peak {printed['peak_mv']:.2f} mV, lone delay {printed['delay_frame15_ns']:.2f} ns")
        time, hit = waves["hit"]
        hit_axes.plot(time * 1e9, hit, color=STYLE[corner], lw=0.8)

    for start in HIT_STARTS_NS:
        for axes in (shaper_axes, hit_axes):
            axes.axvspan(start, start + HIT_WIDTH_NS, color="0.9", lw=0)
    shaper_axes.axhline(THRESHOLD_MV, color="k", ls="--", lw=0.8)
    shaper_axes.text(107.8, THRESHOLD_MV + 0.8, f"vth {THRESHOLD_MV:.1f} mV", ha="right", fontsize=7)
    shaper_axes.set_xlim(72, 108)
    shaper_axes.set_ylabel("shaper_out (mV)", fontsize=8)
    hit_axes.set_ylabel("hit (V)", fontsize=8)
    hit_axes.set_xlabel("time (ns); grey: diode pulses of 160 aC, lone hit then burst", fontsize=8)
    shaper_axes.legend(fontsize=6, loc="lower left", ncol=1, framealpha=0.8)
    shaper_axes.set_title("Lone hit and three-hit burst, transistors with extracted discriminator core\n"
                          "hits bench at tt, ss_cold, ff_hot", fontsize=8)
    save(figure, path, shaper_axes, hit_axes)
    return figures


def plot_delay(work, lone, path):
    parameters = run_folder(work / "model", "model", TYPICAL) / "model_params.txt"
    model = model_delays(work, parameters, MODEL_CHARGES_AC)

    first = next((charge for charge, delay in model if delay is not None), None)
    if first is None:
        raise DatasheetError("the model detects none of the charges")

    figure, axes = plt.subplots(figsize=(6, 3.5))
    charges = [charge for charge, delay in model if delay is not None]
    axes.plot(charges, [delay for _, delay in model if delay is not None], color="tab:green", lw=1.2,
              label=f"channel model fitted at tt, noise off (detects from {first:g} aC)")
    detected = [(charge, printed["delay_ns"]) for charge, printed in lone.items() if printed["detected"] > 0.5]
    missed = [charge for charge, printed in lone.items() if printed["detected"] <= 0.5]
    if detected:
        axes.plot(*zip(*detected), "o", color="tab:blue", ms=5,
                  label="transistors, extracted discriminator core (model_lone.sp)")
    if missed:
        axes.plot(missed, [0.0] * len(missed), "x", color="tab:red", ms=6, label="transistors, not detected")
    axes.axhline(4.0, color="k", ls="--", lw=0.8)
    axes.text(305, 4.05, "hit_delay limit 4 ns", ha="right", va="bottom", fontsize=7)
    axes.set_xlim(min(MODEL_CHARGES_AC), max(MODEL_CHARGES_AC) + 10)
    axes.set_ylim(0, 5)
    axes.set_xlabel("hit charge (aC), 1.8 ns diode pulse", fontsize=8)
    axes.set_ylabel("hit start to hit rise (ns)", fontsize=8)
    axes.set_title("Lone-hit delay against charge at tt, hit 1 ns into the frame\n"
                   "transistors with extracted discriminator core, and the channel model", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, path, axes)
    return {"model_first_detected_ac": first, "model": dict(model)}


def plot_noise(work, path):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    figures = {}
    for corner in CORNERS:
        folder = run_folder(work / f"noise_{corner}", "noise", corner)
        frequency, (density,) = fit.read_wrdata(folder / "noise_density.txt", 1)
        printed = fit.read_printed(folder / "run.log", ["noise_mv"])
        at_read = float(np.exp(np.interp(np.log(NOISE_READ_HZ), np.log(frequency), np.log(density))))
        figures[corner] = {"density_nv": at_read * 1e9, "noise_mv": printed["noise_mv"]}
        axes.loglog(frequency, density * 1e9, color=STYLE[corner], lw=1.0,
                    label=f"{corner}: {at_read * 1e9:.1f} nV/rtHz at 100 MHz, {printed['noise_mv']:.3f} mV rms")
    axes.axvline(NOISE_READ_HZ, color="0.6", ls=":", lw=0.8)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("noise at shaper_out (nV/rtHz)", fontsize=8)
    axes.set_title("Output noise density, schematic front end with the discriminator as load\n"
                   "noise bench at tt, ss_cold, ff_hot, reset open", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path, axes, which="both")
    return figures


def plot_offset(work, path):
    folder = work / "offset_tt" / "spec" / "offset"
    offsets = [fit.read_printed(folder / f"{TYPICAL}_sample_{index}" / "run.log", ["offset_mv"])["offset_mv"]
               for index in range(1, OFFSET_SAMPLES + 1)]
    found = list(folder.glob(f"{TYPICAL}_sample_*"))
    if len(found) != OFFSET_SAMPLES:
        raise DatasheetError(f"{folder}: {len(found)} sample folders, not {OFFSET_SAMPLES}")
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.hist(offsets, bins=np.arange(-2.0, 2.05, 0.1), color="tab:blue", edgecolor="white")
    for edge in (-2.0, 2.0):
        axes.axvline(edge, color="k", ls="--", lw=0.8)
    axes.axvline(mean, color="tab:red", lw=1.0)
    axes.set_xlim(-2.2, 2.2)
    axes.set_xlabel("residual offset after auto-zero (mV); dashed: residual_offset limits", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.set_title(f"Residual offset, transistors with extracted discriminator core, offset bench at tt\n"
                   f"{OFFSET_SAMPLES} mismatch samples: mean {mean:+.3f} mV, sigma {sigma:.3f} mV", fontsize=8)
    save(figure, path, axes)
    return {"mean_mv": mean, "sigma_mv": sigma, "low_mv": min(offsets), "high_mv": max(offsets)}


def make_plots(work):
    work.mkdir(parents=True, exist_ok=True)
    lone = run_all(work)
    doc = ROOT / "doc"
    summary = {
        "hits": plot_hits(work, doc / "datasheet_hits.png"),
        "delay": plot_delay(work, lone, doc / "datasheet_delay.png"),
        "noise": plot_noise(work, doc / "datasheet_noise.png"),
        "offset": plot_offset(work, doc / "datasheet_offset.png"),
    }

    # FIGURES READ OFF
    lines = [f"hits {corner}: " + ", ".join(f"{name} = {value:g}" for name, value in printed.items())
             for corner, printed in summary["hits"].items()]
    lines += [f"lone {charge:g} aC on transistors: detected = {printed['detected']:g}, delay_ns = {printed['delay_ns']:g}"
              for charge, printed in lone.items()]
    model = summary["delay"]["model"]
    lines += [f"lone {charge:g} aC in the model: delay_ns = "
              + ("none" if model[float(charge)] is None else f"{model[float(charge)]:.3f}") for charge in LONE_CHARGES_AC]
    lines.append(f"model detects from {summary['delay']['model_first_detected_ac']} aC")
    lines += [f"noise {corner}: density_nv_per_rthz_100mhz = {values['density_nv']:.4g}, noise_mv = {values['noise_mv']:g}"
              for corner, values in summary["noise"].items()]
    lines.append("offset tt: " + ", ".join(f"{name} = {value:.4g}" for name, value in summary["offset"].items()))
    (work / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots and electrical table.")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table")
    table.add_argument("values", nargs="?", default=DEFAULT_VALUES)
    table.add_argument("--out", default=DEFAULT_TABLE)
    plots = commands.add_parser("plots")
    plots.add_argument("--work", default=DEFAULT_WORK)
    options = parser.parse_args()

    try:
        if options.command == "table":
            make_table(options.values, options.out)
        else:
            work = Path(options.work).resolve()
            os.chdir(ROOT)
            make_plots(work)
    except (DatasheetError, fit.FitError, frames.WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
