import os

from frames import WaveformError, count_at, fail, read_count, say

HITS_SENT = 20
READ_AT = 322e-9


def main(folder, vdd):
    count = count_at(read_count(os.path.join(folder, "count.txt")), READ_AT, vdd)
    say("count", count)
    say("count_error", count - HITS_SENT)


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, WaveformError) as error:
        fail(str(error))
