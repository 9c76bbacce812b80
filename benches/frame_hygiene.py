import os

import numpy as np

from frames import WaveformError, fail, read_wrdata, say

PERIOD = 5e-9
WINDOW = (1e-9, 5e-9)
# idle frames after an idle frame, a 160 aC hit, an injection and a 200 aC hit
FRAMES = {"idle": 13, "hit": 15, "inject": 18, "large": 21}


def excursion(time, value, start, stop):
    """Largest deviation from the rest level (0 V) inside [start, stop], with its sign."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples between {start} and {stop}")
    window = value[inside]
    high, low = window.max(), window.min()
    return float(high if abs(high) >= abs(low) else low)


def frame_excursions(time, value, frames, period=PERIOD, window=WINDOW):
    return {name: excursion(time, value, frame * period + window[0], frame * period + window[1])
            for name, frame in frames.items()}


def main(folder):
    time, value = read_wrdata(os.path.join(folder, "wave.txt"), ["shaper_out"])["shaper_out"]
    found = frame_excursions(time, value, FRAMES)
    for name, volts in found.items():
        say(f"excursion_{name}_mv", volts * 1e3)
    say("excursion_mv", max(abs(volts) for volts in found.values()) * 1e3)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, WaveformError) as error:
        fail(str(error))
