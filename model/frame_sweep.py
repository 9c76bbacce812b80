"""Sweep of the clamped frame's timing and time constants on the channel model.

Usage: python3 model/frame_sweep.py TT_PARAMS SS_COLD_PARAMS OUT [--workers N]
TT_PARAMS and SS_COLD_PARAMS are the model bench's model_params.txt at tt and at ss_cold. Writes
OUT/frame_sweep.csv and OUT/frame_sweep_table.rst.
"""

import argparse
import concurrent.futures
import csv
import math
import re
import sys
import tempfile
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from bench import compile_model, run_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# FRAME
FRAME_NS = 5.0
EDGE_MARGIN_NS = 0.2        # a fire must come this long before the next clock edge
HIT_DELAY_LIMIT_NS = 4.0
CLAMP_AFTER_RESET_NS = 0.08
RESET_TURN_ON_NS = 0.1
RESET_TAU_NS = {"tt": 0.175, "ss_cold": 0.195}   # CSA in reset with the clamp holding the shaper
STEP_NS = 0.01

# NOISE
# Shares at the shaper output, measured at ff_hot with the present tau_a and tau_s. The white part
# scales with the band, the 1/f and kT/C parts are held.
WHITE_SHARE = 0.8
FF_HOT_NOISE_RATIO = 1.059    # threshold over noise 6.84 at tt against 6.46 at ff_hot, CI at c590db3

# GRID
PHASES_NS = [1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]
RESET_LENGTHS_NS = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
RISE_FACTORS = [0.8, 1.0, 1.25]
SHAPER_TAUS_NS = [1.5, 2.0, 2.6, 3.2]
LEFT_NEEDED_NS = 1.2
BEST_ROWS = 12

PARAMETER_NAMES = [
    "csa_gain_mv_per_ac", "csa_rise_ns", "shaper_gain", "shaper_tau_ns", "reset_ns",
    "reset_residue", "pedestal_ac", "release_kick_mv", "release_tau_ns", "inject_ac",
    "noise_rms_mv", "noise_rise_ns", "noise_fall_ns", "offset_mv", "vth_mv", "disc_tau_ns",
    "disc_delay_ns",
]
HITS = ["lone", "burst_1", "burst_2", "burst_3"]


# READERS

def read_parameters(path):
    """The model bench's `name = value` lines; every line must parse and every parameter be there."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise fit.FitError(f"{path}: {error}")
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z_]+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise fit.FitError(f"{path}:{number}: not a `name = value` line")
        name, value = match.groups()
        if name in values:
            raise fit.FitError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise fit.FitError(f"{path}:{number}: {name} = {value} is not a number")
        if not math.isfinite(values[name]):
            raise fit.FitError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise fit.FitError(f"{path}: no {', '.join(missing)}")
    return values


HIT_LINE = re.compile(r"(\w+) start_ns=(\S+) end_ns=(\S+) own=([01]) fires=(\d+) "
                      r"delay_ns=(\S+) peak_mv=(\S+)")


def parse_hit_frames(text):
    """Hit frames, idle fires and the shaper trace from the testbench's hit_frames run."""
    hits, idle_fires, time, shaper = {}, [], [], []
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word == "shaper":
            fields = line.split()
            try:
                if len(fields) != 3:
                    raise ValueError
                time.append(float(fields[1]))
                shaper.append(float(fields[2]))
            except ValueError:
                raise fit.FitError(f"garbled trace line: {line}")
        elif word in HITS:
            match = HIT_LINE.fullmatch(line.strip())
            if not match or word in hits:
                raise fit.FitError(f"garbled or repeated hit line: {line}")
            _, start, end, own, fires, delay, peak = match.groups()
            try:
                hit = {"start_ns": float(start), "end_ns": float(end), "own": own == "1",
                       "fires": int(fires), "delay_ns": None if delay == "none" else float(delay),
                       "peak_mv": float(peak)}
            except ValueError:
                raise fit.FitError(f"garbled hit line: {line}")
            if hit["own"] and (hit["fires"] != 1 or hit["delay_ns"] is None
                               or hit["delay_ns"] >= hit["end_ns"] - hit["start_ns"]):
                raise fit.FitError(f"hit line contradicts itself: {line}")
            hits[word] = hit
        elif word == "idle_fires":
            match = re.fullmatch(r"idle_fires = (\d+)", line.strip())
            if not match:
                raise fit.FitError(f"garbled line: {line}")
            idle_fires.append(int(match.group(1)))
    missing = [name for name in HITS if name not in hits]
    if missing:
        raise fit.FitError(f"the model printed no {', '.join(missing)}")
    if len(idle_fires) != 1:
        raise fit.FitError("the model printed idle_fires other than once")
    time, shaper = np.array(time), np.array(shaper)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise fit.FitError("the shaper trace is missing or out of order")
    return hits, idle_fires[0], time, shaper


# MEASUREMENTS

def window_peak(time, values, start, stop):
    """Largest sample from start up to, and not including, stop."""
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise fit.FitError(f"no sample from {start:g} to {stop:g}")
    return float(np.max(values[inside]))


def rising_crossing(time, values, level, start, stop):
    """First time in [start, stop) at which values rise through level, or None if they never do.

    A window that opens above the level crosses at its first sample.
    """
    inside = np.flatnonzero((time >= start) & (time < stop))
    if len(inside) == 0:
        raise fit.FitError(f"no sample from {start:g} to {stop:g}")
    if values[inside[0]] >= level:
        return float(time[inside[0]])
    for index in inside[1:]:
        if values[index] >= level:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return None


def white_noise_power(rise_ns, shaper_tau_ns):
    """Integral of |H|^2 over frequency from zero, for H = s tau_s / ((1 + s tau_a)(1 + s tau_s))."""
    if rise_ns <= 0 or shaper_tau_ns <= 0:
        raise fit.FitError("time constants must be positive")
    return shaper_tau_ns / (4 * rise_ns * (rise_ns + shaper_tau_ns))


def scaled_noise(noise_mv, rise_ref_ns, tau_ref_ns, rise_ns, tau_ns, white_share=WHITE_SHARE):
    """Shaper-output noise after the CSA rise and shaper tau move, from the reference noise."""
    ratio = white_noise_power(rise_ns, tau_ns) / white_noise_power(rise_ref_ns, tau_ref_ns)
    return noise_mv * math.sqrt(white_share * ratio + 1.0 - white_share)


def reset_residue(length_ns, tau_ns):
    return math.exp(-(length_ns - RESET_TURN_ON_NS) / tau_ns)


def delay_left(phase_ns, crossing_ns):
    """Time left to the discriminator once the shaper has crossed the threshold."""
    return FRAME_NS - EDGE_MARGIN_NS - (phase_ns + crossing_ns)


def hits_meet(hits, idle_fires, phase_ns):
    """Every hit fires once in its own frame, within 4 ns and ahead of the edge's margin."""
    if idle_fires:
        return False
    limit = min(HIT_DELAY_LIMIT_NS, FRAME_NS - EDGE_MARGIN_NS - phase_ns)
    return all(hit["own"] and hit["delay_ns"] <= limit + 1e-9 for hit in hits.values())


# MODEL RUNS

def run_hit_frames(binary, parameters, phase_ns):
    # The sweep's phase replaces any phase that the fitted parameters carry, since Icarus reads the
    # first of two plusargs of one name.
    output = run_model(binary, dict(parameters, phase_ns=phase_ns), ["+hit_frames", "+trace=1"])
    hits, idle_fires, time, shaper = parse_hit_frames(output)

    # The testbench's own peak checks the window that the trace is read over.
    for name, hit in hits.items():
        peak = window_peak(time, shaper, hit["start_ns"], hit["end_ns"])
        if abs(peak - hit["peak_mv"]) > 1e-4:
            raise fit.FitError(f"{name}: peak {peak:g} from the trace against {hit['peak_mv']:g} printed")
    return hits, idle_fires, time, shaper


def corner_parameters(fitted, fitted_tt, corner, choice, threshold_mv):
    """The corner's fitted parameters with the frame's choice, the new dummies and no noise."""
    tau_r = RESET_TAU_NS[corner]
    return dict(
        fitted,
        csa_rise_ns=fitted["csa_rise_ns"] * choice["rise_factor"],
        shaper_tau_ns=choice["shaper_tau_ns"] * fitted["shaper_tau_ns"] / fitted_tt["shaper_tau_ns"],
        reset_ns=choice["reset_ns"],
        reset_tau_ns=tau_r,
        reset_residue=reset_residue(choice["reset_ns"], tau_r),
        clamp_ns=choice["clamp_ns"],
        release_kick_mv=0.0,
        pedestal_ac=0.0,
        noise_rms_mv=0.0,
        vth_mv=threshold_mv,
        step_ns=STEP_NS,
    )


def evaluate(binary, fitted, choice):
    row = dict(choice)
    tt = fitted["tt"]
    phase = choice["phase_ns"]

    # NOISE
    noise_tt = scaled_noise(tt["noise_rms_mv"], tt["csa_rise_ns"], tt["shaper_tau_ns"],
                            tt["csa_rise_ns"] * choice["rise_factor"], choice["shaper_tau_ns"])
    row["noise_tt_mv"] = noise_tt
    if not choice["feasible"]:
        return row

    # THRESHOLD AT TT
    # The peak does not depend on the threshold, so the first run holds the discriminator off.
    hits, _, time, shaper = run_hit_frames(binary, corner_parameters(tt, tt, "tt", choice, 1e3), phase)
    lone = hits["lone"]
    row["lone_peak_tt_mv"] = window_peak(time, shaper, lone["start_ns"], lone["end_ns"])
    threshold = row["lone_peak_tt_mv"] / 2
    row["threshold_mv"] = threshold
    row["snr_tt"] = threshold / noise_tt
    row["snr_ff_hot"] = threshold / (noise_tt * FF_HOT_NOISE_RATIO)

    # HITS AT EACH CORNER WITH THE TT THRESHOLD
    for corner, label in (("tt", "tt"), ("ss_cold", "ss")):
        hits, idle_fires, time, shaper = run_hit_frames(
            binary, corner_parameters(fitted[corner], tt, corner, choice, threshold), phase)
        third = hits["burst_3"]
        peak = window_peak(time, shaper, third["start_ns"], third["end_ns"])
        crossing = rising_crossing(time, shaper, threshold, third["start_ns"], third["end_ns"])
        row[f"burst3_margin_{label}_mv"] = peak - threshold
        row[f"burst3_fire_{label}_ns"] = third["delay_ns"]
        row[f"burst3_crossing_{label}_ns"] = None if crossing is None else crossing - third["start_ns"]
        row[f"lone_fire_{label}_ns"] = hits["lone"]["delay_ns"]
        row[f"own_{label}"] = all(hit["own"] for hit in hits.values())
        row[f"idle_fires_{label}"] = idle_fires
        row[f"meets_{label}"] = hits_meet(hits, idle_fires, phase)
    if row["burst3_crossing_ss_ns"] is not None:
        row["delay_left_ss_ns"] = delay_left(phase, row["burst3_crossing_ss_ns"])
    row["meets"] = row["meets_tt"] and row["meets_ss"]
    return row


def choices():
    for phase in PHASES_NS:
        for length in RESET_LENGTHS_NS:
            for factor in RISE_FACTORS:
                for tau in SHAPER_TAUS_NS:
                    clamp = round(length + CLAMP_AFTER_RESET_NS, 6)
                    yield {"phase_ns": phase, "reset_ns": length, "clamp_ns": clamp,
                           "rise_factor": factor, "shaper_tau_ns": tau,
                           "feasible": clamp <= phase + 1e-9}


# TABLES

COLUMNS = [
    ("phase_ns", "Hit phase (ns)", "{:.1f}"),
    ("reset_ns", "Reset (ns)", "{:.1f}"),
    ("csa_rise_tt_ns", "CSA rise, tt (ns)", "{:.2f}"),
    ("shaper_tau_ns", "Shaper tau, tt (ns)", "{:.1f}"),
    ("lone_peak_tt_mv", "Lone peak, tt (mV)", "{:.2f}"),
    ("threshold_mv", "Threshold (mV)", "{:.2f}"),
    ("burst3_margin_ss_mv", "Third burst hit overdrive, ss_cold (mV)", "{:.2f}"),
    ("burst3_crossing_ss_ns", "Third burst hit crossing, ss_cold (ns)", "{:.2f}"),
    ("burst3_fire_ss_ns", "Third burst hit fire, ss_cold (ns)", "{:.2f}"),
    ("lone_fire_ss_ns", "Lone hit fire, ss_cold (ns)", "{:.2f}"),
    ("own_ss", "Every hit in its own frame, ss_cold", None),
    ("delay_left_ss_ns", "Discriminator delay left, ss_cold (ns)", "{:.2f}"),
    ("snr_tt", "Threshold over noise, tt", "{:.2f}"),
    ("snr_ff_hot", "Threshold over noise, ff_hot", "{:.2f}"),
    ("meets", "Burst and lone hit, tt and ss_cold", None),
]


def cell(row, key, form):
    value = row.get(key)
    if key == "meets":
        if not row["feasible"]:
            return "infeasible"
        return "meets" if value else "misses"
    if value is None:
        return "none" if row["feasible"] else ""
    if isinstance(value, bool):
        return "yes" if value else "no"
    return form.format(value)


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, (_, title, _) in enumerate(COLUMNS):
        lines.append(f"   {'* -' if index == 0 else '  -'} {title}")
    for row in rows:
        for index, (key, _, form) in enumerate(COLUMNS):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell(row, key, form)}".rstrip())
    return lines


def best_rows(rows):
    eligible = [row for row in rows if row.get("delay_left_ss_ns") is not None
                and row["delay_left_ss_ns"] >= LEFT_NEEDED_NS]
    return sorted(eligible, key=lambda row: (-row["snr_ff_hot"], -row["delay_left_ss_ns"]))


def best_of_each_band(rows):
    """The best row of each CSA rise and shaper tau, by threshold over noise at ff_hot."""
    best = {}
    for row in best_rows(rows):
        best.setdefault((row["rise_factor"], row["shaper_tau_ns"]), row)
    return list(best.values())


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 100).splitlines() + [""]


def write_tables(rows, out, sources):
    names = ["phase_ns", "reset_ns", "clamp_ns", "rise_factor", "csa_rise_tt_ns", "shaper_tau_ns",
             "feasible", "noise_tt_mv", "lone_peak_tt_mv", "threshold_mv", "snr_tt", "snr_ff_hot"]
    for label in ("tt", "ss"):
        names += [f"burst3_margin_{label}_mv", f"burst3_crossing_{label}_ns", f"burst3_fire_{label}_ns",
                  f"lone_fire_{label}_ns", f"own_{label}", f"idle_fires_{label}", f"meets_{label}"]
    names += ["delay_left_ss_ns", "meets"]
    with open(out / "frame_sweep.csv", "w", newline="") as table:
        table.write(f"# Generated by model/frame_sweep.py from {sources}.\n")
        writer = csv.DictWriter(table, names, restval="", extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in row.items()})

    best = best_rows(rows)
    lines = [f".. Generated by model/frame_sweep.py from {sources}.", "", "Frame sweep", "===========", ""]
    lines += paragraph(f"""
        Generated by ``python3 model/frame_sweep.py`` on the channel model from {sources}, with the
        shaper clamp, no release dip, no pedestal and no noise. The clamp opens
        {CLAMP_AFTER_RESET_NS:g} ns after the reset, and the reset leaves
        exp(-(reset - {RESET_TURN_ON_NS:g} ns) / tau_r) of the charge it finds, with tau_r of
        {RESET_TAU_NS['tt']:g} ns at tt and {RESET_TAU_NS['ss_cold']:g} ns at ss_cold. The reset
        length is the same at both corners. The CSA rise is the corner's fit times the row's factor,
        and the shaper tau at ss_cold is the row's times the ratio of the two corners' fits.""")
    lines += paragraph(f"""
        Hit times are from the hit's start. The threshold is half the lone hit's peak at tt and is
        used at ss_cold too. A row meets when every lone and burst hit fires exactly once in its own
        frame within {HIT_DELAY_LIMIT_NS:g} ns and {EDGE_MARGIN_NS:g} ns ahead of the next edge,
        with no fire in an idle frame, at tt and at ss_cold. The threshold over noise scales the
        fitted noise at tt with the band for the white share of {WHITE_SHARE:g}, and takes
        ff_hot's noise as {FF_HOT_NOISE_RATIO:g} times tt's.""")
    lines += ["Best rows", "---------", ""]
    lines += paragraph(f"""
        Rows with at least {LEFT_NEEDED_NS:g} ns of discriminator delay left at ss_cold, by
        threshold over noise at ff_hot, then by the delay left.""")
    lines += list_table(best[:BEST_ROWS]) + ["", "Best row of each band", "---------------------", ""]
    lines += paragraph("The first of the rows above for each CSA rise and shaper tau.")
    lines += list_table(best_of_each_band(rows)) + ["", "Every choice", "------------", ""]
    lines += paragraph("A choice whose clamp opens after the hit's start is infeasible.")
    lines += list_table(rows)
    (out / "frame_sweep_table.rst").write_text("\n".join(lines) + "\n")
    return best


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tt_params", type=Path)
    parser.add_argument("ss_cold_params", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--source", default="the model bench's parameters at tt and ss_cold",
                        help="where the parameter files come from, for the tables' notes")
    options = parser.parse_args()
    if not 1 <= options.workers <= 2:
        raise fit.FitError("at most two model runs at a time")
    fitted = {"tt": read_parameters(options.tt_params),
              "ss_cold": read_parameters(options.ss_cold_params)}
    options.out.mkdir(parents=True, exist_ok=True)

    grid = list(choices())
    for choice in grid:
        choice["csa_rise_tt_ns"] = fitted["tt"]["csa_rise_ns"] * choice["rise_factor"]
    with tempfile.TemporaryDirectory() as work:
        binary = compile_model(Path(work))
        with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
            rows = list(pool.map(lambda choice: evaluate(binary, fitted, choice), grid))

    best = write_tables(rows, options.out, options.source)
    for row in best[:BEST_ROWS]:
        print(", ".join(f"{title} {cell(row, key, form)}" for key, title, form in COLUMNS))


if __name__ == "__main__":
    fit.run(main, "frame sweep")
