
import math
import os
import re
import sys

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: (time, value)}, in the order the deck wrote them."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns of time and value, found {data.shape}")
    waves = {}
    for index, name in enumerate(names):
        time = data[:, 2 * index]
        value = data[:, 2 * index + 1]
        if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
            raise WaveformError(f"{path}: column {name} is not a finite waveform in time order")
        waves[name] = (time, value)
    return waves


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
COMMON = os.path.join(os.path.dirname(os.path.abspath(__file__)), "common.inc")


def read_param(path, name):
    """Value of `.param name=value` in a deck, with SPICE's scale suffixes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise WaveformError(f"{path}: expected one .param {name}, found {len(found)}")
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)", found[0], re.IGNORECASE)
    if not match:
        raise WaveformError(f"{path}: .param {name}={found[0]} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def hit_phase(path=COMMON):
    """Hit start after the clock edge, shared by every bench."""
    return read_param(path, "hit_phase")


def rising_crossings(time, value, level):
    """Times where value rises through level, interpolated between samples."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def fires_in(crossings, start, end):
    return int(np.count_nonzero((crossings >= start) & (crossings < end)))


def delay_after(crossings, start, window):
    """Time from start to the first crossing inside the window, or None."""
    later = crossings[(crossings >= start) & (crossings < start + window)]
    return float(later[0] - start) if later.size else None


def frame_report(hit_wave, level, period, hit_offset, hit_frames, idle_frames, window):
    """Fires per hit frame, delays of every hit and fires in idle frames."""
    crossings = rising_crossings(*hit_wave, level)
    fires = {frame: fires_in(crossings, frame * period, (frame + 1) * period) for frame in hit_frames}
    delays = {frame: delay_after(crossings, frame * period + hit_offset, window) for frame in hit_frames}
    idle = sum(fires_in(crossings, frame * period, (frame + 1) * period) for frame in idle_frames)
    return fires, delays, idle


def worst_delay(delays, missing):
    """Largest delay, with a missing fire counted as the value missing."""
    values = [missing if value is None else value for value in delays.values()]
    if not values:
        raise WaveformError("no hit to measure")
    return max(values)


def say(name, value):
    if isinstance(value, float) and not math.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def count_at(bit_waves, time, vdd):
    """Counter value at a time from its bit waveforms, least significant first."""
    count = 0
    for weight, (bit_time, level) in enumerate(bit_waves):
        if not bit_time[0] <= time <= bit_time[-1]:
            raise WaveformError(f"time {time} is outside the waveform")
        if np.interp(time, bit_time, level) > vdd / 2:
            count += 1 << weight
    return count


def read_count(path, bits=12):
    names = [f"count_{bit}" for bit in range(bits)]
    waves = read_wrdata(path, names)
    return [waves[name] for name in names]
