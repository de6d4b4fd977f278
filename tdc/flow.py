# OpenROAD flow report reading
import re

CORNERS = ("slow", "fast")
WORST = re.compile(r"^worst (\S+) (setup|hold) (\S+) ns$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def read_slacks(path):
    """Setup and hold slack of each corner from the timing log, as (corner, setup, hold) in ns."""
    slacks = {}
    for line in read_text(path).splitlines():
        match = WORST.match(line.strip())
        if not match:
            continue
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: {check} slack of {corner} is not a number: {text}") from None
        # Read a slack beyond a second as unconstrained, which STA prints as INF or 1e30
        if value != value or abs(value) >= 1e9:
            raise FlowError(f"{path}: {check} slack of {corner} is {text}, so no path was timed")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} has no worst slack for {', '.join(missing)}")
    return [(corner, slacks[corner, "setup"], slacks[corner, "hold"]) for corner in CORNERS]


def read_route_violations(log_path, report_path):
    """Violations left by the detailed router, from its log and its report, which must agree."""
    counts = [int(match[1]) for match in map(ROUTE_VIOLATIONS.search, read_text(log_path).splitlines()) if match]
    if not counts:
        raise FlowError(f"{log_path} has no count of detailed-route violations")
    entries = sum(1 for line in read_text(report_path).splitlines() if VIOLATION_ENTRY.match(line))
    if entries != counts[-1]:
        raise FlowError(f"the router's log ends with {counts[-1]} violations but {report_path} lists {entries}")
    return counts[-1]


def read_drc_count(path):
    """Marker count of the KLayout DRC."""
    text = read_text(path).strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{path} does not hold a violation count: {text[:40]!r}")
    return int(text)


def figures(timing_log, route_log, route_report, drc_count):
    corners = read_slacks(timing_log)
    route_drc = read_route_violations(route_log, route_report)
    klayout_drc = read_drc_count(drc_count)
    return {
        "corners": corners,
        "setup_slack_ns": min(setup for _, setup, _ in corners),
        "hold_slack_ns": min(hold for _, _, hold in corners),
        "route_drc": route_drc,
        "klayout_drc": klayout_drc,
        "route_violations": route_drc + klayout_drc,
    }
