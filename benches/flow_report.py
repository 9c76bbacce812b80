import argparse
import re
import sys

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")

# Recovery and clock-gating checks are reported as max paths and removal as min paths, so they
# count with setup and hold.
CHECKS = {"max": "setup", "min": "hold"}


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as file:
            return file.read().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def route_violations(lines, name="route log"):
    counts = []
    for number, line in enumerate(lines, 1):
        if "DRT-0199" not in line:
            continue
        match = ROUTE_COUNT.search(line.strip())
        if not match:
            raise ReportError(f"{name}, line {number}: unreadable violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{name}: no detailed-route violation count (DRT-0199)")
    # Every pass of the router prints its count, and the last one is the routed design's.
    return counts[-1]


def corner_slacks(lines, name="slack report"):
    """Slacks of every reported path, keyed by (corner, max or min)."""
    slacks = {}
    path = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        where = f"{name}, line {number}"
        if text.startswith("Startpoint:"):
            path = {}
        elif text.startswith(("Endpoint:", "Path Group:")):
            continue
        elif text.startswith("No paths found"):
            raise ReportError(f"{where}: the report found no paths")
        elif text.startswith("Path Type:"):
            kind = text.split(":", 1)[1].strip()
            if path is None or kind not in CHECKS:
                raise ReportError(f"{where}: unreadable path type: {text!r}")
            path["kind"] = kind
        elif text.startswith("Corner:"):
            corner = text.split(":", 1)[1].strip()
            if path is None or not re.fullmatch(r"\w+", corner):
                raise ReportError(f"{where}: unreadable corner: {text!r}")
            path["corner"] = corner
        elif "slack (" in text:
            match = SLACK.match(text)
            if not match:
                raise ReportError(f"{where}: unreadable slack: {text!r}")
            if path is None or "kind" not in path or "corner" not in path:
                raise ReportError(f"{where}: slack of a path with no type or corner")
            value = float(match.group(1))
            met = match.group(2) == "MET"
            if (value < 0 and met) or (value > 0 and not met):
                raise ReportError(f"{where}: slack and verdict disagree: {text!r}")
            slacks.setdefault((path["corner"], path["kind"]), []).append(value)
            path = None
    return slacks


def worst_slacks(slacks, corners, name="slack report"):
    """Worst setup and hold slack over the corners."""
    unknown = sorted({corner for corner, _ in slacks} - set(corners))
    if unknown:
        raise ReportError(f"{name}: corners not asked for: {', '.join(unknown)}")
    worst = {}
    for kind, check in CHECKS.items():
        values = []
        for corner in corners:
            if (corner, kind) not in slacks:
                raise ReportError(f"{name}: no {check} paths at the {corner} corner")
            values.extend(slacks[(corner, kind)])
        worst[check] = min(values)
    return worst["setup"], worst["hold"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route violations and worst slacks of the flow.")
    parser.add_argument("route_log", help="the flow's detailed-route log (5_2_route.log)")
    parser.add_argument("slack_report", help="report_checks output for each corner")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_lines(args.route_log), args.route_log)
        slacks = corner_slacks(read_lines(args.slack_report), args.slack_report)
        setup, hold = worst_slacks(slacks, args.corners, args.slack_report)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
