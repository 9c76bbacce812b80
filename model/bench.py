"""Model bench: fits the channel model to block simulations at one corner and compares its minimum
detected charge with the transistors'.

Runs as a sign-off command in the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Prints every fitted parameter, both charges and qmin_error_pct.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from frame_hygiene import settling_tau  # noqa: E402
from frames import WaveformError, hit_phase  # noqa: E402

ROOT = Path.cwd()
HIT_CHARGE_AC = 160.2          # 89 nA for 1.8 ns
HIT_CURRENT_NA = 89.0
HIT_WIDTH_NS = 1.8
FRAME_NS = 5.0
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# DECKS

def inline(path, seen=()):
    """Deck lines with every `.include $ROOT/...` replaced by the file's own lines."""
    if path in seen:
        raise fit.FitError(f"{path} includes itself")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise fit.FitError(f"{path}: {error}")
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += inline(ROOT / match.group(1), seen + (path,))
        elif "$ROOT" in line:
            raise fit.FitError(f"{path}: $ROOT outside an .include: {line}")
        else:
            lines.append(line)
    return lines


def assemble(deck, header, netlist, params=None):
    """The deck with the corner's header and cells first, and parameters that override its own."""
    lines = inline(ROOT / deck)
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + body + overrides + [".end", ""])


def simulate(deck, folder, header, netlist, params=None):
    """Runs one deck in its own folder with ngspice on one thread; returns the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "run.sp").write_text(assemble(deck, header, netlist, params))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise fit.FitError(f"{deck} failed in {folder} (status {status})")
    return folder


# FRONT END

def fit_front_end(folder):
    time, (csa, shaper, reset, clock, clamp) = fit.read_wrdata(folder / "frontend.txt", 5)
    time, csa, shaper = time * 1e9, csa * 1e3, shaper * 1e3
    supply = float(np.max(clock))

    def frame_shifted(values, start, stop):
        """The waveform over [start, stop] less the same span one frame earlier."""
        span = (time >= start) & (time <= stop)
        return time[span], values[span] - np.interp(time[span] - FRAME_NS, time, values)

    # CSA and CR against the idle frame before the hit
    phase = hit_phase() * 1e9
    hit_start = 60.0 + phase
    span_time, csa_step = frame_shifted(csa, hit_start, 64.9)
    _, shaper_step = frame_shifted(shaper, hit_start, 64.9)
    charge = fit.pulse_charge(span_time, hit_start, HIT_WIDTH_NS, HIT_CURRENT_NA)
    gain, rise, csa_misfit = fit.fit_gain_tau(
        csa_step, lambda tau: fit.lag(span_time, charge, tau), 0.02, 20.0)
    shaper_gain, shaper_tau, shaper_misfit = fit.fit_gain_tau(
        shaper_step, lambda tau: fit.highpass(span_time, csa_step, tau), 0.05, 50.0)

    # reset, pedestal and residue of the hit after the next reset
    edge = 55.0
    reset_end = fit.crossing(time, reset, supply / 2, edge, rising=False)
    clamp_end = fit.crossing(time, clamp, supply / 2, edge, rising=False)
    held = fit.sample(time, csa, fit.crossing(time, reset, 0.9 * supply, edge, rising=False))
    idle = fit.sample(time, csa, 59.9)
    before_reset = fit.sample(time, csa, 64.9) - idle
    after_reset = fit.sample(time, csa, 69.9) - idle
    if before_reset <= 0:
        raise fit.FitError("the hit does not raise the CSA output")

    # settling in reset after the hit, from the first 0.1 ns of conduction to 0.1 ns before the release
    next_edge = edge + 2 * FRAME_NS
    next_end = fit.crossing(time, reset, supply / 2, next_edge, rising=False)
    try:
        reset_tau = settling_tau(time * 1e-9, csa, (next_edge + 0.1) * 1e-9, (next_end - 0.1) * 1e-9) * 1e9
    except WaveformError as error:
        raise fit.FitError(f"reset settling: {error}")

    # release kick: the CSA output dips as the switch opens and recovers as the dummy takes the charge.
    # The clamp holds the shaper until it opens, so the kick that counts is what is left then.
    kick_start = max(reset_end, clamp_end)
    span = (time >= kick_start) & (time <= 59.9)
    dip = time[span][np.argmax(np.abs(csa[span] - idle))]
    _, kick, release_tau = fit.fit_recovery(time[span], csa[span], dip)
    kick = kick * math.exp((dip - kick_start) / release_tau)

    # injection, against the idle frame before it
    inject_time, inject_step = frame_shifted(csa, 40.0, 44.9)
    injected_mv, _ = fit.fit_step(inject_time, inject_step, rise, 40.05, 43.0)

    return {
        "csa_gain_mv_per_ac": gain,
        "csa_rise_ns": rise,
        "shaper_gain": shaper_gain,
        "shaper_tau_ns": shaper_tau,
        "reset_ns": reset_end - edge,
        "reset_tau_ns": reset_tau,
        "clamp_ns": clamp_end - edge,
        "phase_ns": phase,
        "reset_residue": after_reset / (gain * HIT_CHARGE_AC),
        "pedestal_ac": (idle - held) / gain,
        "release_kick_mv": kick,
        "release_tau_ns": release_tau,
        "inject_ac": injected_mv / gain,
    }, {"csa_misfit": csa_misfit, "shaper_misfit": shaper_misfit}


# NOISE

def fit_noise(folder):
    frequency, (density,) = fit.read_wrdata(folder / "noise_density.txt", 1)
    band = (frequency >= 1e6) & (frequency <= 1e10)
    rise, fall = fit.fit_noise_band(frequency[band], density[band])
    total = fit.read_printed(folder / "run.log", ["noise_mv"])["noise_mv"]
    return {"noise_rms_mv": total, "noise_rise_ns": rise, "noise_fall_ns": fall}


# DISCRIMINATOR

STEP_STARTS_NS = [40.0, 55.0, 70.0, 85.0, 100.0]


def fit_discriminator(folder, threshold_mv, offset_mv):
    time, (v_inp, hit) = fit.read_wrdata(folder / "disc.txt", 2)
    time, v_inp = time * 1e9, v_inp * 1e3
    supply = float(np.max(hit))
    fires = [fit.crossing(time, hit, supply / 2, start) for start in STEP_STARTS_NS]
    for start, fire in zip(STEP_STARTS_NS, fires):
        if fire > start + 8.0:
            raise fit.FitError(f"the step at {start:g} ns did not fire while held")
    tau, delay = fit.fit_decision(time, v_inp, fires, STEP_STARTS_NS, threshold_mv + offset_mv)
    return {"offset_mv": offset_mv, "vth_mv": threshold_mv,
            "disc_tau_ns": tau, "disc_delay_ns": delay}


# MODEL RUNS

def compile_model(work):
    binary = work / "model.vvp"
    status = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                             str(ROOT / "model/pcp_channel_model.sv"), str(ROOT / "model/tb_model.sv")])
    if status.returncode != 0:
        raise fit.FitError("the model does not compile")
    return binary


def run_model(binary, parameters, extra):
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()] + extra
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError(f"the model run stopped: {result.stderr.strip()}")
    return result.stdout


def model_detects(binary, parameters, charge_ac):
    output = run_model(binary, dict(parameters, noise_rms_mv=0.0), [f"+charge_ac={charge_ac:.6g}"])
    found = re.findall(r"^detected = ([01])$", output, re.MULTILINE)
    if len(found) != 1:
        raise fit.FitError(f"the model printed no detection: {output.strip()}")
    return found[0] == "1"


# MAIN

def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise fit.FitError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # BLOCK SIMULATIONS
    blocks = {
        "frontend": "benches/model_frontend.sp",
        "noise": "benches/noise.sp",
        "offset": "benches/offset.sp",
        "disc": "benches/model_disc.sp",
    }
    with concurrent.futures.ThreadPoolExecutor(len(blocks)) as pool:
        runs = {name: pool.submit(simulate, deck, work / name, header, netlist)
                for name, deck in blocks.items()}
        folders = {name: run.result() for name, run in runs.items()}

    # FIT
    parameters, quality = fit_front_end(folders["frontend"])
    parameters.update(fit_noise(folders["noise"]))
    threshold_mv = fit.read_printed(folders["disc"] / "run.log", ["vth_mv"])["vth_mv"]
    offset_mv = fit.read_printed(folders["offset"] / "run.log", ["offset_mv"])["offset_mv"]
    parameters.update(fit_discriminator(folders["disc"], threshold_mv, offset_mv))
    (work / "model_params.txt").write_text(
        "".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))
    for name, value in list(parameters.items()) + list(quality.items()):
        print(f"{name} = {value:.6g}")

    # MINIMUM DETECTED CHARGE
    binary = compile_model(work)
    qmin_model = fit.bisect(lambda q: model_detects(binary, parameters, q), 10.0, 320.0, 0.5)
    print(f"qmin_model_ac = {qmin_model:.4g}", flush=True)

    def transistors_detect(charge_ac):
        folder = simulate("benches/model_lone.sp", work / f"lone_{charge_ac:.2f}", header, netlist,
                          {"charge_ac": f"{charge_ac:.4f}"})
        return fit.read_printed(folder / "run.log", ["detected"])["detected"] > 0.5

    qmin_transistors = fit.bisect(transistors_detect, 40.0, 160.0, 2.0)
    print(f"qmin_transistors_ac = {qmin_transistors:.4g}")
    print(f"qmin_error_pct = {100 * (qmin_model - qmin_transistors) / qmin_transistors:.3g}")


if __name__ == "__main__":
    fit.run(main, "model bench")
