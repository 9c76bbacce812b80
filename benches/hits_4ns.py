import os

from frames import WaveformError, fail, frame_report, hit_phase, read_wrdata, say

PERIOD = 4e-9
HITS = [15, 18, 19, 20]
IDLE = [13, 14, 16, 17, 21, 22]


def main(folder, vdd):
    waves = read_wrdata(os.path.join(folder, "hits.txt"), ["hit", "copy"])
    fires, _, _ = frame_report(waves["hit"], vdd / 2, PERIOD, hit_phase(), HITS + IDLE, [], PERIOD)
    wrong = sum(1 for frame in HITS if fires[frame] != 1) + sum(1 for frame in IDLE if fires[frame] != 0)
    say("wrong_frames", wrong)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, WaveformError) as error:
        fail(str(error))
