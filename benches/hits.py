import os
import sys

from frames import WaveformError, fail, frame_report, hit_phase, read_wrdata, say, worst_delay

PERIOD = 5e-9
LONE = [15]
BURST = [18, 19, 20]
IDLE = [13, 14, 16, 17, 21, 22]
MISSING_NS = 1000.0


def main(folder, vdd, offset=0):
    """offset: frames between time 0 and the pattern's frame 0, for a pattern run after a start-up."""
    waves = read_wrdata(os.path.join(folder, "hits.txt"), ["hit", "shaper_out"])
    time, level = waves["hit"]
    fires, delays, idle = frame_report((time - offset * PERIOD, level), vdd / 2, PERIOD, hit_phase(), LONE + BURST,
                                       IDLE, PERIOD)
    say("single_fires", fires[LONE[0]])
    say("burst_wrong_frames", sum(1 for frame in BURST if fires[frame] != 1))
    for frame, delay in delays.items():
        say(f"delay_frame{frame}_ns", MISSING_NS if delay is None else delay * 1e9)
    say("delay_ns", worst_delay(delays, MISSING_NS * 1e-9) * 1e9)
    say("idle_fires", idle)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), int(sys.argv[1]) if len(sys.argv) > 1 else 0)
    except (KeyError, ValueError, WaveformError) as error:
        fail(str(error))
