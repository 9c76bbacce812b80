import os

from frames import WaveformError, count_at, fail, read_count, say

# Each count is read at the end of the frame after the last one that could fire, since a fire late in
# a frame is still rippling through the counter at that frame's end.
INJECTIONS_READ = 229.9e-9
EMPTY_READ = 389.9e-9


def main(folder, vdd):
    bits = read_count(os.path.join(folder, "count.txt"))
    after_injections = count_at(bits, INJECTIONS_READ, vdd)
    say("count_on", after_injections)
    say("count_off", count_at(bits, EMPTY_READ, vdd) - after_injections)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, WaveformError) as error:
        fail(str(error))
