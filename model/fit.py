"""Readers and fits that turn block simulations into the channel model's parameters.

Times are in ns, voltages in mV and charges in aC, as in the model.
"""

import math
import re
import sys

import numpy as np


class FitError(Exception):
    pass


# READERS

def read_wrdata(path, count):
    """Time and `count` vectors from an ngspice wrdata file, which repeats the time column."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error}")
    if not rows:
        raise FitError(f"{path}: no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise FitError(f"{path}: a line is not a row of numbers")
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise FitError(f"{path}: expected {2 * count} columns")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise FitError(f"{path}: time runs backwards")
    return time, [table[:, 2 * k + 1] for k in range(count)]


def read_printed(path, names):
    """Values that ngspice printed as `name = value` in a log, one for each name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"{path}: {error}")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise FitError(f"{path}: {name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise FitError(f"{path}: {name} = {found[-1]} is not a number")
        if not math.isfinite(values[name]):
            raise FitError(f"{path}: {name} is not finite")
    return values


# WAVEFORMS

def crossing(time, values, level, after, rising=True):
    """First time after `after` at which values cross level in the given direction."""
    above = values > level if rising else values < level
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def sample(time, values, at):
    if at < time[0] or at > time[-1]:
        raise FitError(f"{at:g} lies outside the waveform")
    return float(np.interp(at, time, values))


def lag(time, drive, tau):
    """First-order lag y' = (drive - y) / tau from y = 0, exact for a drive linear between samples."""
    output = np.zeros_like(drive)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        hold = math.exp(-step / tau)
        change = drive[index] - drive[index - 1]
        output[index] = (hold * output[index - 1] + (1 - hold) * drive[index - 1]
                         + change * (1 - tau / step * (1 - hold)))
    return output


def highpass(time, drive, tau):
    """CR high-pass: the drive less the voltage on the capacitor, which lags it by tau."""
    return drive - lag(time, drive, tau)


def pulse_charge(time, start, width, current_na):
    """Charge delivered by a rectangular current pulse, in aC, as a function of time."""
    return current_na * np.clip(time - start, 0.0, width)


# FITS

def golden(cost, low, high, count=60):
    """Minimum of a unimodal cost over log-spaced [low, high]."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    cost_c, cost_d = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(count):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - ratio * (b - a)
            cost_c = cost(math.exp(c))
        else:
            a, c, cost_c = c, d, cost_d
            d = a + ratio * (b - a)
            cost_d = cost(math.exp(d))
    return math.exp((a + b) / 2)


def fit_gain_tau(measured, shape, low, high):
    """Gain and tau for which gain * shape(tau) fits measured best in least squares."""
    def scaled(tau):
        model = shape(tau)
        power = float(np.dot(model, model))
        if power == 0.0:
            raise FitError("the shape is zero")
        return float(np.dot(measured, model)) / power, model

    def cost(tau):
        gain, model = scaled(tau)
        return float(np.sum((measured - gain * model) ** 2))

    tau = golden(cost, low, high)
    if tau < low * 1.01 or tau > high * 0.99:
        raise FitError(f"tau {tau:g} ran to the end of [{low:g}, {high:g}]")
    gain, model = scaled(tau)
    scale = float(np.max(np.abs(measured)))
    misfit = math.sqrt(cost(tau) / len(measured)) / scale if scale > 0 else math.inf
    return gain, tau, misfit


def fit_recovery(time, values, start):
    """Level, amplitude and tau of values = level + amplitude * exp(-(time - start) / tau) after start."""
    span = time >= start
    if np.count_nonzero(span) < 10:
        raise FitError("the recovery needs ten or more points")
    elapsed, measured = time[span] - start, values[span]

    def solve(tau):
        basis = np.vstack([np.ones_like(elapsed), np.exp(-elapsed / tau)]).T
        solution = np.linalg.lstsq(basis, measured, rcond=None)[0]
        return solution, float(np.sum((basis @ solution - measured) ** 2))

    tau = golden(lambda tau: solve(tau)[1], 0.02, 20.0)
    if tau < 0.0202 or tau > 19.8:
        raise FitError(f"recovery tau {tau:g} ran to the end of its range")
    (level, amplitude), _ = solve(tau)
    return float(level), float(amplitude), tau


def fit_step(time, measured, rise, low, high):
    """Size and time of a charge step that reaches measured through a lag of rise."""
    def shape(start):
        return lag(time, (time >= start).astype(float), rise)

    def cost(start):
        model = shape(start)
        power = float(np.dot(model, model))
        if power == 0.0:
            return math.inf
        return float(np.sum((measured - np.dot(measured, model) / power * model) ** 2))

    start = golden(cost, low, high)
    if start < low * 1.0001 or start > high * 0.9999:
        raise FitError(f"step time {start:g} ran to the end of [{low:g}, {high:g}]")
    model = shape(start)
    return float(np.dot(measured, model) / np.dot(model, model)), start


def fit_noise_band(frequency, density):
    """Band edges of a noise density shaped as a CR-RC, shorter time constant first (ns).

    The shape is the same with the two swapped, up to its scale, so only the pair is found.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 10 or np.any(density <= 0) or np.any(frequency <= 0):
        raise FitError("the noise density needs ten or more positive points")
    omega = 2 * math.pi * frequency * 1e-9          # rad/ns
    measured = 2 * np.log(density)

    def misfit(rise, fall):
        shape = np.log((omega * fall) ** 2 / ((1 + (omega * rise) ** 2) * (1 + (omega * fall) ** 2)))
        offset = np.mean(measured - shape)
        return float(np.sum((measured - shape - offset) ** 2))

    grid = np.exp(np.linspace(math.log(0.01), math.log(100.0), 81))
    best = min((misfit(rise, fall), rise, fall) for rise in grid for fall in grid)
    _, rise, fall = best
    for _ in range(40):
        rise = golden(lambda tau: misfit(tau, fall), rise / 1.2, rise * 1.2, 30)
        fall = golden(lambda tau: misfit(rise, tau), fall / 1.2, fall * 1.2, 30)
    return min(rise, fall), max(rise, fall)


def first_crossing_of_lag(time, drive, tau, start):
    """Time after start at which the lag of drive, settled on drive at start, rises through zero."""
    begin = np.searchsorted(time, start)
    span_time = time[begin:]
    span = drive[begin:]
    state = span[0] + lag(span_time, span - span[0], tau)
    return crossing(span_time, state, 0.0, span_time[0])


def fit_decision(time, v_inp, fires, starts, trip_mv):
    """Pre-amplifier tau and decision delay from hit's rising edges after input steps.

    The model's pre-amplifier lags the overdrive (input less trip point) by tau and trips at zero,
    and the decision chain adds a fixed delay.
    """
    if len(fires) != len(starts) or len(fires) < 3:
        raise FitError("the delay fit needs three or more steps, each with its fire")
    drive = v_inp - trip_mv

    def delays(tau):
        return np.array([first_crossing_of_lag(time, drive, tau, start) for start in starts])

    def cost(tau):
        residual = np.asarray(fires) - delays(tau)
        return float(np.sum((residual - residual.mean()) ** 2))

    tau = golden(cost, 0.01, 10.0, 40)
    if tau < 0.0101 or tau > 9.9:
        raise FitError(f"pre-amplifier tau {tau:g} ran to the end of its range")
    delay = float(np.mean(np.asarray(fires) - delays(tau)))
    return tau, delay


# SEARCH

def bisect(detected, low, high, resolution):
    """Least charge in [low, high] that detected() accepts, to within resolution.

    Either end is simulated only if the halving never tried a charge on its side.
    """
    if not low < high:
        raise FitError(f"empty range [{low:g}, {high:g}]")
    seen_high = seen_low = False
    while high - low > resolution:
        middle = (low + high) / 2
        if detected(middle):
            high, seen_high = middle, True
        else:
            low, seen_low = middle, True
    if not seen_high and not detected(high):
        raise FitError(f"not detected even at {high:g}")
    if not seen_low and detected(low):
        raise FitError(f"already detected at {low:g}")
    return (low + high) / 2


# COMMAND LINE

def run(main, label):
    """Runs main, turning a FitError into one line on stderr and exit status 1."""
    try:
        main()
    except FitError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
