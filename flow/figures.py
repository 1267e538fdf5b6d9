"""Figures of the sequencer flow, read from the reports of OpenSTA and the detailed router."""

import math
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*(?P<value>{NUMBER})\s+slack \((?P<status>MET|VIOLATED)\)\s*$")
TOTAL = re.compile(rf"^Total\s+(?P<internal>{NUMBER})\s+(?P<switching>{NUMBER})\s+(?P<leakage>{NUMBER})"
                   rf"\s+(?P<total>{NUMBER})\s+{NUMBER}%\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
# Registers behind the clock switch carry both phase clocks, so this is the one warning that stays.
EXPECTED_SETUP_WARNING = re.compile(r"^Warning: There (?:are \d+|is 1) register/latch pins? with multiple clocks\.$")


class FigureError(Exception):
    pass


def worst_slack(text, name):
    """The most negative slack in a path report, in ns, with the report's MET or VIOLATED as a check."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FigureError(f"{name}: no time unit of 1ns")
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FigureError(f"{name}: unreadable slack line '{line.strip()}'")
        value = float(match["value"])
        if not math.isfinite(value) or (value < 0) != (match["status"] == "VIOLATED"):
            raise FigureError(f"{name}: slack {match['value']} marked {match['status']}")
        slacks.append(value)
    if not slacks:
        raise FigureError(f"{name}: no slack")
    return min(slacks)


def check_setup(text, name):
    """Nothing unclocked, unconstrained or looped; any other warning hides paths from the slack."""
    for line in text.splitlines():
        if line.strip() and not line.startswith(" ") and not EXPECTED_SETUP_WARNING.match(line):
            raise FigureError(f"{name}: {line.strip()}")


def within_limits(text, name):
    """No slew, capacitance, fanout or pulse width violator, which would void the delays."""
    if "VIOLATED" in text:
        raise FigureError(f"{name}: electrical or pulse width violators")


def route_violations(log, drc, name):
    """The detailed router's final violation count, which its DRC report must list one by one."""
    done = log.find(ROUTE_DONE)
    if done < 0:
        raise FigureError(f"{name}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(log[:done])
    if not counts:
        raise FigureError(f"{name}: no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in drc.splitlines() if line.lstrip().startswith("violation type:"))
    if drc.strip() and not listed:
        raise FigureError(f"{name}: unreadable DRC report")
    if listed != count:
        raise FigureError(f"{name}: the log counts {count} violations and the DRC report lists {listed}")
    return count


def total_power_uw(text, name):
    """Total power of a report_power table, in uW; its parts must add up to it."""
    if "(Watts)" not in text:
        raise FigureError(f"{name}: no power table in watts")
    rows = [line for line in text.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise FigureError(f"{name}: {len(rows)} Total rows")
    match = TOTAL.match(rows[0])
    if not match:
        raise FigureError(f"{name}: unreadable Total row '{rows[0]}'")
    parts = [float(match[key]) for key in ("internal", "switching", "leakage")]
    total = float(match["total"])
    if not total > 0 or not math.isclose(sum(parts), total, rel_tol=1e-4):
        raise FigureError(f"{name}: total {total} W against parts {parts}")
    return total * 1e6


def annotated(text, name):
    """Every pin's activity came from the simulation."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    left = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not vcd or not left:
        raise FigureError(f"{name}: unreadable annotation report")
    if int(vcd[1]) == 0 or int(left[1]) != 0:
        raise FigureError(f"{name}: {vcd[1]} pins from the simulation, {left[1]} without activity")


def figures(folder):
    folder = pathlib.Path(folder)

    def read(file):
        path = folder / file
        if not path.is_file():
            raise FigureError(f"{file}: missing")
        return path.read_text()

    values = {}
    for corner in ("slow", "fast"):
        check_setup(read(f"{corner}.check.rpt"), f"{corner}.check.rpt")
        within_limits(read(f"{corner}.limits.rpt"), f"{corner}.limits.rpt")
        values[f"setup_slack_{corner}_ns"] = f"{worst_slack(read(f'{corner}.max.rpt'), f'{corner}.max.rpt'):.4f}"
        values[f"hold_slack_{corner}_ns"] = f"{worst_slack(read(f'{corner}.min.rpt'), f'{corner}.min.rpt'):.4f}"
    values["route_violations"] = str(route_violations(read("route.log"), read("route_drc.rpt"), "route"))
    for level in ("low", "high"):
        annotated(read(f"{level}.activity.rpt"), f"{level}.activity.rpt")
        values[f"power_{level}_uw"] = f"{total_power_uw(read(f'{level}.power.rpt'), f'{level}.power.rpt'):.2f}"
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py REPORT_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
