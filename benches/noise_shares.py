import math
import os
import re
import sys
from collections import defaultdict

# ngspice's summary splits each MOS into these noise sources; 1overf is the flicker part
MOS_PARTS = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
LINE = re.compile(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
LISTED_PCT = 1.0
CLOSURE = 0.05


class SummaryError(ValueError):
    pass


def read_summary(path):
    """Total output noise and each device's noise power and flicker power, from 'print all' of noise2."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error}") from error

    total = None
    power = defaultdict(float)
    flicker = defaultdict(float)
    for line in lines:
        if not line.strip() or not line.lstrip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise SummaryError(f"{path}: unreadable line: {line.strip()}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise SummaryError(f"{path}: not a number: {line.strip()}") from error
        if not math.isfinite(value) or value < 0:
            raise SummaryError(f"{path}: bad noise value: {line.strip()}")
        if name is None:
            total = value
            continue

        segments = name.split(".")
        if segments[-1] in MOS_PARTS:
            if len(segments) < 3:
                raise SummaryError(f"{path}: no device in {name}")
            if segments[-1] == "1overf":
                flicker[".".join(segments[1:-2])] += value**2
        elif name.endswith("_thermal") or name.endswith("_1overf"):
            continue
        else:
            power[".".join(segments[1:-1]) if len(segments) > 2 else name] += value**2

    if total is None or total <= 0:
        raise SummaryError(f"{path}: no total output noise")
    if not power:
        raise SummaryError(f"{path}: no device contributions")
    if abs(sum(power.values()) / total**2 - 1) > CLOSURE:
        raise SummaryError(f"{path}: the devices add up to {math.sqrt(sum(power.values())):.4g} V, not the total {total:.4g} V")
    return total, dict(power), dict(flicker)


def shares(total, power, flicker):
    """(device, share of the noise power in %, flicker part in %), largest first."""
    rows = [(device, 100 * value / total**2, 100 * flicker.get(device, 0.0) / total**2) for device, value in power.items()]
    return sorted(rows, key=lambda row: -row[1])


def figure_name(device):
    return re.sub(r"[^a-z0-9]+", "_", device.lower()).strip("_")


def main(folder):
    total, power, flicker = read_summary(os.path.join(folder, "noise_summary.txt"))
    listed = 0.0
    for device, share, flicker_share in shares(total, power, flicker):
        if share < LISTED_PCT:
            break
        listed += share
        name = figure_name(device)
        print(f"share_{name}_pct = {share:.2f}")
        print(f"flicker_{name}_pct = {flicker_share:.2f}")
    print(f"share_rest_pct = {100 - listed:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (KeyError, SummaryError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        sys.exit(1)
