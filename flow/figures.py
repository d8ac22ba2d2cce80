import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "foupipe_align"
TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"

SETUP_GROUPS = ("max_delay/setup", "recovery")
HOLD_GROUPS = ("min_delay/hold", "removal")
ENDPOINT = re.compile(r"\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def corner_sections(text):
    """Text of each 'Corner: NAME' section, by name."""
    sections = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^Corner:\s*(\S+)\s*$", line)
        if match:
            name = match.group(1)
            if name in sections:
                raise ReportError(f"corner {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return {name: "\n".join(lines) for name, lines in sections.items()}


def corner_slack(text):
    """{corner: (worst setup slack, worst hold slack)} in ns from the per-corner endpoint report.

    Recovery counts as setup and removal as hold. A group header without an
    endpoint row after it, or a corner without both a setup and a hold path,
    is an error.
    """
    slacks = {}
    for corner, section in corner_sections(text).items():
        found = {"setup": [], "hold": []}
        kind, rows = None, 0
        for line in section.splitlines():
            stripped = line.strip()
            header = "setup" if stripped.startswith(SETUP_GROUPS) else "hold" if stripped.startswith(HOLD_GROUPS) else None
            if header:
                if kind and not rows:
                    raise ReportError(f"corner {corner}: a {kind} group has no endpoint row")
                kind, rows = header, 0
                continue
            if stripped.startswith(("No paths", "Error")):
                raise ReportError(f"corner {corner}: {stripped}")
            match = ENDPOINT.search(line)
            if match:
                if kind is None:
                    raise ReportError(f"corner {corner}: endpoint before any group: {stripped}")
                found[kind].append(float(match.group(1)))
                rows += 1
        if kind and not rows:
            raise ReportError(f"corner {corner}: a {kind} group has no endpoint row")
        if not found["setup"] or not found["hold"]:
            raise ReportError(f"corner {corner} lacks setup or hold endpoints")
        slacks[corner] = (min(found["setup"]), min(found["hold"]))
    return slacks


def worst_slack(slacks, corners=TIMING_CORNERS):
    """(setup, hold) slack in ns, each the worst over the given corners."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    return (min(slacks[corner][0] for corner in corners), min(slacks[corner][1] for corner in corners))


def total_power_mw(text, corner=POWER_CORNER):
    """Total power in mW of one corner, from the report_power section of the final report."""
    start = text.find("report_power")
    if start < 0:
        raise ReportError("the final report has no report_power section")
    section = corner_sections(text[start:]).get(corner)
    if section is None:
        raise ReportError(f"the final report has no power for corner {corner}")
    for line in section.splitlines():
        match = POWER_TOTAL.match(line.strip())
        if match:
            internal, switching, leakage, total = (float(value) for value in match.groups())
            if abs(internal + switching + leakage - total) > 0.02 * total + 1e-12:
                raise ReportError(f"corner {corner}: the power parts do not add up to the total: {line.strip()}")
            return total * 1e3
    raise ReportError(f"corner {corner}: no total power row")


def route_violations(metrics):
    """Router DRC errors and antenna-violating nets after detailed routing."""
    count = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ReportError(f"the route metrics lack {key}")
        value = metrics[key]
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{key} is {value!r}, not a count")
        count += value
    return count


def figures(work):
    """All figures of one flow run, read from its work folder."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    paths = {"slack": reports / "6_corner_slack.rpt", "final": reports / "6_finish.rpt", "route": logs / "5_2_route.json"}
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    try:
        metrics = json.loads(paths["route"].read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{paths['route']}: {error}") from error
    setup, hold = worst_slack(corner_slack(paths["slack"].read_text()))
    return {
        "route_violations": route_violations(metrics),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "logic_power_mw": total_power_mw(paths["final"].read_text()),
    }


def lines(values):
    return [f"route_violations = {values['route_violations']}",
            f"setup_slack_ns = {values['setup_slack_ns']:.3f}",
            f"hold_slack_ns = {values['hold_slack_ns']:.3f}",
            f"logic_power_mw = {values['logic_power_mw']:.4f}"]


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
