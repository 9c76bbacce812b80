import os

import numpy as np

from frames import WaveformError, fail, hit_phase, read_wrdata, say

PERIOD = 5e-9
# idle frames after an idle frame, a 160 aC hit, an injection and a 200 aC hit
FRAMES = {"idle": 13, "hit": 15, "inject": 18, "large": 21}
# time constants tried for the reset's settling, 10 ps to 2 ns
TAUS = np.geomspace(10e-12, 2e-9, 400)


def window(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples between {start} and {stop}")
    return time[inside], value[inside]


def excursion(time, value, start, stop):
    """Largest deviation from the rest level (0 V) inside [start, stop], with its sign."""
    _, inside = window(time, value, start, stop)
    high, low = inside.max(), inside.min()
    return float(high if abs(high) >= abs(low) else low)


def frame_excursions(time, value, frames, phase, period=PERIOD):
    """Excursion of each named frame from the hit's phase to the next edge."""
    return {name: excursion(time, value, frame * period + phase, (frame + 1) * period)
            for name, frame in frames.items()}


def drift(time, value, frame, reference, phase, period=PERIOD):
    """Largest deviation, with its sign, of one frame's counting window from a reference frame's."""
    frame_time, frame_value = window(time, value, frame * period + phase, (frame + 1) * period)
    reference_value = np.interp(frame_time - (frame - reference) * period, time, value)
    difference = frame_value - reference_value
    return float(difference[np.argmax(np.abs(difference))])


def falling_crossing(time, value, level, start, stop):
    span_time, span = window(time, value, start, stop)
    index = np.nonzero((span[:-1] >= level) & (span[1:] < level))[0]
    if index.size == 0:
        raise WaveformError(f"no fall through {level} between {start} and {stop}")
    first = index[0]
    fraction = (span[first] - level) / (span[first] - span[first + 1])
    return float(span_time[first] + fraction * (span_time[first + 1] - span_time[first]))


def settling_tau(time, value, start, stop):
    """Time constant of value's exponential approach to a level, fitted over [start, stop] from where
    its deviation from the last sample has fallen for good below 30 % of the largest; the level is
    fitted with the amplitude for every trial tau."""
    span_time, span = window(time, value, start, stop)
    deviation = np.abs(span - span[-1])
    tail = int(np.nonzero(deviation >= 0.3 * deviation.max())[0][-1]) + 1
    span_time, span = span_time[tail:], span[tail:]
    if span.size < 8:
        raise WaveformError("too few samples to fit the reset's settling")
    best = None
    for tau in TAUS:
        basis = np.column_stack([np.ones_like(span_time), np.exp(-(span_time - span_time[0]) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, span, rcond=None)
        misfit = float(np.sum((basis @ coefficients - span) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, tau)
    if best[1] in (TAUS[0], TAUS[-1]):
        raise WaveformError("the reset's settling has no time constant inside the tried range")
    return float(best[1])


def reset_tau(time, csa_input, reset, vdd, frame, period=PERIOD):
    """Loaded time constant of the reset in one frame, from the first 0.1 ns of conduction to 0.1 ns
    before the release."""
    release = falling_crossing(time, reset, vdd / 2, frame * period, (frame + 1) * period)
    return settling_tau(time, csa_input, frame * period + 0.1e-9, release - 0.1e-9)


def main(folder):
    phase = hit_phase()
    waves = read_wrdata(os.path.join(folder, "wave.txt"), ["shaper_out", "csa_out", "csa_in", "rst"])
    time, shaper = waves["shaper_out"]
    found = frame_excursions(time, shaper, FRAMES, phase)
    for name, volts in found.items():
        say(f"excursion_{name}_mv", volts * 1e3)
    say("excursion_mv", max(abs(volts) for volts in found.values()) * 1e3)

    _, csa = waves["csa_out"]
    residue = drift(time, csa, FRAMES["large"], FRAMES["idle"], phase)
    say("reset_drift_signed_mv", residue * 1e3)
    say("reset_drift_mv", abs(residue) * 1e3)
    _, csa_input = waves["csa_in"]
    _, reset = waves["rst"]
    say("reset_tau_ns", reset_tau(time, csa_input, reset, float(reset.max()), FRAMES["large"]) * 1e9)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, WaveformError) as error:
        fail(str(error))
