"""Figures from the OpenROAD flow's logs and from OpenSTA's reports."""

import re
from dataclasses import dataclass

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

DRT_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")

END_HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
END_ROW = re.compile(rf"^(\S+)(?: \([^)]*\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
END_FRAME = re.compile(r"^(\s+Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")

SHORT_FIELDS = ("Startpoint", "Endpoint", "Path Group", "Path Type")
SHORT_POINT = re.compile(r"^(\S+) \((.*)\)$")

ANNOTATION_ROW = re.compile(r"^(\w+)\s+(\d+)$")
POWER_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?$")


class ReportError(ValueError):
    """A log or report that lacks a figure or holds a line that can't be read."""


@dataclass
class Routing:
    drc: int
    antenna: int

    @property
    def violations(self):
        return self.drc + self.antenna


@dataclass
class Check:
    endpoint: str
    required: float
    actual: float
    slack: float


@dataclass
class Path:
    start: str
    start_kind: str
    end: str
    check: str
    group: str
    delay: str


@dataclass
class Power:
    internal: float
    switching: float
    leakage: float
    total: float


def routing(log):
    """Violations left by the last detailed-route pass and by the last antenna check."""
    drc = antenna = None
    for line in log.splitlines():
        line = line.strip()
        if match := DRT_VIOLATIONS.match(line):
            drc = int(match.group(1))
        elif match := ANTENNA_NETS.match(line):
            antenna = int(match.group(1))
    if drc is None:
        raise ReportError("detailed-route log holds no violation count (DRT-0199)")
    if antenna is None:
        raise ReportError("detailed-route log holds no antenna check (ANT-0002)")
    return Routing(drc, antenna)


def end_report(text):
    """report_checks -format end: {(delay, group): [Check]}, delay being max or min."""
    groups = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if match := END_HEADER.match(line):
            delay = "max" if match.group(1).startswith("max") else "min"
            current = (delay, match.group(2))
            if current in groups:
                raise ReportError(f"line {number}: group {current[1]} ({delay}) reported twice")
            groups[current] = []
        elif END_FRAME.match(line):
            if current is None:
                raise ReportError(f"line {number}: table before any group heading")
        elif match := END_ROW.match(line):
            if current is None:
                raise ReportError(f"line {number}: endpoint before any group heading")
            required, actual, slack = (float(match.group(index)) for index in (2, 3, 4))
            if (match.group(5) == "MET") != (slack >= 0):
                raise ReportError(f"line {number}: slack {slack} marked {match.group(5)}")
            groups[current].append(Check(match.group(1), required, actual, slack))
        elif line.strip() == "No paths found.":
            continue
        else:
            raise ReportError(f"line {number}: unreadable: {line!r}")
    for (delay, group), checks in groups.items():
        if not checks:
            raise ReportError(f"group {group} ({delay}) lists no endpoint")
    return groups


def short_report(text):
    """report_checks -format short: one Path for each Startpoint/Endpoint/Path Group/Path Type block."""
    paths = []
    fields = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.strip() == "No paths found.":
            continue
        name, colon, value = line.partition(":")
        if not colon or name not in SHORT_FIELDS or name in fields:
            raise ReportError(f"line {number}: unreadable: {line!r}")
        if SHORT_FIELDS.index(name) != len(fields):
            raise ReportError(f"line {number}: {name} out of order")
        fields[name] = value.strip()
        if len(fields) < len(SHORT_FIELDS):
            continue
        start, end = SHORT_POINT.match(fields["Startpoint"]), SHORT_POINT.match(fields["Endpoint"])
        if not start or not end or fields["Path Type"] not in ("max", "min"):
            raise ReportError(f"line {number}: unreadable path ending here")
        paths.append(Path(start.group(1), start.group(2), end.group(1), end.group(2),
                          fields["Path Group"], fields["Path Type"]))
        fields = {}
    if fields:
        raise ReportError("report ends inside a path")
    return paths


def worst_slacks(max_text, min_text, groups=("clk", "asynchronous")):
    """Worst setup and hold slack, recovery and removal included, from the two end reports.

    Returns {"setup": .., "hold": .., "recovery": .., "removal": ..}; every group
    named must be reported at both delays.
    """
    found = {}
    for delay, text in (("max", max_text), ("min", min_text)):
        report = end_report(text)
        for key in report:
            if key[0] != delay:
                raise ReportError(f"{delay} report holds a {key[0]} group ({key[1]})")
        for group in groups:
            if (delay, group) not in report:
                raise ReportError(f"{delay} report lacks group {group}")
        found[delay] = report
    setup = min(check.slack for checks in found["max"].values() for check in checks)
    hold = min(check.slack for checks in found["min"].values() for check in checks)
    recovery = min(check.slack for check in found["max"][("max", "asynchronous")])
    removal = min(check.slack for check in found["min"][("min", "asynchronous")])
    return {"setup": setup, "hold": hold, "recovery": recovery, "removal": removal}


def register_name(instance):
    """The RTL register of a synthesised flop (acc[3]$_DFFE_PN0N_ is acc[3])."""
    return instance.split("$", 1)[0]


def check_reset_paths(async_text, registers, first_stage, second_stage):
    """Every register beside the synchroniser gets recovery and removal from its second stage.

    registers lists the design's flop instances; the stages are RTL register names.
    """
    paths = short_report(async_text)
    wanted = {register for register in registers
              if register_name(register) not in (first_stage, second_stage)}
    if not wanted:
        raise ReportError("no register beside the synchroniser")
    for delay, check in (("max", "recovery check"), ("min", "removal check")):
        ends = set()
        for path in paths:
            if path.delay != delay:
                continue
            if path.group != "asynchronous" or not path.check.startswith(check):
                raise ReportError(f"{path.end}: {path.check} in group {path.group}, expected a {check}")
            if register_name(path.start) != second_stage:
                raise ReportError(f"{path.end}: {check} starts at {path.start}, not at {second_stage}")
            ends.add(path.end)
        if ends != wanted:
            missing = sorted(wanted - ends)
            extra = sorted(ends - wanted)
            raise ReportError(f"{check}s: missing {missing}, unexpected {extra}")
    return len(wanted)


def power_report(text):
    """report_power: the Total row in watts; every group row must read, and the total must not be zero."""
    if "(Watts)" not in text:
        raise ReportError("power report does not give its unit as watts")
    rows = {}
    for line in text.splitlines():
        if match := POWER_ROW.match(line.strip()):
            rows[match.group(1)] = Power(*(float(match.group(index)) for index in (2, 3, 4, 5)))
    if "Total" not in rows:
        raise ReportError("power report holds no Total row")
    total = rows["Total"]
    if total.total <= 0:
        raise ReportError(f"total power is {total.total} W")
    parts = total.internal + total.switching + total.leakage
    if abs(parts - total.total) > 0.02 * total.total:
        raise ReportError(f"internal, switching and leakage add up to {parts} W, not to the total {total.total} W")
    return total


def activity_annotation(text):
    """report_activity_annotation: pins annotated from the VCD; every pin must be."""
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = ANNOTATION_ROW.match(line.strip())
        if not match:
            raise ReportError(f"line {number}: unreadable: {line!r}")
        counts[match.group(1)] = int(match.group(2))
    if not counts.get("vcd"):
        raise ReportError("no pin activity came from the VCD")
    if counts.get("unannotated", 0):
        raise ReportError(f"{counts['unannotated']} pins have no activity from the VCD")
    return counts["vcd"]
