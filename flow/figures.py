#!/usr/bin/env python3
"""Figures of the routed sequencer from the log of flow/report.tcl:

    python3 flow/figures.py report.log

prints violations (routing DRC markers plus antenna nets), and the worst setup
and hold slack over the ss and ff corners, in ns. A figure that cannot be read
is not printed, and the script exits with status 1."""
import re
import sys

CORNERS = ("ss", "ff")
SECTION = re.compile(r"^== (\w+)(?: (\w+))?\s*$")
SLACK = re.compile(r"^\s*([-+]?\d+(?:\.\d*)?)\s+slack \((MET|VIOLATED)\)\s*$")
MARKERS = re.compile(r"^markers (\d+)\s*$")
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")


class ReportError(Exception):
    pass


def sections(text):
    """{(name, corner or None): [lines]} of every '== name [corner]' section."""
    found, key = {}, None
    for line in text.splitlines():
        m = SECTION.match(line)
        if m:
            key = (m.group(1), m.group(2))
            if key in found:
                raise ReportError("section %s %s appears twice" % key)
            found[key] = []
        elif key:
            found[key].append(line)
    return found


def section(found, name, corner=None):
    if (name, corner) not in found:
        raise ReportError("no section '== %s%s'" % (name, " " + corner if corner else ""))
    return found[(name, corner)]


def worst_slack(lines, label):
    """Smallest slack of the section's paths (one a path group)."""
    slacks = []
    for line in lines:
        m = SLACK.match(line)
        if m:
            slack = float(m.group(1))
            if (slack < 0) != (m.group(2) == "VIOLATED"):
                raise ReportError("%s: slack %s marked %s" % (label, m.group(1), m.group(2)))
            slacks.append(slack)
        elif "slack" in line and "(" in line:
            raise ReportError("%s: unread slack line %r" % (label, line.strip()))
    if not slacks:
        raise ReportError("%s: no path" % label)
    return min(slacks)


def drc_markers(lines):
    counts = [int(m.group(1)) for m in map(MARKERS.match, lines) if m]
    if len(counts) != 1:
        raise ReportError("drc: %d marker counts" % len(counts))
    return counts[0]


def antenna_nets(lines):
    counts = {}
    for line in lines:
        m = ANTENNA.search(line)
        if m:
            counts[m.group(3)] = int(m.group(2))
    if set(counts) != {"net", "pin"}:
        raise ReportError("antenna: net and pin counts not both found")
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise ReportError("antenna: %(net)d nets against %(pin)d pins" % counts)
    return counts["net"]


def figures(text):
    """[(name, value or ReportError)] in print order."""
    found = sections(text)
    result = []

    def attempt(name, read):
        try:
            result.append((name, read()))
        except ReportError as error:
            result.append((name, error))

    attempt("violations", lambda: drc_markers(section(found, "drc"))
            + antenna_nets(section(found, "antenna")))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            attempt("%s_slack_%s_ns" % (check, corner),
                    lambda: worst_slack(section(found, check, corner), "%s %s" % (check, corner)))
        by_corner = [value for name, value in result
                     if name.startswith(check + "_slack_") and name != check + "_slack_ns"]
        if all(isinstance(value, float) for value in by_corner):
            result.append(("%s_slack_ns" % check, min(by_corner)))
        else:
            result.append(("%s_slack_ns" % check, ReportError("%s: a corner is missing" % check)))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py REPORT_LOG", file=sys.stderr)
        return 2
    try:
        text = open(argv[1], errors="replace").read()
    except OSError as error:
        print("figures.py: %s" % error, file=sys.stderr)
        return 1
    failed = False
    try:
        result = figures(text)
    except ReportError as error:
        print("figures.py: %s" % error, file=sys.stderr)
        return 1
    for name, value in result:
        if isinstance(value, ReportError):
            print("figures.py: %s: %s" % (name, value), file=sys.stderr)
            failed = True
        elif isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.4f" % (name, value))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
